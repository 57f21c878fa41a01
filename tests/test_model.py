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
TIMING = CASES / "model_params_timing.txt"
OFFSET_LEVELS = CASES / "offset_levels.txt"
KICK_BENCH = CASES / "ref_kick_tb.sv"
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
    count = sum(name.startswith("code_") for name in figures)
    return [int(figures[f"code_{index:02d}"]) for index in range(count)]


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


# Trip points of 30 mV (stage 1) and 15 mV (stage 2) lie 36 mV and 0.66 LSB
# from their levels at the input (top-plate gains 960/1160 and 256/281, gain 16).
# The last stage-1 decision of +-0.78 V, 30 mV from its level, flips only where the
# trip point lies beyond the input, too far for stage 2 to correct, so the
# clipped residue pins the code at 32 + 0 - 16 = 16 or 960 + 63 - 16 = 1007.
# Other codes move by 0.66 LSB against the trip point: 12.8 gives 12 or 13.46,
# 576.5 gives 575 or 577 and 1011.2 gives 1010.54 or 1011 (floor of each).
@pytest.mark.parametrize(
    "name, expected",
    [
        ("model_params_offset_plus.txt", [12, 575, 1007]),
        ("model_params_offset_minus.txt", [16, 577, 1011]),
    ],
)
def test_comparator_offsets_move_the_trip_points_their_own_way(tmp_path, name, expected):
    codes = level_codes(run_model(tmp_path, CASES / name, "-nonoise", "-levels", OFFSET_LEVELS))
    print(f"{name}: codes {codes}")
    assert codes == expected


def parameter_values(path):
    values = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition("#")[0].partition("=")
        if equals:
            values[name.strip()] = value.strip()
    return values


def test_shortest_window_takes_each_loop_delay_once(tmp_path):
    # At 1.8 V the logic delay is 0.35 ns and HOLD1 rises 0.6 ns after the
    # sampling edge (two non-overlaps and a phase buffer). The fifth READY1 comes
    # start_delay, five decisions, four settle_delays and ready_delay later, AMPREQ
    # a logic delay after it, and the window ends at the CLK fall 75 ns after
    # the sampling edge. Every decision takes comp_delay, with no regeneration time.
    values = parameter_values(TIMING)
    assert float(values["comp_regeneration_tau"]) == 0.0
    delay = {name: float(values[name]) * 1e9 for name in ("start_delay", "comp_delay", "settle_delay", "ready_delay")}
    expected = 75.0 - 0.6 - delay["start_delay"] - 5 * delay["comp_delay"] - 4 * delay["settle_delay"] \
        - delay["ready_delay"] - 0.35
    process = run_model(tmp_path, TIMING, "-nonoise", "-levels", LEVELS)
    assert process.returncode == 0, process.stderr
    window = printed_figures(process.stdout)["amp_min_ns"]
    print(f"shortest amplification {window:.2f} ns, {expected:.2f} ns by hand")
    assert window == pytest.approx(expected, abs=0.015)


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
        (lambda text: re.sub(r"^res_tail_001 .*\n", "", text, flags=re.M), "1 res_tail entries found"),
        (lambda text: re.sub(r"^az_noise .*\n", "", text, flags=re.M), "az_noise is missing"),
        (lambda text: re.sub(r"^(res_noise\s*=).*$", r"\1 -1e-3", text, flags=re.M), "res_noise = -0.001 must not be negative"),
    ],
)
def test_bad_parameter_file_fails_naming_the_parameter(tmp_path, change, message):
    parameters = tmp_path / "params.txt"
    parameters.write_text(change(IDEAL.read_text()))
    process = run_model(tmp_path / "run", parameters, "-nonoise", "-levels", LEVELS)
    assert process.returncode != 0
    assert message in process.stderr
    assert "code_" not in process.stdout


def with_values(path, values):
    text = path.read_text()
    for name, value in values.items():
        text, count = re.subn(rf"^{name}\s*=.*$", f"{name} = {value}", text, flags=re.M)
        assert count == 1, f"{path.name} has no single {name}"
    return text


# jurvo_model_tb's sine is -0.2 dBFS of the 0.8 V full scale, and the ideal file
# adds only quantization (LSB^2 / 12), so with one noise term of 2 LSB rms at
# the input the SNDR is 10 log10(0.3056 V^2 / 9.97e-6 V^2) = 44.87 dB. Half or
# twice that noise gives 50.6 or 38.9 dB, and a factor of sqrt(2) 47.8 or 41.9 dB.
NOISE_RMS = 2 * LSB


@pytest.mark.parametrize("name", ["az_noise", "res_noise"])
def test_residue_noise_takes_its_input_referred_size(tmp_path, name):
    values = parameter_values(IDEAL)
    assert all(float(values[noise]) == 0.0 for noise in ("sample_noise", "comp_noise", "az_noise", "res_noise"))
    parameters = tmp_path / "params.txt"
    parameters.write_text(with_values(IDEAL, {name: NOISE_RMS}))
    process = run_model(tmp_path / "run", parameters)
    assert process.returncode == 0, process.stderr
    sndr = printed_figures(process.stdout)["sndr_db"]
    signal = (0.8 * 10 ** (-0.2 / 20)) ** 2 / 2
    expected = 10 * np.log10(signal / (LSB ** 2 / 12 + NOISE_RMS ** 2))
    print(f"{name} = {NOISE_RMS * 1e3:.4f} mV: SNDR {sndr:.2f} dB, {expected:.2f} dB by hand")
    assert sndr == pytest.approx(expected, abs=0.5)


def test_reference_kick_acts_on_the_difference(tmp_path):
    # ref_kick is the dip of VREFP - VREFN for each unit switched on each side.
    # With +0.5 V in, the first request is UP4, 16 units a side, so a 1 mV kick
    # that does not decay leaves VREFP 8 mV low and VREFN 8 mV high.
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH, so the model cannot run"
    parameters = tmp_path / "params.txt"
    parameters.write_text(with_values(IDEAL, {"ref_kick": 1e-3, "ref_tau": 1.0}))
    compiled = tmp_path / "kick.vvp"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-s", "ref_kick_tb", "-o", str(compiled),
         "rtl/jurvo_ctrl.sv", "model/jurvo_model.sv", str(KICK_BENCH)],
        cwd=ROOT, capture_output=True, text=True, timeout=120,
    )
    assert compile_run.returncode == 0, compile_run.stderr
    process = subprocess.run(
        ["vvp", "-n", str(compiled), f"+params={parameters}"],
        cwd=ROOT, capture_output=True, text=True, timeout=120,
    )
    assert process.returncode == 0, process.stderr
    print(process.stdout)
    assert "switched up 10000 down 00000" in process.stdout
    figures = printed_figures("\n".join(line for line in process.stdout.splitlines() if line.startswith("vref")))
    assert figures["vrefp_error"] == pytest.approx(-8e-3, abs=1e-7)
    assert figures["vrefn_error"] == pytest.approx(8e-3, abs=1e-7)
