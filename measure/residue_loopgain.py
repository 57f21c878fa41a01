# Residue stage loop gain

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from measure.waves import MeasureError, format_value

# Nets of the stage that carry no loop signal during amplification
QUIET = {"vdd", "vss", "vcm", "amp", "az", "pd", "ampb", "azb", "en", "enb", "orx"}
SUMMING = {"topp": "fbp", "topn": "fbn"}
GATES = {"g1p", "g1n"}
OUTPUT_GATES = {"ap": "outap", "an": "outan", "bp": "outbp", "bn": "outbn"}
OUTPUTS = {"voutp", "voutn"}
EXTRA_PORTS = ["FBP", "FBN", "OUTAP", "OUTAN", "OUTBP", "OUTBN", "G1P", "G1N", "CMX"]


def _logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def break_loop(text, cell="resamp", copy="resamp_loop"):
    """Copy of the stage with each summing node split where the loop is broken.

    Every element between a summing node and a net that carries a loop
    signal (the feedback capacitors and the wiring coupling from the outputs
    and the inner stages) moves to the node's feedback side FBP or FBN; C_AZ,
    the loads to quiet nets and the cdac1 top plate stay on the amplifier
    side. The drain of each output device moves to its own port, so that the
    deck can meter the output-stage currents.
    """
    body, inside, found = [], False, False
    for line in _logical_lines(text):
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt" and words[1].lower() == cell:
            inside, found = True, True
            body.append(" ".join([".subckt", copy, *words[2:], *EXTRA_PORTS]))
            continue
        if not inside:
            continue
        if words and words[0].lower() == ".ends":
            body.append(".ends")
            inside = False
            continue
        if not words or words[0].startswith("*"):
            body.append(line)
            continue
        body.append(_moved(words))
    if not found or inside:
        raise MeasureError(f"no complete subcircuit {cell} in the netlist")
    text = "\n".join(body) + "\n"
    if not re.search(r"(?im)^\S+\s+.*\bfbp\b", text.split("\n", 1)[1]):
        raise MeasureError(f"no element of {cell} joins TOPP to a loop net")
    return text


def _moved(words):
    words = list(words)
    name = words[0].lower()
    models = [index for index, word in enumerate(words) if word.lower().startswith("sky130")]
    nodes = [word.lower() for word in words[1:models[0] if models else 3]]

    # Capacitors across a summing node
    capacitor = name.startswith("c") or (models and "cap" in words[models[0]].lower())
    if capacitor and len(nodes) == 2:
        for index, other in ((0, nodes[1]), (1, nodes[0])):
            if nodes[index] in SUMMING and other not in QUIET | GATES | set(SUMMING):
                words[1 + index] = SUMMING[nodes[index]].upper()

    # Drains of the output devices
    if name.startswith("x") and len(nodes) == 4 and nodes[1] in OUTPUT_GATES:
        for index in (0, 2):
            if nodes[index] in OUTPUTS:
                words[1 + index] = OUTPUT_GATES[nodes[1]].upper()
    return " ".join(words)


# Loop gain from the probe record

COLUMNS = ["frequency", "va_re", "va_im", "vf_re", "vf_im", "ip_re", "ip_im"]
NODE_COLUMNS = ["frequency"] + [f"{node}_{part}" for node in ("top", "g1", "o1", "a", "b", "out") for part in ("re", "im")]
MIN_POINTS = 20


