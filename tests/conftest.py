# Helpers for the measurement tests

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

NS = 1e-9


def write_dat(path, columns):
    """Write named columns as ngspice's wrdata does with wr_singlescale and wr_vecnames."""
    names = list(columns)
    table = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    header = " " + "".join(f"{name:<16}" for name in names)
    np.savetxt(path, table, fmt="% .8e", delimiter=" ", header=header, comments="")
    return path


def logic(time, intervals, high=1.8, ramp=0.1 * NS):
    """Logic signal that is high during each (start, end), crossing high/2 exactly there."""
    value = np.zeros_like(time)
    for start, end in intervals:
        rising = np.clip((time - start) / ramp + 0.5, 0, 1)
        falling = np.clip((end - time) / ramp + 0.5, 0, 1)
        value = np.maximum(value, high * np.minimum(rising, falling))
    return value


def strobed_codes(path, codes, pd_pulses, first, vdd=1.8):
    """Record of PD and of a DVALID strobe every 100 ns from first, each with its DOUT code."""
    time = np.arange(0, first + 100 * NS * len(codes) + 50 * NS, 0.25 * NS)
    pd = logic(time, pd_pulses, high=vdd)
    starts = first + 100 * NS * np.arange(len(codes))
    dvalid = logic(time, [(start, start + 50 * NS) for start in starts], high=vdd)
    columns = {"time": time, "pd": pd, "dvalid": dvalid, "vdd": np.full_like(time, vdd)}
    for bit in range(9, -1, -1):
        intervals = [(start, start + 100 * NS) for start, code in zip(starts, codes) if (code >> bit) & 1]
        columns[f"dout{bit}"] = logic(time, intervals, high=vdd)
    return write_dat(path, columns)


def run_module(module, *arguments, signoff_dir=None):
    """Run python3 -m measure.MODULE from the project root, as signoff does."""
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run(
        [sys.executable, "-m", f"measure.{module}", *map(str, arguments)],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
        timeout=120,
    )


def printed_figures(stdout):
    """Figures printed as 'name = number' lines."""
    figures = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"not a figure line: {line!r}"
        figures[name] = float(value)
    return figures
