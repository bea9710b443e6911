"""gm/ID and delay tables: parsing the sweeps and computing the figures."""

import csv
import io

import numpy as np


class SweepError(ValueError):
    """A sweep output that is missing, garbled or does not fit a table."""


def parse_columns(text, names):
    """Columns of an ngspice wrdata text written with wr_singlescale and wr_vecnames.

    The first column is the sweep's scale, returned as "scale"; the others must carry names.
    """
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise SweepError("empty sweep output")
    header = lines[0].split()
    if [h.lower() for h in header[1:]] != [n.lower() for n in names]:
        raise SweepError(f"sweep header {header} is not a scale and {names}")
    names = ["scale"] + list(names)
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise SweepError(f"line {number}: {len(fields)} fields for {len(names)} columns")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise SweepError(f"line {number}: {error}") from error
    if len(rows) < 5:
        raise SweepError(f"{len(rows)} sweep points, too few for a derivative")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SweepError("sweep holds a value that is not a number")
    return {name: data[:, k] for k, name in enumerate(names)}


def gm_over_id(vgs, drain_current):
    """gm/ID in 1/V along a VGS sweep, from the derivative of ln(ID)."""
    vgs = np.asarray(vgs, dtype=float)
    current = np.abs(np.asarray(drain_current, dtype=float))
    if np.any(np.diff(vgs) <= 0):
        raise SweepError("VGS must increase along the sweep")
    if np.any(current <= 0):
        raise SweepError("drain current must be non-zero along the sweep")
    return np.gradient(np.log(current), vgs)


def gmid_rows(vgs, drain_current, width, length):
    """Rows of (L, VGS, ID, ID/W, gm/ID, gm) for one device length."""
    ratio = gm_over_id(vgs, drain_current)
    current = np.abs(drain_current)
    return [
        {"l_um": length * 1e6, "vgs_v": v, "id_a": i, "id_per_w_a_per_um": i / (width * 1e6),
         "gm_id_per_v": g, "gm_s": g * i}
        for v, i, g in zip(vgs, current, ratio)
    ]


def propagation_delays(time, vin, vout, supply):
    """Mean rising-output and falling-output delays of an inverter, from 50% crossings."""
    half = supply / 2.0

    def cross(value, edge):
        above = value > half
        index = np.nonzero(above[1:] != above[:-1])[0]
        index = index[above[index + 1]] if edge == "rise" else index[~above[index + 1]]
        d0, d1 = value[index] - half, value[index + 1] - half
        return time[index] + d0 / (d0 - d1) * (time[index + 1] - time[index])

    in_rise, in_fall = cross(vin, "rise"), cross(vin, "fall")
    out_rise, out_fall = cross(vout, "rise"), cross(vout, "fall")
    if min(len(in_rise), len(in_fall), len(out_rise), len(out_fall)) == 0:
        raise SweepError("inverter output did not switch both ways")
    fall = [out_fall[out_fall > t][0] - t for t in in_rise if np.any(out_fall > t)]
    rise = [out_rise[out_rise > t][0] - t for t in in_fall if np.any(out_rise > t)]
    if not fall or not rise:
        raise SweepError("no output edge after an input edge")
    return float(np.mean(rise)), float(np.mean(fall))


def write_csv(rows, path):
    if not rows:
        raise SweepError(f"no rows for {path}")
    buffer = io.StringIO()
    writer = csv.DictWriter(buffer, fieldnames=list(rows[0]))
    writer.writeheader()
    for row in rows:
        writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value
                         for key, value in row.items()})
    with open(path, "w") as handle:
        handle.write(buffer.getvalue())