def read_record(path, columns=COLUMNS):
    """Read one record written by the deck's wrdata (wr_singlescale, wr_vecnames), complex columns joined."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no data file {path}")
    with open(path) as handle:
        names = [name.lower() for name in handle.readline().split()]
    if names != columns:
        raise MeasureError(f"{path} has the columns {' '.join(names) or 'none'}, not {' '.join(columns)}")
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path} is garbled: {error}") from None
    if table.shape[0] < MIN_POINTS or table.shape[1] != len(columns):
        raise MeasureError(f"{path} has {table.shape[0]} rows of {table.shape[1]} fields")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} has a value that is not finite")
    frequency = table[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: the frequency does not rise from above zero")
    record = {"frequency": frequency}
    for index in range(1, len(columns), 2):
        record[columns[index][:-3]] = table[:, index] + 1j * table[:, index + 1]
    return record


def loop_gain(record):
    """Middlebrook's double injection, with both halves driven in opposite phase.

    The voltage run gives Tv = -vf / va across the series source. The current
    run injects +1 and -1 A into the feedback sides, so the difference of the
    probe currents ip leaves 2 + ip into the feedback side and -ip into the
    amplifier side, which gives Ti. T = (Tv Ti - 1) / (Tv + Ti + 2) holds
    whatever the impedances on the two sides of the break.
    """
    va, vf, ip = record["va"], record["vf"], record["ip"]
    if np.any(va == 0) or np.any(ip == 0):
        raise MeasureError("a probe quantity is zero, so the loop is not broken where the probe sits")
    voltage = -vf / va
    current = -(2 + ip) / ip
    return (voltage * current - 1) / (voltage + current + 2)


def phase_degrees(gain):
    """Unwrapped phase, its first point brought into (-180, 180]."""
    phase = np.degrees(np.unwrap(np.angle(gain)))
    return phase - 360 * np.ceil((phase[0] - 180) / 360)


def crossover(frequency, gain):
    """Unity-gain frequency and phase margin at the first fall of |T| through 1."""
    magnitude = np.abs(gain)
    start = phase_degrees(gain)[0]
    if not -180 < start <= 0:
        raise MeasureError(f"T has a phase of {start:.0f} degrees at {frequency[0]:.3g} Hz, so the loop is not negative feedback there")
    if magnitude[0] <= 1:
        raise MeasureError(f"|T| is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, under 1 from the start")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasureError(f"|T| stays above 1 up to {frequency[-1]:.3g} Hz")
    index = below[0]
    low, high = np.log10(magnitude[index - 1]), np.log10(magnitude[index])
    fraction = low / (low - high)
    log_frequency = np.log10(frequency[index - 1]) + fraction * np.log10(frequency[index] / frequency[index - 1])
    phase = phase_degrees(gain)
    crossing_phase = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return 10 ** log_frequency, 180 + crossing_phase


def fit(frequency, gain, poles, zeros, reference=1e8, passes=20):
    """Rational fit N(s) / D(s) of T by Sanathanan-Koerner iteration.

    D has a constant term of 1, and each point is weighted by 1 / |T| so that
    the fit holds in relative terms over the whole range. Returns the
    coefficients of N and D, lowest power first, in s / (2 pi reference), and
    the worst error in dB.
    """
    s = 1j * frequency / reference
    weight = 1 / np.abs(gain)
    for _ in range(passes):
        columns = [s ** power for power in range(zeros + 1)] + [-gain * s ** power for power in range(1, poles + 1)]
        matrix = np.column_stack(columns) * weight[:, None]
        target = gain * weight
        stacked = np.vstack([matrix.real, matrix.imag])
        solution = np.linalg.lstsq(stacked, np.concatenate([target.real, target.imag]), rcond=None)[0]
        numerator = solution[: zeros + 1]
        denominator = np.concatenate([[1.0], solution[zeros + 1:]])
        weight = 1 / np.abs(gain * np.polyval(denominator[::-1], s))
    fitted = np.polyval(numerator[::-1], s) / np.polyval(denominator[::-1], s)
    error = float(np.max(np.abs(20 * np.log10(np.abs(fitted / gain)))))
    return numerator, denominator, error


def fit_poles(frequency, gain, poles, zeros, reference=1e8):
    """Poles, zeros (rad/s) and worst error in dB of the rational fit of T."""
    numerator, denominator, error = fit(frequency, gain, poles, zeros, reference)
    scale = 2 * np.pi * reference
    return np.roots(denominator[::-1]) * scale, np.roots(numerator[::-1]) * scale, error


def closed_loop_poles(frequency, gain, poles, zeros, reference=1e8):
    """Roots (rad/s) of 1 + T from the rational fit of T, the poles of the closed loop."""
    numerator, denominator, _ = fit(frequency, gain, poles, zeros, reference)
    total = denominator.copy()
    total[: numerator.size] += numerator
    return np.roots(total[::-1]) * 2 * np.pi * reference


def ringing_pairs(frequency, gain, poles, zeros, top=500e6, reference=1e8):
    """Under-damped closed-loop poles (rad/s, upper half) that can ring, least damped first.

    A pair above top lies where the fit has no data to hold it, and a pair
    within CANCEL of a zero of T is a local resonance that the loop carries
    through almost unchanged, so neither is counted.
    """
    _, loop_zeros, _ = fit_poles(frequency, gain, poles, zeros, reference)
    kept = []
    for root in closed_loop_poles(frequency, gain, poles, zeros, reference):
        if root.imag <= 0 or abs(root) > 2 * np.pi * top:
            continue
        if loop_zeros.size and np.min(np.abs(loop_zeros - root)) < CANCEL * abs(root):
            continue
        kept.append(root)
    return sorted(kept, key=lambda root: root.real / abs(root), reverse=True)


# Figures of one run folder

POINTS = ["settled", "edge"]
ORDERS = [(2, 0), (3, 1), (4, 2), (5, 3), (6, 3), (7, 4), (8, 5)]
FIT_TOP = 1e9
FIT_ERROR_DB = 0.5
POLE_TOP = 500e6
STAGE_TOP = 200e6
STAGE_REFERENCE = 1e8
CANCEL = 0.1


def figures(folder):
    """Gain at 1 MHz, unity-gain frequency, phase margin and fitted poles of each operating point."""
    results = []
    for point in POINTS:
        record = read_record(Path(folder) / f"residue_loopgain_{point}.dat")
        frequency = record["frequency"]
        gain = loop_gain(record)
        unity, margin = crossover(frequency, gain)
        results += [(f"{point}_gain_db", 20 * math.log10(abs(gain[0]))),
                    (f"{point}_ugf_mhz", unity / 1e6), (f"{point}_pm_deg", margin)]

        # Poles under 500 MHz of the lowest order that fits, one of each complex pair
        inside = frequency <= FIT_TOP
        for order in ORDERS:
            poles, _, error = fit_poles(frequency[inside], gain[inside], *order)
            if error <= FIT_ERROR_DB:
                break
        else:
            raise MeasureError(f"no fit of up to {ORDERS[-1][0]} poles comes within {FIT_ERROR_DB} dB of T at {point}")

        # Least damped closed-loop pair: its ring frequency and envelope time constant
        pairs = ringing_pairs(frequency[inside], gain[inside], *order, top=POLE_TOP)
        results.append((f"{point}_ring_pairs", len(pairs)))
        if pairs:
            ring = pairs[0]
            results += [(f"{point}_ring_mhz", ring.imag / (2 * math.pi) / 1e6), (f"{point}_ring_tau_ns", -1e9 / ring.real)]
        kept = sorted((pole for pole in poles if pole.imag >= 0 and abs(pole) / (2 * math.pi) <= POLE_TOP), key=abs)
        for number, pole in enumerate(kept, start=1):
            results.append((f"{point}_pole{number}_mhz", abs(pole) / (2 * math.pi) / 1e6))
            if pole.imag > 0:
                results.append((f"{point}_pole{number}_q", abs(pole) / (-2 * pole.real)))
        results.append((f"{point}_fit_error_db", error))

        # Pole of each inner node from its own stage's transfer
        nodes = read_record(Path(folder) / f"residue_loopgain_{point}_nodes.dat", NODE_COLUMNS)
        for node, pole, stage_error in stage_poles(nodes):
            results += [(f"{point}_{node}_pole_mhz", pole / 1e6), (f"{point}_{node}_fit_error_db", stage_error)]
    return results


def stage_poles(record, top=STAGE_TOP):
    """One-pole fits of stage 1 (O1 / G1) and of stage 2 to each third-stage gate (A / O1, B / O1).

    Returns (node, pole in Hz, worst error in dB) for O1, A and B.
    """
    frequency = record["frequency"]
    inside = frequency <= top
    results = []
    for node, driver in (("o1", "g1"), ("a", "o1"), ("b", "o1")):
        ratio = record[node][inside] / record[driver][inside]
        _, denominator, error = fit(frequency[inside], ratio, 1, 0, reference=STAGE_REFERENCE)
        results.append((node, STAGE_REFERENCE / denominator[1], error))
    return results


def prepare(deck, folder, netlist, header):
    """Write the split copy of the stage and run.sp, the deck with its includes, into folder."""
    folder = Path(folder)
    (folder / "resamp_loop.spice").write_text(break_loop(Path(netlist).read_text()))
    title, _, body = Path(deck).read_text().partition("\n")
    includes = f'.include "{Path(header).resolve()}"\n.include resamp_loop.spice\n'
    (folder / "run.sp").write_text(f"{title}\n{includes}{body}")


def main(arguments):
    try:
        if arguments[:1] == ["prepare"]:
            if len(arguments) != 2:
                raise MeasureError("prepare takes the deck")
            missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER") if name not in os.environ]
            if missing:
                raise MeasureError(f"prepare needs {', '.join(missing)}")
            prepare(arguments[1], os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_HEADER"])
            print(f"residue_loopgain: wrote run.sp in {os.environ['SIGNOFF_DIR']}", file=sys.stderr)
            return 0
        folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("give the run folder, or set SIGNOFF_DIR")
        lines = [f"{name} = {format_value(value)}" for name, value in figures(folder)]
    except MeasureError as error:
        print(f"residue_loopgain: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
