# Tests of the residue-stage loop-gain measurement

import math

import numpy as np
import pytest

from conftest import printed_figures, run_module, write_dat
from measure import residue_loopgain
from measure.residue_loopgain import (NODE_COLUMNS, break_loop, closed_loop_poles, crossover, figures, fit_poles,
                                      loop_gain, phase_degrees, read_record, ringing_pairs, stage_poles)
from measure.waves import MeasureError

FREQUENCY = np.logspace(6, 10, 161)
GAIN = 1000.0
POLES = (0.5e6, 40e6)


def two_pole(frequency, gain=GAIN, poles=POLES):
    s = 1j * frequency
    return gain / ((1 + s / poles[0]) * (1 + s / poles[1]))


def expected_crossover(gain=GAIN, poles=POLES):
    """Unity-gain frequency and phase margin of gain / ((1 + s/p1)(1 + s/p2)), in closed form."""
    first, second = (1 / pole ** 2 for pole in poles)
    a, b, c = first * second, first + second, 1 - gain ** 2
    squared = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    unity = math.sqrt(squared)
    margin = 180 - sum(math.degrees(math.atan(unity / pole)) for pole in poles)
    return unity, margin


def probe_record(path, loop, frequency=FREQUENCY):
    """Record of both injections into a loop whose break sees neither side as low impedance.

    The rest of the circuit is an admittance matrix between the feedback side f
    and the amplifier side a, with a capacitive path back from a to f. Its
    forward term is chosen so that the return ratio is loop.
    """
    s = 2j * np.pi * frequency
    y_aa = 1e-6 + s * 200e-15
    y_ff = 2e-6 + s * 60e-15
    y_af = -s * 5e-15
    y_fa = loop * (y_ff + y_aa + 2 * y_af) + y_af
    total = y_ff + y_fa + y_af + y_aa

    # Voltage run: 1 V across the series source, differential, so 2 V between the halves
    vf = -(y_fa + y_aa) / total
    va = vf + 1
    # Current run: 1 A into the feedback side of each half, opposite in phase
    ip = -(y_af + y_aa) / total
    columns = {"frequency": frequency}
    for name, value in (("va", 2 * va), ("vf", 2 * vf), ("ip", 2 * ip)):
        columns[f"{name}_re"] = value.real
        columns[f"{name}_im"] = value.imag
    return write_dat(path, columns)


STAGE_POLES = {"o1": 80e6, "a": 55e6, "b": 130e6}


def node_record(path, poles=STAGE_POLES, frequency=FREQUENCY):
    """Forward-path voltages of inverting one-pole stages with the given poles."""
    s = 1j * frequency
    g1 = np.full_like(s, 0.5)
    o1 = -25 * g1 / (1 + s / poles["o1"])
    a = -20 * o1 / (1 + s / poles["a"])
    b = -3 * o1 / (1 + s / poles["b"])
    out = -(a + b) * 1e6 / s
    columns = {"frequency": frequency}
    for name, value in (("top", 1 + 0 * s), ("g1", g1), ("o1", o1), ("a", a), ("b", b), ("out", out)):
        columns[f"{name}_re"] = value.real
        columns[f"{name}_im"] = value.imag
    return write_dat(path, columns)


def test_double_injection_returns_the_loop(tmp_path):
    loop = two_pole(FREQUENCY)
    gain = loop_gain(read_record(probe_record(tmp_path / "record.dat", loop)))
    assert np.allclose(gain, loop, rtol=1e-6)


def test_two_pole_crossover(tmp_path):
    gain = loop_gain(read_record(probe_record(tmp_path / "record.dat", two_pole(FREQUENCY))))
    unity, margin = crossover(FREQUENCY, gain)
    expected_unity, expected_margin = expected_crossover()
    assert unity == pytest.approx(expected_unity, rel=2e-3)
    assert margin == pytest.approx(expected_margin, abs=0.2)
    assert 130e6 < unity < 150e6 and 10 < margin < 20


