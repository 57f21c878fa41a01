# Tests of the residue-stage ripple measurement

import numpy as np
import pytest

from conftest import NS, logic, printed_figures, run_module, write_dat
from measure.residue_loop import measure
from measure.waves import MeasureError

AMP = (300 * NS, 450 * NS)
AZ = (100 * NS, 200 * NS)
SIGNALS = ["out_diff", "out_cm", "g1_diff", "g1_cm", "o1_diff", "o1_cm"]


def tone(time, peak_to_peak, period=3.1 * NS):
    return peak_to_peak / 2 * np.sin(2 * np.pi * time / period)


def record(path, ripples, amp=AMP, az=AZ, early=5e-3, earlier_pulses=False):
    """ripples: peak-to-peak in volts of each entry of SIGNALS in the last 10 ns of its phase."""
    time = np.arange(0, 500 * NS, 0.05 * NS)
    amp_pulses = ([(220 * NS, 270 * NS)] if earlier_pulses else []) + [amp]
    az_pulses = ([(20 * NS, 80 * NS)] if earlier_pulses else []) + [az]
    parts = {}
    for name in SIGNALS:
        phases = amp_pulses if name.startswith("out") else az_pulses
        phase = phases[-1]
        last = (time >= phase[1] - 10 * NS) & (time <= phase[1])
        settling = (time >= phase[0]) & (time < phase[1] - 12 * NS)
        parts[name] = np.where(last, tone(time, ripples.get(name, 0.0)), 0.0)
        parts[name] += np.where(settling, tone(time, early, 7 * NS), 0.0)
        for start, end in phases[:-1]:
            parts[name] += np.where((time >= start) & (time <= end), tone(time, early), 0.0)
    columns = {
        "time": time,
        "amp": logic(time, amp_pulses),
        "az": logic(time, az_pulses),
    }
    for pair, centre in [("out", 0.9), ("g1", 0.8), ("o1", 0.8)]:
        difference = parts[f"{pair}_diff"]
        common = centre + parts[f"{pair}_cm"]
        positive, negative = {"out": ("voutp", "voutn"), "g1": ("g1p", "g1n"), "o1": ("o1p", "o1n")}[pair]
        columns[positive] = common + difference / 2
        columns[negative] = common - difference / 2
    return write_dat(path, columns)


@pytest.mark.parametrize("largest", SIGNALS)
def test_each_signal_can_be_the_largest(tmp_path, largest):
    ripples = {name: 0.2e-3 for name in SIGNALS}
    ripples[largest] = 0.7e-3
    result = dict(measure(record(tmp_path / "residue_loop.dat", ripples)))
    assert result["ripple_mv"] == pytest.approx(0.7, rel=0.01)


@pytest.mark.parametrize("first, second", [(0.3e-3, 0.6e-3), (0.6e-3, 0.3e-3)])
def test_unequal_ripples_in_both_orders(tmp_path, first, second):
    result = dict(measure(record(tmp_path / "residue_loop.dat", {"out_diff": first, "o1_cm": second})))
    assert result["ripple_mv"] == pytest.approx(0.6, rel=0.01)


def test_quiet_loop_ignores_earlier_settling(tmp_path):
    result = dict(measure(record(tmp_path / "residue_loop.dat", {})))
    assert result["ripple_mv"] < 0.01


def test_the_last_pulse_of_each_phase_counts(tmp_path):
    result = dict(measure(record(tmp_path / "residue_loop.dat", {"o1_diff": 0.4e-3}, earlier_pulses=True)))
    assert result["ripple_mv"] == pytest.approx(0.4, rel=0.01)


def test_short_pulse_fails(tmp_path):
    with pytest.raises(MeasureError, match="shorter than 10 ns"):
        measure(record(tmp_path / "residue_loop.dat", {}, az=(100 * NS, 108 * NS)))


def test_command_line(tmp_path):
    record(tmp_path / "residue_loop.dat", {"g1_cm": 0.5e-3})
    result = run_module("residue_loop", signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed_figures(result.stdout)["ripple_mv"] == pytest.approx(0.5, rel=0.01)
    path = tmp_path / "residue_loop.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:50] + [lines[50].rsplit(" ", 1)[0]] + lines[51:]) + "\n")
    result = run_module("residue_loop", path)
    assert result.returncode != 0
    assert "line 51" in result.stderr


@pytest.mark.parametrize("pair", ["out", "o1"])
def test_switch_kick_at_the_phase_edge_is_not_ripple(tmp_path, pair):
    path = record(tmp_path / "residue_loop.dat", {name: 0.1e-3 for name in SIGNALS})
    lines = path.read_text().splitlines()
    names = lines[0].split()
    columns = np.loadtxt(path, skiprows=1)
    time = columns[:, 0]
    edge = (AMP if pair == "out" else AZ)[1]

    # A 20 mV step in the last 0.5 ns, as the switches that end the phase open
    kick = (time > edge - 0.5 * NS) & (time <= edge)
    positive = names.index("voutp" if pair == "out" else "o1p")
    columns[kick, positive] += 20e-3
    np.savetxt(path, columns, header=" ".join(names), comments="")
    result = dict(measure(path))
    assert result["ripple_mv"] == pytest.approx(0.1, rel=0.05)

    # The same step 1.5 ns before the edge is inside the window
    columns[kick, positive] -= 20e-3
    columns[(time > edge - 1.5 * NS) & (time <= edge - 1.2 * NS), positive] += 20e-3
    np.savetxt(path, columns, header=" ".join(names), comments="")
    result = dict(measure(path))
    assert result["ripple_mv"] == pytest.approx(20.0, rel=0.05)
