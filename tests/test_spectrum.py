# Tests of the spectrum measurement on synthetic tones

import numpy as np
import pytest

from conftest import printed_figures, run_module
from measure.spectrum import measure, read_record, spectrum
from measure.waves import MeasureError

POINTS = 4096
LEVELS = 1024


def tone(cycles, amplitude, phase=0.3, points=POINTS):
    """A coherent sine in LSB around mid-scale, unquantised."""
    time = np.arange(points)
    return LEVELS / 2 + amplitude * np.sin(2 * np.pi * cycles * time / points + phase)


def quantised(values):
    return np.clip(np.floor(values), 0, LEVELS - 1).astype(int)


def write_record(path, codes, cycles=None, header=None):
    """A record file with the model's header line, stating points and cycles."""
    if header is None:
        header = f"# synthetic record, {len(codes)} points, {cycles} cycles\n"
    path.write_text(header + "".join(f"{code}\n" for code in codes))
    return path


def test_ideal_full_scale_sine(tmp_path):
    codes = quantised(tone(2039, 511.99))
    result = printed_figures(run_module("spectrum", write_record(tmp_path / "ideal.txt", codes, 2039)).stdout)
    assert result["sndr_db"] == pytest.approx(61.96, abs=0.2)
    assert result["enob"] == pytest.approx(10.0, abs=0.04)
    assert result["tone_bin"] == 2039


@pytest.mark.parametrize(
    "cycles, below, above",
    [
        # the third harmonic of bin 1501 folds to bin 407, below the tone;
        # the second harmonic of bin 101 lies above it
        (1501, 407, None),
        (101, None, 202),
    ],
)
def test_harmonic_sets_sfdr_on_either_side(tmp_path, cycles, below, above):
    spur_bin = below if below is not None else above
    order = 3 if below is not None else 2
    values = tone(cycles, 400.0) + 4.0 * np.sin(2 * np.pi * order * cycles * np.arange(POINTS) / POINTS + 1.1)
    result = dict(measure(write_record(tmp_path / "spur.txt", quantised(values), cycles)))
    assert result["tone_bin"] == cycles
    assert result["sfdr_db"] == pytest.approx(40.0, abs=0.1)

    # The spur is where it was put, on the expected side of the tone
    power = np.abs(np.fft.rfft(quantised(values))) ** 2
    power[0] = 0
    power[cycles] = 0
    assert int(np.argmax(power)) == spur_bin
    assert (spur_bin < cycles) == (below is not None)


@pytest.mark.parametrize("lower_db, upper_db", [(-40.0, -50.0), (-50.0, -40.0)])
def test_worst_spur_wins_in_either_order(tmp_path, lower_db, upper_db):
    time = np.arange(POINTS)
    values = (
        tone(1001, 400.0)
        + 400.0 * 10 ** (lower_db / 20) * np.sin(2 * np.pi * 300 * time / POINTS)
        + 400.0 * 10 ** (upper_db / 20) * np.sin(2 * np.pi * 1700 * time / POINTS)
    )
    result = dict(measure(write_record(tmp_path / "spurs.txt", quantised(values), 1001)))
    assert result["sfdr_db"] == pytest.approx(40.0, abs=0.1)


def test_half_amplitude_is_6_02_db_lower(tmp_path):
    full = dict(measure(write_record(tmp_path / "full.txt", quantised(tone(2039, 511.99)), 2039)))
    half = dict(measure(write_record(tmp_path / "half.txt", quantised(tone(2039, 256.0)), 2039)))
    assert full["sndr_db"] - half["sndr_db"] == pytest.approx(6.02, abs=0.15)


