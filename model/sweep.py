#!/usr/bin/env python3
"""Model sweeps of VBAT, load and temperature at each corner, from saved block figures."""

import argparse
import csv
import json
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import towdrive_model as model  # noqa: E402

VBAT = [3.0, 3.1, 3.2, 3.3, 3.4, 3.5, 3.6]
LOADS = [60.0, 75.0, 90.0, 120.0, 150.0]
COLUMNS = ["corner", "temp_c", "vbat_v", "load_ohm", "vd_v", "ripple_mv", "t_on_us"]


def load_blocks(path):
    try:
        data = json.loads(Path(path).read_text())
        temperature = float(data.pop("temperature"))
        arrays = {key: np.array(value) if isinstance(value, list) else value for key, value in data.items()}
        blocks = model.Blocks(**arrays).check()
    except (OSError, ValueError, TypeError, KeyError) as error:
        raise model.ModelError(f"{path}: {error}") from error
    if not math.isfinite(temperature):
        raise model.ModelError(f"{path}: no temperature")
    return blocks, temperature


def sweep(files):
    rows, failures = [], []
    for path in sorted(files):
        blocks, temperature = load_blocks(path)
        for vbat in VBAT:
            for load in LOADS:
                try:
                    point = model.operating_point(blocks, vbat, load)
                except model.ModelError as error:
                    failures.append(f"{blocks.corner} {temperature:g} C, {vbat} V, {load:g} ohm: {error}")
                    continue
                rows.append([blocks.corner, temperature, vbat, load, point.drain, point.ripple * 1e3,
                             point.t_on * 1e6])
    return rows, failures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("blocks", nargs="+", help="blocks.json files of the model_blocks runs")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    try:
        rows, failures = sweep(args.blocks)
    except model.ModelError as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    with open(args.out, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([row[0]] + [f"{value:.6g}" for value in row[1:]])
    for line in failures:
        print(f"sweep: no regulation point at {line}")

    # worst figures per corner
    for corner in sorted({row[0] for row in rows}):
        mine = [row for row in rows if row[0] == corner]
        drains = [row[4] for row in mine]
        print(f"{corner}: drain {min(drains):.3f} to {max(drains):.3f} V, ripple up to "
              f"{max(row[5] for row in mine):.1f} mV, turn-on up to {max(row[6] for row in mine):.2f} us")
    return 1 if failures or not rows else 0


if __name__ == "__main__":
    sys.exit(main())
