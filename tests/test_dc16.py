# Tests of the dc16 measurement on synthetic converter records

import numpy as np
import pytest

from conftest import NS, logic, printed_figures, run_module, write_dat
from measure.dc16 import measure
from measure.waves import MeasureError

PERIOD = 100 * NS
FIRST_EDGE = 150 * NS
LEVELS = [round(-0.78 + 0.104 * k, 3) for k in range(16)]

# Levels in the file, and the order in which the record converts them
FILE_ORDER = [LEVELS[k] for k in (3, 12, 0, 15, 7, 8, 1, 14, 5, 10, 2, 13, 6, 9, 4, 11)]
CONVERT_ORDER = [LEVELS[k] for k in (0, 15, 1, 14, 2, 13, 3, 12, 4, 11, 5, 10, 6, 9, 7, 8)]


def line_code(level):
    return int(round(511.5 + 625.0 * level))


def write_levels(path, levels):
    path.write_text("# test levels\n" + "".join(f"{level:.3f}  # level\n" for level in levels))
    return path


def record(
    path,
    inputs,
    code_of=line_code,
    searches=None,
    dvalid_delay=1 * NS,
    vdd=1.8,
    tail_inputs=(0.3, -0.3),
):
    """A converter record: sampling edges 100 ns apart, codes two conversions late."""
    inputs = list(inputs) + list(tail_inputs)
    count = len(inputs)
    sampling = FIRST_EDGE + PERIOD * np.arange(count)
    searches = list(searches) if searches is not None else [22 * NS] * count
    time = np.arange(0, sampling[-1] + PERIOD, 0.1 * NS)

    # Input held across each sampling edge
    vsrc = np.full_like(time, inputs[0])
    for index in range(1, count):
        vsrc = np.where(time >= sampling[index - 1] + 40 * NS, inputs[index], vsrc)

    top1 = logic(time, [(edge - 25 * NS, edge) for edge in sampling], high=vdd)
    amp = logic(time, [(edge + search, edge + 75 * NS) for edge, search in zip(sampling, searches)], high=vdd)

    # Strobes and output code
    starts = sampling[2:] + dvalid_delay
    dvalid = logic(time, [(start, start + 50 * NS) for start in starts], high=vdd)
    codes = [code_of(value) for value in inputs[: len(starts)]]
    columns = {"time": time, "vsrc": vsrc, "top1": top1, "amp": amp, "dvalid": dvalid, "vdd": np.full_like(time, vdd)}
    for bit in range(9, -1, -1):
        intervals = []
        for index, code in enumerate(codes):
            end = starts[index + 1] if index + 1 < len(starts) else time[-1] + PERIOD
            if (code >> bit) & 1:
                intervals.append((starts[index], end))
        columns[f"dout{bit}"] = logic(time, intervals, high=vdd)
    return write_dat(path, columns)


def reference_inl(levels, codes):
    levels = np.asarray(levels)
    codes = np.asarray(codes, dtype=float)
    slope, intercept = np.polyfit(levels, codes, 1)
    return np.max(np.abs(codes - (intercept + slope * levels)))


def test_codes_follow_the_level_file_order(tmp_path):
    levels = write_levels(tmp_path / "levels.txt", FILE_ORDER)
    data = record(tmp_path / "dc16.dat", CONVERT_ORDER)
    result = dict(measure(data, levels))
    for index, level in enumerate(FILE_ORDER):
        assert result[f"code_{index:02d}"] == line_code(level)
    assert result["gain_error_pct"] == pytest.approx(100 * (625 / 640 - 1), abs=0.01)
    assert result["offset_lsb"] == pytest.approx(0.0, abs=0.05)
    assert result["inl_lsb"] == pytest.approx(reference_inl(FILE_ORDER, [line_code(v) for v in FILE_ORDER]))
    assert result["inl_lsb"] < 0.5


@pytest.mark.parametrize("bent, bump", [(LEVELS[4], 6), (LEVELS[12], -3)])
def test_inl_of_a_bent_code(tmp_path, bent, bump):
    def code_of(level):
        return line_code(level) + (bump if level == bent else 0)

    levels = write_levels(tmp_path / "levels.txt", FILE_ORDER)
    data = record(tmp_path / "dc16.dat", CONVERT_ORDER, code_of=code_of)
    result = dict(measure(data, levels))
    expected = reference_inl(FILE_ORDER, [code_of(v) for v in FILE_ORDER])
    assert result["inl_lsb"] == pytest.approx(expected, abs=1e-6)
    assert abs(bump) * 0.75 < result["inl_lsb"] < abs(bump)


@pytest.mark.parametrize("longest", [0, 17])
def test_search_and_amplification_windows(tmp_path, longest):
    searches = [20 * NS] * 18
    searches[5] = 23.5 * NS
    searches[longest] = 26.0 * NS
    levels = write_levels(tmp_path / "levels.txt", FILE_ORDER)
    data = record(tmp_path / "dc16.dat", CONVERT_ORDER, searches=searches)
    result = dict(measure(data, levels))
    assert result["search_max_ns"] == pytest.approx(26.0, abs=0.01)
    assert result["amp_min_ns"] == pytest.approx(75.0 - 26.0, abs=0.01)