def test_noise_and_distortion_add(tmp_path):
    # Two spurs of -50 dBc and no quantisation to speak of: SNDR is -10 log10(2e-5)
    time = np.arange(POINTS)
    values = 1e6 * np.sin(2 * np.pi * 1001 * time / POINTS)
    values += 1e6 * 10 ** (-50 / 20) * (np.sin(2 * np.pi * 300 * time / POINTS) + np.sin(2 * np.pi * 1700 * time / POINTS))
    result = dict(spectrum(values, 1001))
    assert result["sndr_db"] == pytest.approx(50 - 10 * np.log10(2), abs=0.01)
    assert result["sfdr_db"] == pytest.approx(50.0, abs=0.01)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="no record"):
        read_record(tmp_path / "absent.txt")
    process = run_module("spectrum", tmp_path / "absent.txt")
    assert process.returncode != 0
    assert "no record" in process.stderr
    assert process.stdout == ""


def test_empty_record_fails(tmp_path):
    path = write_record(tmp_path / "empty.txt", [], header="# nothing\n")
    with pytest.raises(MeasureError, match="no code"):
        read_record(path)
    process = run_module("spectrum", path)
    assert process.returncode != 0
    assert process.stdout == ""


@pytest.mark.parametrize("bad_line, message", [("51x", "not a code"), ("1024", "outside"), ("-3", "outside"), ("12.5", "not a code")])
def test_garbled_record_fails(tmp_path, bad_line, message):
    codes = [str(code) for code in quantised(tone(2039, 500.0))]
    codes[100] = bad_line
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(codes) + "\n")
    with pytest.raises(MeasureError, match=message):
        read_record(path)
    process = run_module("spectrum", path)
    assert process.returncode != 0
    assert "line 101" in process.stderr


def test_short_or_flat_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="at least"):
        read_record(write_record(tmp_path / "short.txt", [512] * 10, 3))
    with pytest.raises(MeasureError, match="no tone"):
        measure(write_record(tmp_path / "flat.txt", [512] * POINTS, 2039))


def test_non_coherent_record_fails(tmp_path):
    codes = quantised(tone(2039.3, 500.0))
    with pytest.raises(MeasureError, match="not coherent"):
        measure(write_record(tmp_path / "leaky.txt", codes, 2039))


def assert_refused(path, message, reader=measure):
    """The reader raises the message, and the command fails with no figure."""
    with pytest.raises(MeasureError, match=message):
        reader(path)
    process = run_module("spectrum", path)
    assert process.returncode != 0
    assert process.stdout == ""


def test_half_length_record_fails(tmp_path):
    codes = quantised(tone(1019, 500.0, points=POINTS // 2))
    assert_refused(write_record(tmp_path / "half_length.txt", codes, 1019), "at least 4096", read_record)


def bit_reversed(codes):
    width = int(np.log2(len(codes)))
    order = [int(format(index, f"0{width}b")[::-1], 2) for index in range(len(codes))]
    return codes[order]


@pytest.mark.parametrize(
    "reorder",
    [bit_reversed, lambda codes: np.random.default_rng(2039).permutation(codes)],
    ids=["bit_reversed", "shuffled"],
)
def test_reordered_record_fails(tmp_path, reorder):
    codes = reorder(quantised(tone(2039, 500.0)))
    assert_refused(write_record(tmp_path / "reordered.txt", codes, 2039), "states the tone at bin 2039")


@pytest.mark.parametrize("stated, actual", [(2041, 2039), (2039, 2041)])
def test_tone_off_the_stated_bin_fails(tmp_path, stated, actual):
    path = write_record(tmp_path / "moved.txt", quantised(tone(actual, 500.0)), stated)
    with pytest.raises(MeasureError, match=f"largest bin is {actual}, but the record states the tone at bin {stated}"):
        measure(path)


@pytest.mark.parametrize(
    "header, message",
    [
        ("# synthetic record\n", "states no points and cycles"),
        (f"# synthetic record, {POINTS + 1} points, 2039 cycles\n", f"states {POINTS + 1} points but holds {POINTS}"),
    ],
)
def test_record_header_must_state_its_tone(tmp_path, header, message):
    path = write_record(tmp_path / "header.txt", quantised(tone(2039, 500.0)), header=header)
    assert_refused(path, message, read_record)
