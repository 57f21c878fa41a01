# Gate-oxide stress of MOS devices

import argparse
import sys
from pathlib import Path

import numpy as np

from measure.waves import MeasureError, read

PERIOD = 100e-9
LEVELS = (1.8, 1.95)


def read_devices(path):
    """Rows of class, model, device, gate, drain, source and bulk node; node 0 is ground."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no device table {path}")
    devices = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 7:
            raise MeasureError(f"{path} line {number} has {len(fields)} fields, 7 are needed")
        devices.append(dict(zip(["class", "model", "device", "gate", "drain", "source", "bulk"], fields)))
    if not devices:
        raise MeasureError(f"{path} lists no device")
    return devices


def column(waves, node):
    """Voltage of a node, written by wrdata either as NODE or as v(NODE)."""
    node = node.lower()
    if node == "0":
        return np.zeros_like(waves["time"])
    for name in (node, f"v({node})"):
        if name in waves:
            return waves[name]
    raise MeasureError(f"the data have no column for node {node}")


def time_above(time, values, level, period, start):
    """Time spent above level in each conversion window of length period, aligned to start."""
    before, after = values[:-1], values[1:]
    steps = np.diff(time)
    span = np.abs(after - before)
    with np.errstate(divide="ignore", invalid="ignore"):
        fraction = np.where(span > 0, (np.maximum(before, after) - level) / span, 0.0)
    fraction = np.where((before > level) & (after > level), 1.0, np.clip(fraction, 0.0, 1.0))
    fraction = np.where((before <= level) & (after <= level), 0.0, fraction)

    # Give each step to the window of its midpoint
    index = np.floor(((time[:-1] + time[1:]) / 2 - start) / period).astype(int)
    index -= index.min()
    return np.bincount(index, weights=fraction * steps)


def stress(data, devices, period=PERIOD, start=0.0, levels=LEVELS):
    """Worst figures of each device class, in the order the classes first appear."""
    table = read_devices(devices)
    nodes = sorted({row[key].lower() for row in table for key in ("gate", "drain", "source", "bulk")} - {"0"})
    if not Path(data).is_file():
        raise MeasureError(f"no data file {data}")
    with open(data) as handle:
        names = {name.lower() for name in handle.readline().split()}
    wanted = [node if node in names else f"v({node})" for node in nodes]
    waves = read(data, [name for name in wanted if name in names])
    time = waves["time"]

    classes = {}
    for row in table:
        gate = column(waves, row["gate"])
        across = {
            "vgs": np.abs(gate - column(waves, row["source"])),
            "vgd": np.abs(gate - column(waves, row["drain"])),
            "vgb": np.abs(gate - column(waves, row["bulk"])),
        }
        channel = np.maximum(across["vgs"], across["vgd"])
        entry = classes.setdefault(
            row["class"], {"class": row["class"], "model": row["model"], "devices": 0, "above": {}}
        )
        entry["devices"] += 1

        # Keep the worst device of the class for each figure
        for name, values in across.items():
            peak = float(values.max())
            if peak > entry.get(name, (-1.0, ""))[0]:
                entry[name] = (peak, row["device"], float(time[int(values.argmax())]))
        for level in levels:
            worst = float(time_above(time, channel, level, period, start).max())
            if worst > entry["above"].get(level, (-1.0, ""))[0]:
                entry["above"][level] = (worst, row["device"])
    return list(classes.values())


def report(results, levels):
    header = ["class", "model", "n", "|Vgs| V", "|Vgd| V", "|Vgb| V"]
    header += [f">{level:g} V ns" for level in levels]
    lines = ["  ".join(header)]
    for entry in results:
        fields = [entry["class"], entry["model"], str(entry["devices"])]
        fields += [f"{entry[name][0]:.3f}" for name in ("vgs", "vgd", "vgb")]
        fields += [f"{entry['above'][level][0] * 1e9:.3f}" for level in levels]
        lines.append("  ".join(fields))

    # Name the device and time of each class's largest gate-drain voltage
    lines.append("")
    for entry in results:
        peak, device, when = entry["vgd"]
        lines.append(f"{entry['class']}: |Vgd| {peak:.3f} V on {device} at {when * 1e9:.2f} ns")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.oxide_stress")
    parser.add_argument("data", help="wrdata file of node voltages")
    parser.add_argument("devices", help="table of device terminals")
    parser.add_argument("--period", type=float, default=PERIOD, help="conversion period in s")
    parser.add_argument("--start", type=float, default=0.0, help="start of a conversion in s")
    parser.add_argument("--levels", type=float, nargs="+", default=list(LEVELS), help="levels in V")
    options = parser.parse_args(arguments)
    try:
        print(f"oxide_stress: reading {options.data}", file=sys.stderr)
        results = stress(options.data, options.devices, options.period, options.start, options.levels)
    except (MeasureError, OSError) as error:
        print(f"oxide_stress: {error}", file=sys.stderr)
        return 1
    print(report(results, options.levels))
    return 0


if __name__ == "__main__":
    sys.exit(main())