@pytest.mark.parametrize("poles", [(0.5e6, 80e6), (80e6, 0.5e6)])
def test_crossover_follows_the_second_pole(poles):
    unity, margin = crossover(FREQUENCY, two_pole(FREQUENCY, poles=poles))
    expected_unity, expected_margin = expected_crossover(poles=poles)
    assert unity == pytest.approx(expected_unity, rel=2e-3)
    assert margin == pytest.approx(expected_margin, abs=0.2)


def test_positive_feedback_is_refused(tmp_path):
    gain = loop_gain(read_record(probe_record(tmp_path / "record.dat", -two_pole(FREQUENCY))))
    with pytest.raises(MeasureError, match="not negative feedback"):
        crossover(FREQUENCY, gain)


def test_loop_without_crossing_is_refused():
    with pytest.raises(MeasureError, match="stays above 1"):
        crossover(FREQUENCY, two_pole(FREQUENCY, gain=1e9, poles=(1e9, 1e12)))
    with pytest.raises(MeasureError, match="under 1 from the start"):
        crossover(FREQUENCY, two_pole(FREQUENCY, gain=0.5))


def test_phase_starts_near_zero():
    phase = phase_degrees(np.exp(1j * np.radians([350.0, 340.0, 330.0])))
    assert phase == pytest.approx([-10.0, -20.0, -30.0])


def test_fit_recovers_poles_and_zero():
    s = 1j * FREQUENCY
    loop = GAIN * (1 + s / 20e6) / ((1 + s / 1e6) * (1 + s / 45e6) * (1 + s / 140e6))
    poles, zeros, error = fit_poles(FREQUENCY, loop * 1.0, 3, 1)
    assert sorted(abs(poles) / (2 * np.pi)) == pytest.approx([1e6, 45e6, 140e6], rel=1e-3)
    assert abs(zeros[0]) / (2 * np.pi) == pytest.approx(20e6, rel=1e-3)
    assert np.all(poles.real < 0) and zeros[0].real < 0
    assert error < 0.01


def expected_ring(gain=GAIN, poles=POLES):
    """Ring frequency (Hz) and envelope time constant (s) of the closed two-pole loop."""
    first, second = poles
    damping = (first + second) / 2
    return math.sqrt(first * second * (1 + gain) - damping ** 2), 1 / (2 * math.pi * damping)


def test_closed_loop_poles_of_two_pole_loop():
    roots = closed_loop_poles(FREQUENCY, two_pole(FREQUENCY), 2, 0)
    ring, tau = expected_ring()
    upper = roots[roots.imag > 0][0]
    assert upper.imag / (2 * np.pi) == pytest.approx(ring, rel=1e-3)
    assert -1 / upper.real == pytest.approx(tau, rel=1e-3)
    assert 130e6 < ring < 150e6 and 7e-9 < tau < 9e-9


@pytest.mark.parametrize("poles", [STAGE_POLES, {"o1": 55e6, "a": 80e6, "b": 30e6}])
def test_stage_poles(tmp_path, poles):
    record = read_record(node_record(tmp_path / "nodes.dat", poles), NODE_COLUMNS)
    found = {node: (pole, error) for node, pole, error in stage_poles(record)}
    for node, pole in poles.items():
        assert found[node][0] == pytest.approx(pole, rel=1e-3)
        assert found[node][1] < 0.01


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="no data file"):
        read_record(tmp_path / "absent.dat")


def test_garbled_record_fails(tmp_path):
    path = probe_record(tmp_path / "record.dat", two_pole(FREQUENCY))
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="garbled"):
        read_record(path)


def test_record_with_other_columns_fails(tmp_path):
    path = write_dat(tmp_path / "record.dat", {"frequency": FREQUENCY, "va_re": FREQUENCY})
    with pytest.raises(MeasureError, match="columns"):
        read_record(path)


def test_short_record_fails(tmp_path):
    path = probe_record(tmp_path / "record.dat", two_pole(FREQUENCY[:5]), FREQUENCY[:5])
    with pytest.raises(MeasureError, match="rows"):
        read_record(path)


STAGE = """* test stage
.subckt resamp TOPP TOPN VOUTP VOUTN AMP AZ PD VCM VDD VSS
X1 TOPP VOUTP sky130_fd_pr__cap_mim_m3_1 l=3.9 w=3.9
X2 g1p TOPP sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X3 VOUTP ap tp3p VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
X4 tn3p bp VOUTP VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1
X5 VCM PD TOPP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Cw1 TOPP VSS 4e-15
Cw2 o1p TOPP 2e-16
Cw3 TOPN VOUTN 2.4e-15
.ends
"""


