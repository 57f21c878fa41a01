# Datasheet curves from a sign-off run

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import linearity  # noqa: E402
from measure.dc16 import LEVELS, measure as measure_dc16, read_levels  # noqa: E402
from measure.spectrum import read_record, spectrum  # noqa: E402
from measure.waves import MeasureError, read  # noqa: E402

CORNERS = ("tt", "ss", "ff")
COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
SIZE = (6.4, 3.6)
DPI = 110


def fail(message):
    sys.exit(f"plots: {message}")


def runs(spec, bench):
    """Run folders of one bench, by name (tt, ss_sample_1, tt_temp_27 ...)."""
    folder = spec / bench
    if not folder.is_dir():
        fail(f"no runs of {bench} in {spec}")
    return {path.name: path for path in sorted(folder.iterdir()) if path.is_dir()}


def corner_of(name):
    return name.split("_")[0]


# DC transfer and INL on the 16 levels
def transfer(spec, target):
    levels = np.array(read_levels(LEVELS))
    order = np.argsort(levels)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], 5.2), sharex=True)
    drawn = 0
    for name, folder in runs(spec, "dc16").items():
        if corner_of(name) not in CORNERS:
            continue
        try:
            figures = dict(measure_dc16(folder / "dc16.dat"))
        except MeasureError as error:
            fail(f"dc16 {name}: {error}")
        codes = np.array([figures[f"code_{index:02d}"] for index in range(len(levels))], dtype=float)
        slope, intercept = linearity.best_fit(levels, codes)
        inl = codes - (intercept + slope * levels)
        style = "-" if "sample" not in name else "--"
        colour = COLOURS[corner_of(name)]
        upper.plot(levels[order], codes[order], style, marker="o", markersize=3, color=colour, label=name)
        lower.plot(levels[order], inl[order], style, marker="o", markersize=3, color=colour, label=name)
        drawn += 1
    if not drawn:
        fail("no dc16 run at tt, ss or ff")
    upper.set_ylabel("code")
    upper.legend(fontsize=7, ncol=2)
    upper.grid(alpha=0.3)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("differential input (V)")
    lower.axhline(2, color="grey", linewidth=0.8)
    lower.axhline(-2, color="grey", linewidth=0.8)
    lower.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=DPI)
    print(f"plots: wrote {target} from {drawn} dc16 runs")


# Residue settling at 27 C at the three corners
def settling(spec, target):
    figure, axis = plt.subplots(figsize=SIZE)
    drawn = 0
    for name, folder in runs(spec, "residue_step").items():
        if not name.endswith("_temp_27") or corner_of(name) not in CORNERS:
            continue
        waves = read(folder / "residue_step.dat", ["amp", "voutp", "voutn"])
        time = waves["time"]
        amp = waves["amp"]
        start = np.flatnonzero(np.diff((amp > amp.max() / 2).astype(int)) == 1)
        if start.size == 0:
            fail(f"residue_step {name}: AMP never rises")
        begin = time[start[0]]
        window = (time >= begin) & (time <= begin + 50e-9)
        output = waves["voutp"] - waves["voutn"]
        axis.plot((time[window] - begin) * 1e9, output[window], color=COLOURS[corner_of(name)], label=corner_of(name))
        drawn += 1
    if not drawn:
        fail("no residue_step run at 27 C")
    axis.set_xlabel("time from AMP rise (ns)")
    axis.set_ylabel("differential output (V)")
    axis.axvline(30, color="grey", linewidth=0.8)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=DPI)
    print(f"plots: wrote {target} from {drawn} residue_step runs")


# Spectrum of one model record
def model_spectrum(record, target):
    codes, cycles = read_record(record)
    figures = dict(spectrum(codes, cycles))
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    frequency = np.arange(power.size) / (2.0 * (power.size - 1)) * 10.0
    level = 10 * np.log10(np.maximum(power / power.max(), 1e-15))
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(frequency, level, linewidth=0.7)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dBc)")
    axis.set_ylim(-120, 5)
    axis.set_title(f"SNDR {figures['sndr_db']:.1f} dB, SFDR {figures['sfdr_db']:.1f} dB", fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=DPI)
    print(f"plots: wrote {target} from {record}")


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves from a sign-off run.")
    parser.add_argument("converter", type=Path, help="spec folder of the signoff/jurvo.toml run")
    parser.add_argument("stage", type=Path, help="spec folder of the signoff/resamp.toml run")
    parser.add_argument("record", type=Path, help="a model record at ss (codes, one a line)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    arguments = parser.parse_args()
    transfer(arguments.converter, arguments.out / "transfer_inl.png")
    settling(arguments.stage, arguments.out / "residue_settling.png")
    model_spectrum(arguments.record, arguments.out / "model_spectrum.png")


if __name__ == "__main__":
    main()
