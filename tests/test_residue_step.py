# Tests of the residue-stage settling measurement

import numpy as np
import pytest

from conftest import NS, logic, printed_figures, run_module, write_dat
from measure.residue_step import measure
from measure.waves import EDGE_GUARD, MeasureError

FINAL = 0.4


def settling(time, start, step, tau, ring=0.0):
    """Differential output that steps by step at start and settles with time constant tau."""
    elapsed = np.maximum(time - start, 0)
    envelope = np.exp(-elapsed / tau) * np.cos(ring * elapsed)
    return np.where(time < start, FINAL - step, FINAL - step * envelope)


def record(path, windows, swap=False):
    """windows: (rise, step, tau) of each 45 ns amp pulse, the last one measured."""
    time = np.arange(0, windows[-1][0] + 80 * NS, 0.05 * NS)
    amp = logic(time, [(rise, rise + 45 * NS) for rise, _, _ in windows])
    output = np.zeros_like(time)
    for rise, step, tau in windows:
        inside = (time >= rise - 5 * NS) & (time <= rise + 45 * NS)
        output = np.where(inside, settling(time, rise, step, tau), output)

    # Reset after the window, far from the final value
    after = time > windows[-1][0] + 45 * NS
    output = np.where(after, -0.7, output)
    voutp = 0.9 + output / 2
    voutn = 0.9 - output / 2
    if swap:
        voutp, voutn = voutn, voutp
    return write_dat(path, {"time": time, "amp": amp, "voutp": voutp, "voutn": voutn})


def expected_settle(step, tau, window=45 * NS - EDGE_GUARD):
    """Time at which the exponential comes within 0.1 % of the step of its value at the window end."""
    tail = np.exp(-window / tau)
    final_step = step * (1 - tail)
    return -tau * np.log(1e-3 * abs(final_step) / abs(step) + tail) / NS


@pytest.mark.parametrize("step", [0.8, -0.8])
def test_exponential_settling(tmp_path, step):
    tau = 3 * NS
    result = dict(measure(record(tmp_path / "residue_step.dat", [(60 * NS, step, tau)])))
    assert result["settle_ns"] == pytest.approx(expected_settle(step, tau), abs=0.05)


def test_swapped_outputs_settle_alike(tmp_path):
    tau = 3 * NS
    result = dict(measure(record(tmp_path / "residue_step.dat", [(60 * NS, 0.8, tau)], swap=True)))
    assert result["settle_ns"] == pytest.approx(expected_settle(0.8, tau), abs=0.05)


@pytest.mark.parametrize("first, last", [(5 * NS, 2 * NS), (2 * NS, 5 * NS)])
def test_the_last_window_counts(tmp_path, first, last):
    windows = [(60 * NS, 0.8, first), (160 * NS, 0.8, last)]
    result = dict(measure(record(tmp_path / "residue_step.dat", windows)))
    assert result["settle_ns"] == pytest.approx(expected_settle(0.8, last), abs=0.05)


def test_ringing_counts_its_last_excursion(tmp_path):
    tau = 4 * NS
    ring = 2 * np.pi / (5 * NS)
    path = record(tmp_path / "residue_step.dat", [(60 * NS, 0.8, tau)])
    lines = path.read_text().splitlines()
    time = np.array([float(line.split()[0]) for line in lines[1:]])
    output = settling(time, 60 * NS, 0.8, tau, ring)
    output = np.where(time > 105 * NS, -0.7, output)
    columns = {"time": time, "amp": logic(time, [(60 * NS, 105 * NS)]), "voutp": 0.9 + output / 2, "voutn": 0.9 - output / 2}
    write_dat(path, columns)
    final = np.interp(104.8 * NS, time, output)
    band = 1e-3 * abs(final - np.interp(60 * NS, time, output))
    inside = (time >= 60 * NS) & (time <= 104.8 * NS)
    outside = inside & (np.abs(output - final) > band)
    last_sample = time[outside][-1] - 60 * NS
    result = dict(measure(path))
    assert last_sample / NS <= result["settle_ns"] <= last_sample / NS + 0.05
    assert abs(result["settle_ns"] - expected_settle(0.8, tau)) < 2.5


def test_small_step_fails(tmp_path):
    with pytest.raises(MeasureError, match="under 100 mV"):
        measure(record(tmp_path / "residue_step.dat", [(60 * NS, 0.05, 3 * NS)]))


def test_command_line(tmp_path):
    record(tmp_path / "residue_step.dat", [(60 * NS, 0.8, 3 * NS)])
    result = run_module("residue_step", signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed_figures(result.stdout)["settle_ns"] == pytest.approx(expected_settle(0.8, 3 * NS), abs=0.05)
    path = tmp_path / "residue_step.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:2] + lines[3:4] + lines[2:3] + lines[4:]) + "\n")
    result = run_module("residue_step", path)
    assert result.returncode != 0
    assert "does not increase" in result.stderr


def common_mode_record(path, rise=60 * NS, swap=False):
    """A settled step whose common mode dips, peaks at 1.04 V and ends at 0.83 V inside the window.

    Outside the window the common mode goes higher still, which must not count.
    """
    time = np.arange(0, rise + 80 * NS, 0.05 * NS)
    end = rise + 45 * NS
    amp = logic(time, [(rise, end)])
    output = settling(time, rise, 0.8, 3 * NS)
    common = 0.83 + 0.21 * np.exp(-(((time - rise - 6 * NS) / (1.5 * NS)) ** 2))
    common -= 0.25 * np.exp(-(((time - rise - 2 * NS) / (0.5 * NS)) ** 2))
    common += 0.5 * np.exp(-(((time - rise + 10 * NS) / (2 * NS)) ** 2))
    common += 0.6 * (time > end + 5 * NS)
    voutp = common + output / 2
    voutn = common - output / 2
    if swap:
        voutp, voutn = voutn, voutp
    return write_dat(path, {"time": time, "amp": amp, "voutp": voutp, "voutn": voutn})


@pytest.mark.parametrize("swap", [False, True])
def test_common_mode_peak_and_end(tmp_path, swap):
    result = dict(measure(common_mode_record(tmp_path / "residue_step.dat", swap=swap)))
    assert result["cm_peak_v"] == pytest.approx(1.04, abs=2e-3)
    assert result["cm_end_v"] == pytest.approx(0.83, abs=1e-3)


def test_missing_output_column_fails(tmp_path):
    path = common_mode_record(tmp_path / "residue_step.dat")
    lines = path.read_text().splitlines()
    kept = [" ".join(line.split()[:3]) for line in lines]
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(MeasureError, match="no column voutn"):
        measure(path)


def test_garbled_common_mode_line_fails(tmp_path):
    path = common_mode_record(tmp_path / "residue_step.dat")
    lines = path.read_text().splitlines()
    fields = lines[1500].split()
    lines[1500] = " ".join(fields[:3] + ["0.8x"])
    path.write_text("\n".join(lines) + "\n")
    result = run_module("residue_step", path)
    assert result.returncode != 0
    assert "non-numeric field" in result.stderr