def test_break_moves_the_feedback_side():
    lines = break_loop(STAGE).splitlines()
    assert lines[0].split()[:2] == [".subckt", "resamp_loop"]
    assert lines[0].split()[-9:] == ["FBP", "FBN", "OUTAP", "OUTAN", "OUTBP", "OUTBN", "G1P", "G1N", "CMX"]
    text = "\n".join(lines)
    assert "X1 FBP VOUTP" in text
    assert "X2 g1p TOPP" in text
    assert "X3 OUTAP ap tp3p" in text
    assert "X4 tn3p bp OUTBP" in text
    assert "X5 VCM PD TOPP" in text
    assert "Cw1 TOPP VSS" in text
    assert "Cw2 o1p FBP" in text
    assert "Cw3 FBN VOUTN" in text


def test_break_needs_the_stage():
    with pytest.raises(MeasureError, match="no complete subcircuit"):
        break_loop(STAGE.replace(".ends\n", ""))
    with pytest.raises(MeasureError, match="no complete subcircuit"):
        break_loop(STAGE.replace("resamp", "other"))


def test_figures_of_a_run_folder(tmp_path):
    probe_record(tmp_path / "residue_loopgain_settled.dat", two_pole(FREQUENCY))
    probe_record(tmp_path / "residue_loopgain_edge.dat", two_pole(FREQUENCY, poles=(0.5e6, 80e6)))
    node_record(tmp_path / "residue_loopgain_settled_nodes.dat")
    node_record(tmp_path / "residue_loopgain_edge_nodes.dat", {"o1": 55e6, "a": 80e6, "b": 30e6})
    result = dict(figures(tmp_path))
    assert result["settled_gain_db"] == pytest.approx(20 * math.log10(abs(two_pole(FREQUENCY[:1])[0])), abs=1e-6)
    assert result["settled_ugf_mhz"] == pytest.approx(expected_crossover()[0] / 1e6, rel=2e-3)
    assert result["edge_pm_deg"] == pytest.approx(expected_crossover(poles=(0.5e6, 80e6))[1], abs=0.2)
    assert result["settled_pole1_mhz"] == pytest.approx(0.5, rel=1e-2)
    assert result["settled_pole2_mhz"] == pytest.approx(40, rel=1e-2)
    assert result["settled_ring_mhz"] == pytest.approx(expected_ring()[0] / 1e6, rel=1e-3)
    assert result["edge_ring_tau_ns"] == pytest.approx(expected_ring(poles=(0.5e6, 80e6))[1] * 1e9, rel=1e-3)
    assert result["settled_a_pole_mhz"] == pytest.approx(55, rel=1e-3)
    assert result["edge_o1_pole_mhz"] == pytest.approx(55, rel=1e-3)


def resonance(frequency, pole, zero, quality):
    """Lightly damped pole pair with a zero pair close by, as a local resonance leaves in T."""
    s = 1j * frequency
    return (1 + s / (zero * quality) + (s / zero) ** 2) / (1 + s / (pole * quality) + (s / pole) ** 2)


def well_damped(frequency):
    """A loop whose closed-loop poles are all real apart from two nearly cancelled resonances."""
    s = 1j * frequency
    main = 100 / ((1 + s / 1e6) * (1 + s / 700e6) * (1 + s / 900e6))
    return main * resonance(frequency, 80e6, 84e6, 4) * resonance(frequency, 250e6, 260e6, 5)


