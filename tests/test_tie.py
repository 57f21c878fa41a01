# Tests of the tie measurement

import pytest

from conftest import NS, printed_figures, run_module, strobed_codes
from measure.tie import measure
from measure.waves import MeasureError


def record(path, codes, release=100 * NS, first=400 * NS, vdd=1.8):
    """PD high until release; strobes every 100 ns from first, each with its code."""
    return strobed_codes(path, codes, [(5 * NS, release)], first, vdd)


@pytest.mark.parametrize("codes, low, high", [
    ([511, 512, 511, 512, 512], 511, 512),
    ([512, 512, 512, 256, 512], 256, 512),
    ([256, 512, 512, 512, 512], 256, 512),
    ([511, 511, 767, 511], 511, 767),
    ([767, 511, 511, 511], 511, 767),
])
def test_lowest_and_highest_code(tmp_path, codes, low, high):
    result = dict(measure(record(tmp_path / "tie.dat", codes)))
    assert result["code_min"] == low
    assert result["code_max"] == high
    assert result["codes"] == len(codes)


def test_strobes_before_the_release_are_ignored(tmp_path):
    path = record(tmp_path / "tie.dat", [0, 0, 512, 512, 511, 512], release=360 * NS, first=200 * NS)
    result = dict(measure(path))
    assert (result["code_min"], result["code_max"]) == (511, 512)


def test_too_few_strobes_fail(tmp_path):
    with pytest.raises(MeasureError, match="at least 4"):
        measure(record(tmp_path / "tie.dat", [512] * 3))


def test_missing_column_fails(tmp_path):
    path = record(tmp_path / "tie.dat", [512] * 5)
    lines = path.read_text().splitlines()
    drop = lines[0].split().index("dout3")
    text = "\n".join(" ".join(f for k, f in enumerate(line.split()) if k != drop) for line in lines)
    path.write_text(text + "\n")
    with pytest.raises(MeasureError):
        measure(path)


def test_command_line(tmp_path):
    record(tmp_path / "tie.dat", [511, 512, 512, 511])
    result = run_module("tie", signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed_figures(result.stdout) == {"code_min": 511, "code_max": 512, "codes": 4}
    result = run_module("tie", tmp_path / "garbled.dat")
    assert result.returncode != 0