def test_strobe_rising_just_before_top1_falls(tmp_path):
    levels = write_levels(tmp_path / "levels.txt", FILE_ORDER)
    data = record(tmp_path / "dc16.dat", CONVERT_ORDER, dvalid_delay=-0.5 * NS)
    result = dict(measure(data, levels))
    for index, level in enumerate(FILE_ORDER):
        assert result[f"code_{index:02d}"] == line_code(level)


def test_thresholds_follow_vdd(tmp_path):
    levels = write_levels(tmp_path / "levels.txt", FILE_ORDER)
    data = record(tmp_path / "dc16.dat", CONVERT_ORDER, vdd=1.62)
    result = dict(measure(data, levels))
    assert result["code_00"] == line_code(FILE_ORDER[0])


def test_a_repeated_level_keeps_its_last_code(tmp_path):
    converted = CONVERT_ORDER[:3] + [CONVERT_ORDER[0]] + CONVERT_ORDER[3:]
    seen = {}

    def code_of(level):
        seen[level] = seen.get(level, 0) + 1
        return line_code(level) + (2 if seen[level] == 2 else 0)

    levels = write_levels(tmp_path / "levels.txt", FILE_ORDER)
    data = record(tmp_path / "dc16.dat", converted, code_of=code_of)
    result = dict(measure(data, levels))
    assert result[f"code_{FILE_ORDER.index(CONVERT_ORDER[0]):02d}"] == line_code(CONVERT_ORDER[0]) + 2


def test_input_off_every_level_fails(tmp_path):
    inputs = list(CONVERT_ORDER)
    inputs[6] += 50e-6
    levels = write_levels(tmp_path / "levels.txt", FILE_ORDER)
    data = record(tmp_path / "dc16.dat", inputs)
    with pytest.raises(MeasureError, match="none of the levels"):
        measure(data, levels)


def test_level_without_code_fails(tmp_path):
    inputs = list(CONVERT_ORDER)
    inputs[9] = inputs[8]
    levels = write_levels(tmp_path / "levels.txt", FILE_ORDER)
    data = record(tmp_path / "dc16.dat", inputs)
    with pytest.raises(MeasureError, match="no code for"):
        measure(data, levels)


def test_strobe_away_from_sampling_edges_fails(tmp_path):
    levels = write_levels(tmp_path / "levels.txt", FILE_ORDER)
    data = record(tmp_path / "dc16.dat", CONVERT_ORDER, dvalid_delay=40 * NS)
    with pytest.raises(MeasureError, match="away from every sampling edge"):
        measure(data, levels)


def test_record_without_sampling_edges_fails(tmp_path):
    levels = write_levels(tmp_path / "levels.txt", FILE_ORDER)
    data = record(tmp_path / "dc16.dat", CONVERT_ORDER)
    lines = data.read_text().splitlines()
    names = lines[0].split()
    column = names.index("top1")
    rows = []
    for line in lines[1:]:
        fields = line.split()
        fields[column] = "0.0"
        rows.append(" ".join(fields))
    data.write_text(lines[0] + "\n" + "\n".join(rows) + "\n")
    with pytest.raises(MeasureError, match="sampling edges"):
        measure(data, levels)


@pytest.mark.parametrize(
    "text, message",
    [
        ("".join(f"{level}\n" for level in FILE_ORDER[:15]), "15 levels"),
        ("".join(f"{level}\n" for level in FILE_ORDER[:15]) + "0.1 V\n", "not a level"),
        ("".join(f"{level}\n" for level in FILE_ORDER[:15]) + f"{FILE_ORDER[0] + 5e-6}\n", "within"),
    ],
)
def test_bad_level_file_fails(tmp_path, text, message):
    levels = tmp_path / "levels.txt"
    levels.write_text(text)
    data = record(tmp_path / "dc16.dat", CONVERT_ORDER)
    with pytest.raises(MeasureError, match=message):
        measure(data, levels)


def test_command_line(tmp_path):
    levels = write_levels(tmp_path / "levels.txt", FILE_ORDER)
    record(tmp_path / "dc16.dat", CONVERT_ORDER)
    result = run_module("dc16", tmp_path / "dc16.dat", levels)
    assert result.returncode == 0, result.stderr
    figures = printed_figures(result.stdout)
    names = ["inl_lsb", "gain_error_pct", "offset_lsb", "search_max_ns", "amp_min_ns"]
    assert list(figures) == names + [f"code_{index:02d}" for index in range(16)]
    assert figures["code_15"] == line_code(FILE_ORDER[15])


def test_command_line_fails_on_a_missing_column(tmp_path):
    levels = write_levels(tmp_path / "levels.txt", FILE_ORDER)
    data = record(tmp_path / "dc16.dat", CONVERT_ORDER)
    lines = data.read_text().splitlines()
    names = lines[0].split()
    column = names.index("dout3")
    trimmed = [" ".join(field for index, field in enumerate(line.split()) if index != column) for line in lines]
    (tmp_path / "dc16.dat").write_text("\n".join(trimmed) + "\n")
    result = run_module("dc16", data, levels)
    assert result.returncode != 0
    assert "dout3" in result.stderr