def test_well_damped_loop_is_measured(tmp_path, monkeypatch):
    for point in ("settled", "edge"):
        probe_record(tmp_path / f"residue_loopgain_{point}.dat", well_damped(FREQUENCY))
        node_record(tmp_path / f"residue_loopgain_{point}_nodes.dat")
    result = dict(figures(tmp_path))
    unity, margin = crossover(FREQUENCY, well_damped(FREQUENCY))
    assert result["edge_ugf_mhz"] == pytest.approx(unity / 1e6, rel=1e-6)
    assert result["edge_pm_deg"] == pytest.approx(margin, abs=1e-6)
    assert 80 < result["edge_ugf_mhz"] < 95 and 50 < result["edge_pm_deg"] < 65
    assert result["settled_ring_pairs"] == 0 and result["edge_ring_pairs"] == 0
    assert "edge_ring_mhz" not in result and "edge_ring_tau_ns" not in result
    assert result["edge_fit_error_db"] < 0.01

    # Check that the loop needs more than six poles
    monkeypatch.setattr(residue_loopgain, "ORDERS", residue_loopgain.ORDERS[:5])
    with pytest.raises(MeasureError, match="no fit of up to 6 poles"):
        figures(tmp_path)


def test_ring_is_found_beside_a_resonance():
    inside = FREQUENCY <= 1e9
    loop = two_pole(FREQUENCY) * resonance(FREQUENCY, 250e6, 260e6, 5)
    pairs = ringing_pairs(FREQUENCY[inside], loop[inside], 4, 2)
    ring, tau = expected_ring()
    assert len(pairs) == 1
    assert pairs[0].imag / (2 * np.pi) == pytest.approx(ring, rel=0.1)
    assert -1 / pairs[0].real == pytest.approx(tau, rel=0.2)


def loop_with_closed_pairs(frequency, pairs, poles=(1e6, 30e6, 200e6, 400e6)):
    """T = N / D whose closed loop D + N has exactly the given (frequency, damping) pairs."""
    denominator = np.array([1.0])
    for pole in poles:
        denominator = np.polymul(denominator, [1 / (2 * np.pi * pole), 1])
    closed = np.array([denominator[0]])
    for pair, damping in pairs:
        omega = 2 * np.pi * pair
        closed = np.polymul(closed, [1, 2 * damping * omega, omega ** 2])
    numerator = np.polysub(closed, denominator)
    s = 2j * np.pi * frequency
    return np.polyval(numerator, s) / np.polyval(denominator, s)


@pytest.mark.parametrize("pairs", [((100e6, 0.2), (40e6, 0.5)), ((100e6, 0.5), (40e6, 0.2))])
def test_least_damped_pair_comes_first(pairs):
    inside = FREQUENCY <= 1e9
    loop = loop_with_closed_pairs(FREQUENCY, pairs)
    found = ringing_pairs(FREQUENCY[inside], loop[inside], 4, 3)
    assert len(found) == 2
    damping = [-pair.real / abs(pair) for pair in found]
    assert damping == pytest.approx([0.2, 0.5], rel=1e-3)
    least = min(pairs, key=lambda pair: pair[1])[0]
    assert abs(found[0]) / (2 * np.pi) == pytest.approx(least, rel=1e-3)


def test_garbled_well_damped_record_fails(tmp_path):
    for point in ("settled", "edge"):
        probe_record(tmp_path / f"residue_loopgain_{point}.dat", well_damped(FREQUENCY))
        node_record(tmp_path / f"residue_loopgain_{point}_nodes.dat")
    path = tmp_path / "residue_loopgain_edge.dat"
    lines = path.read_text().splitlines()
    lines[60] = " ".join(lines[60].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="garbled"):
        figures(tmp_path)


def test_command_line(tmp_path):
    probe_record(tmp_path / "residue_loopgain_settled.dat", two_pole(FREQUENCY))
    node_record(tmp_path / "residue_loopgain_settled_nodes.dat")
    done = run_module("residue_loopgain", signoff_dir=tmp_path)
    assert done.returncode == 1 and "residue_loopgain_edge.dat" in done.stderr

    probe_record(tmp_path / "residue_loopgain_edge.dat", two_pole(FREQUENCY))
    done = run_module("residue_loopgain", tmp_path)
    assert done.returncode == 1 and "residue_loopgain_edge_nodes.dat" in done.stderr

    node_record(tmp_path / "residue_loopgain_edge_nodes.dat")
    done = run_module("residue_loopgain", tmp_path)
    assert done.returncode == 0, done.stderr
    assert printed_figures(done.stdout)["edge_ugf_mhz"] == pytest.approx(expected_crossover()[0] / 1e6, rel=2e-3)
