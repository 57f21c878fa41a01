# Spectrum of a coherent code record

import re
import sys
from pathlib import Path

import numpy as np

from measure.waves import MeasureError, main

BITS = 10
# Shortest record accepted, the length that the model's testbench writes
MIN_POINTS = 4096

# Record header, as the model's testbench writes it
STATED = re.compile(r"(\d+) points, (\d+) cycles")

# A coherent record keeps the tone in one bin. A bin next to the tone this far
# above the median bin is leakage, so the record is not coherent and SNDR
# would be wrong. A spur that a real converter puts right beside its tone
# would be taken for leakage too.
LEAKAGE_ABOVE_FLOOR_DB = 30.0


def read_record(path, bits=BITS):
    """Codes of a record and the tone's cycles that its header states.

    One integer a line, with '#' comments. A comment must state the record's
    points and cycles ("4096 points, 2039 cycles"), and the points must match.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no record {path}")
    codes = []
    stated = None
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            text, _, comment = line.partition("#")
            match = STATED.search(comment)
            if match:
                stated = (int(match.group(1)), int(match.group(2)))
            text = text.strip()
            if not text:
                continue
            try:
                code = int(text)
            except ValueError:
                raise MeasureError(f"{path} line {number} is not a code: '{text}'") from None
            if not 0 <= code < 2**bits:
                raise MeasureError(f"{path} line {number}: code {code} lies outside 0 to {2**bits - 1}")
            codes.append(code)
    if not codes:
        raise MeasureError(f"{path} holds no code")
    if len(codes) < MIN_POINTS:
        raise MeasureError(f"{path} holds {len(codes)} codes, at least {MIN_POINTS} are needed")
    if stated is None:
        raise MeasureError(f"{path} states no points and cycles in its header")
    points, cycles = stated
    if points != len(codes):
        raise MeasureError(f"{path} states {points} points but holds {len(codes)} codes")
    return np.array(codes, dtype=float), cycles


def spectrum(codes, cycles):
    """SNDR, SFDR and ENOB of a coherent record, with no window.

    The tone must be the largest bin other than DC and lie at the bin of the
    stated cycles. Noise and distortion are every other bin except DC, so a
    coherent record needs no window and no guard bins.
    """
    codes = np.asarray(codes, dtype=float)
    count = codes.size
    if count < MIN_POINTS:
        raise MeasureError(f"{count} codes, at least {MIN_POINTS} are needed")

    # One-sided power of each bin; the Nyquist bin of an even record is single
    power = np.abs(np.fft.rfft(codes)) ** 2
    power[1:] *= 2.0
    if count % 2 == 0:
        power[-1] /= 2.0
    power[0] = 0.0

    tone = int(np.argmax(power))
    signal = power[tone]
    if signal <= 0.0:
        raise MeasureError("the record holds no tone (every code is the same)")

    # Reject a reordered record, whose largest bin moves off the stated tone
    if tone != cycles:
        raise MeasureError(f"the largest bin is {tone}, but the record states the tone at bin {cycles}")
    rest = power.copy()
    rest[tone] = 0.0

    # Leakage next to the tone
    floor = np.median(np.delete(power[1:], tone - 1))
    beside = max(power[index] for index in (tone - 1, tone + 1) if 0 < index < power.size)
    if beside > floor * 10 ** (LEAKAGE_ABOVE_FLOOR_DB / 10):
        raise MeasureError(
            f"the record is not coherent: the bin beside the tone (bin {tone}) lies "
            f"{10 * np.log10(beside / floor):.0f} dB above the median bin"
        )

    noise = np.sum(rest)
    if noise <= 0.0:
        raise MeasureError("the record holds a tone and nothing else, so SNDR is infinite")
    sndr = 10 * np.log10(signal / noise)
    sfdr = 10 * np.log10(signal / np.max(rest))
    enob = (sndr - 1.76) / 6.02
    return [("sndr_db", sndr), ("sfdr_db", sfdr), ("enob", enob), ("tone_bin", tone)]


def measure(path, *options):
    if options:
        raise MeasureError(f"unexpected arguments: {' '.join(options)}")
    codes, cycles = read_record(path)
    return spectrum(codes, cycles)


if __name__ == "__main__":
    sys.exit(main("spectrum", measure))
