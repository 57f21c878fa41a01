# Tests of the real-number model on DC levels

import re
import shutil
import subprocess

import numpy as np
import pytest

from conftest import ROOT, printed_figures
from measure import linearity
from measure.dc16 import read_levels

CASES = ROOT / "tests" / "cases"
LEVELS = CASES / "dc16_levels.txt"
IDEAL = CASES / "model_params_ideal.txt"
SLOW = CASES / "model_params_ss.txt"
LSB = 1.6 / 1024

# The ideal parameter file must reproduce the ideal transfer exactly
IDEAL_TOLERANCE_LSB = 0
# The specification's linearity limit, which the slow test file must meet too
INL_LIMIT_LSB = 2.0


def run_model(output, parameters, *options):
    """tclsh model/run.tcl OPTIONS PARAMETERS OUTPUT, from the project root."""
    for tool in ("tclsh", "iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH, so the model cannot run"
    return subprocess.run(
        ["tclsh", "model/run.tcl", *map(str, options), str(parameters), str(output)],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=120,
    )


def level_codes(process):
    assert process.returncode == 0, process.stderr
    figures = printed_figures(process.stdout)
    return [int(figures[f"code_{index:02d}"]) for index in range(len(figures))]


def ideal_code(level):
    return int(np.clip(np.floor((level + 0.8) / LSB), 0, 1023))


def test_ideal_parameters_give_the_ideal_transfer(tmp_path):
    levels = read_levels(LEVELS)
    codes = level_codes(run_model(tmp_path, IDEAL, "-nonoise", "-levels", LEVELS))
    assert len(codes) == len(levels)
    for level, code in zip(levels, codes):
        assert abs(code - ideal_code(level)) <= IDEAL_TOLERANCE_LSB, f"{level:+.3f} V gives {code}"


def test_slow_test_file_meets_the_linearity_limit(tmp_path):
    levels = read_levels(LEVELS)
    codes = level_codes(run_model(tmp_path, SLOW, "-nonoise", "-levels", LEVELS))
    figures = dict(linearity.figures(levels, codes))
    print(f"ss test file, noise off: INL {figures['inl_lsb']:.2f} LSB, codes {codes}")
    assert figures["inl_lsb"] <= INL_LIMIT_LSB


def test_exact_tie_ends_through_the_guard(tmp_path):
    # 0 V differential with nominal devices and no noise ties the first decision
    levels = tmp_path / "tie.txt"
    levels.write_text("# exact tie\n0.0\n0.0\n0.0\n")
    process = run_model(tmp_path / "run", IDEAL, "-nonoise", "-levels", levels)
    codes = level_codes(process)
    assert all(code in (511, 512) for code in codes), codes
    forced = re.search(r"(\d+) forced stage-1", process.stderr)
    assert forced, process.stderr
    assert int(forced.group(1)) >= len(codes)


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda text: re.sub(r"^res_gain .*\n", "", text, flags=re.M), "res_gain is missing"),
        (lambda text: text + "ref_tau = 1e-9\n", "repeats ref_tau"),
        (lambda text: text + "res_gian = 16\n", "unknown name res_gian"),
        (lambda text: re.sub(r"^(comp_delay\s*=).*$", r"\1 1.2ns", text, flags=re.M), "comp_delay = 1.2ns is not a number"),
        (lambda text: re.sub(r"^(res_slew\s*=).*$", r"\1", text, flags=re.M), "not 'name = value'"),
    ],
)
def test_bad_parameter_file_fails_naming_the_parameter(tmp_path, change, message):
    parameters = tmp_path / "params.txt"
    parameters.write_text(change(IDEAL.read_text()))
    process = run_model(tmp_path / "run", parameters, "-nonoise", "-levels", LEVELS)
    assert process.returncode != 0
    assert message in process.stderr
    assert "code_" not in process.stdout
