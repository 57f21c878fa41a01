# Tests of the residue settling fit of the characterisation

import shutil
import subprocess

import numpy as np
import pytest

from conftest import NS, ROOT

SPACING = 0.25 * NS
WINDOW = 61.5 * NS
STEP = 0.79

# Fitted figures must be this close to the known ones
TOLERANCE = 0.03

DRIVER = """\
source [file join [lindex $argv 0] model characterise.tcl]

proc read_table {path} {
    set handle [open $path]
    gets $handle line
    set times {}
    set errors {}
    while {[gets $handle point] >= 0} {
        lappend times [lindex $point 0]
        lappend errors [lindex $point 1]
    }
    close $handle
    return [list $line $times $errors]
}

proc fit {path} {
    lassign [read_table $path] line times errors
    lassign $line step delay slew exit10
    if {[catch {fit_settling $times $errors $step $delay $slew $exit10 0.25e-9} fitted]} {
        puts stderr "fit failed: $fitted"
        exit 1
    }
    return $fitted
}

proc misses {name residue} {
    global step times errors exit10
    set misses [settling_misses $residue $step $times $errors $exit10 0.25e-9 0.002]
    puts "misses_$name = [llength $misses]"
    foreach miss $misses {
        puts "miss_$name: $miss"
    }
}

# Fit the known step and list what came out
lassign [read_table [lindex $argv 1]] line times errors
lassign $line step delay slew exit10
puts "fitting [llength $times] points"
flush stdout
set fitted [fit [lindex $argv 1]]
puts "tau = [dict get $fitted tau]"
set index 0
foreach value [dict get $fitted tail] {
    puts [format "tail_%03d = %s" $index $value]
    incr index
}
foreach time {30e-9 45e-9} {
    puts [format "model_%.0f = %s" [expr {$time * 1e9}] [settling_error $fitted $step $time]]
}

# Check it, with the main pole doubled, and with the table of a tail twice as slow
misses none $fitted
misses tau [dict replace $fitted tau [expr {2.0 * [dict get $fitted tau]}]]
if {[llength $argv] > 2} {
    misses tail_tau [fit [lindex $argv 2]]
}
"""


def settling_error(time, known, step=STEP):
    """Relative error of a step: dead time, slew and main pole, with a tail and ring after the dead time."""
    elapsed = time - known["delay"]
    knee = known["slew"] * known["tau"]
    slewing = (step - knee) / known["slew"]
    slewed = 1.0 - known["slew"] * np.maximum(elapsed, 0.0) / step
    main = knee / step * np.exp(-(elapsed - slewing) / known["tau"])
    return np.where(elapsed <= slewing, slewed, main) + np.where(elapsed > 0, tail_and_ring(time, known), 0.0)


def tail_and_ring(time, known):
    """The known tail and ring, timed from AMP's rise."""
    tail = known["tail"] * np.exp(-time / known["tail_tau"])
    ring = known["ring"] * np.exp(-time / known["ring_tau"]) * np.cos(
        2 * np.pi * time / known["ring_period"] + known["ring_phase"]
    )
    return tail + ring


def band_exit(known, band):
    """Last time the error lies outside the band, interpolated on a 1 ps grid."""
    time = np.arange(0, WINDOW, 1e-3 * NS)
    error = np.abs(settling_error(time, known))
    last = np.nonzero(error > band)[0][-1]
    share = (error[last] - band) / (error[last] - error[last + 1])
    return time[last] + share * (time[last + 1] - time[last])


def write_table(path, known, points=None):
    """The deck's listing of a known step: its figures, then time and error every 0.25 ns."""
    time = np.arange(0, WINDOW + SPACING / 2, SPACING)[:points]
    lines = [f"{STEP} {known['delay']} {known['slew']} {band_exit(known, 0.1)}"]
    lines += [f"{moment:.6e} {error:.6e}" for moment, error in zip(time, settling_error(time, known))]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_fit(tmp_path, known, points=None, slower=None):
    tclsh = shutil.which("tclsh")
    assert tclsh, "tclsh is not on PATH, so the fit cannot run"
    tables = [write_table(tmp_path / "settling.txt", known, points)]
    if slower is not None:
        tables.append(write_table(tmp_path / "slower.txt", slower))
    driver = tmp_path / "fit.tcl"
    driver.write_text(DRIVER)
    return subprocess.run(
        [tclsh, str(driver), str(ROOT), *map(str, tables)], capture_output=True, text=True, timeout=300
    )


def figures_of(process):
    assert process.returncode == 0, process.stderr
    figures = {}
    for line in process.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return figures


def table_of(figures, known):
    """Times of the fitted tail entries, from where the slew alone reaches 80 %, and their values."""
    values = [figures[name] for name in sorted(figures) if name.startswith("tail_")]
    start = known["delay"] + 0.8 * STEP / known["slew"]
    return start + 0.25 * NS * np.arange(len(values)), np.array(values)


# Two known steps: a tail short of the step under a slow ring, and an
# overshooting tail under a faster, larger ring
KNOWN = {
    "short": dict(delay=4.5 * NS, slew=0.07e9, tau=1.2 * NS, tail=0.05, tail_tau=9 * NS,
                  ring=0.2, ring_tau=8 * NS, ring_period=10 * NS, ring_phase=1.0),
    "overshoot": dict(delay=3.0 * NS, slew=0.15e9, tau=0.8 * NS, tail=-0.03, tail_tau=15 * NS,
                      ring=0.2, ring_tau=6 * NS, ring_period=6 * NS, ring_phase=-2.0),
}


def test_fit_recovers_a_bare_main_pole(tmp_path):
    known = dict(KNOWN["short"], tail=0.0, ring=0.0)
    figures = figures_of(run_fit(tmp_path, known))
    print(f"main pole {figures['tau'] / NS:.4f} ns")
    assert figures["tau"] == pytest.approx(known["tau"], rel=0.01)
    assert figures["misses_none"] == 0


@pytest.mark.parametrize("case", sorted(KNOWN))
def test_fit_recovers_the_known_tail_and_ring(tmp_path, case):
    known = KNOWN[case]
    figures = figures_of(run_fit(tmp_path, known))
    times, values = table_of(figures, known)
    late = times >= band_exit(known, 0.1) + 10 * NS
    expected = tail_and_ring(times[late], known)
    worst = np.max(np.abs(values[late] - expected))
    print(f"{case}: {len(values)} entries, worst {worst:.2e} after {times[late][0] / NS:.1f} ns")
    assert worst < 1e-4
    for window in (30, 45):
        expected = settling_error(np.array([window * NS]), known)[0]
        assert figures[f"model_{window}"] == pytest.approx(expected, abs=1e-4), window
    assert figures["misses_none"] == 0


def test_doubled_time_constants_are_caught(tmp_path):
    known = KNOWN["short"]
    slower = dict(known, tail_tau=2 * known["tail_tau"])
    process = run_fit(tmp_path, known, slower=slower)
    figures = figures_of(process)
    print("\n".join(line for line in process.stdout.splitlines() if line.startswith("miss")))
    assert figures["misses_none"] == 0
    assert figures["misses_tau"] >= 1
    assert figures["misses_tail_tau"] >= 1


def test_short_listing_fails(tmp_path):
    process = run_fit(tmp_path, KNOWN["short"], points=40)
    assert process.returncode != 0
    assert "error table ends" in process.stderr
