"""Datasheet curves (doc/plots/*.png) from a failsafe_low run and the behavioural model's sweep."""

import argparse
import csv
import math
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import waveforms as wf  # noqa: E402

LIMITS = os.path.join(ROOT, "signoff", "towdrive.limits.toml")
COLUMNS = ("corner", "temp_c", "vbat_v", "load_ohm", "vd_v", "ripple_mv", "t_on_us")
RANGES = {"temp_c": (-40.0, 85.0), "vbat_v": (3.0, 3.6), "load_ohm": (60.0, 150.0)}
NOMINAL_LOAD = 90.0
NOMINAL_VBAT = 3.3
SIZE = (6.0, 4.0)
DPI = 100
COLOURS = {"typical": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}


class CurveError(RuntimeError):
    """An input that the curves cannot be drawn from."""


def limits(path=LIMITS):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def corners(path=LIMITS):
    """Temperature and VBAT of each locked corner, by name."""
    return {corner["name"]: {"temp_c": float(corner["temp"]), "vbat_v": float(corner["params"]["vbat"])}
            for corner in limits(path)["corner"]}


def drain_window(path=LIMITS):
    rows = {row["name"]: row for row in limits(path)["spec"]}
    return float(rows["drain_min_low"]["min"]), float(rows["drain_max_low"]["max"])


# model sweep

def read_sweep(path, names):
    """Rows of the model's sweep.csv as dicts, checked against the fixed format."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise CurveError(f"cannot read the sweep: {error}") from error
    if not lines:
        raise CurveError(f"{path}: empty")
    header = [name.strip() for name in lines[0]]
    if sorted(header) != sorted(COLUMNS):
        raise CurveError(f"{path}: header {','.join(header)} is not {','.join(COLUMNS)}")

    rows, seen = [], set()
    for number, fields in enumerate(lines[1:], start=2):
        if not fields or all(not field.strip() for field in fields):
            continue
        if len(fields) != len(header):
            raise CurveError(f"{path}:{number}: {len(fields)} fields for {len(header)} columns")
        raw = dict(zip(header, (field.strip() for field in fields)))
        if raw["corner"] not in names:
            raise CurveError(f"{path}:{number}: unknown corner {raw['corner']!r}")
        row = {"corner": raw["corner"]}
        for name in COLUMNS[1:]:
            try:
                row[name] = float(raw[name])
            except ValueError as error:
                raise CurveError(f"{path}:{number}: {name} {raw[name]!r} is not a number") from error
            if not math.isfinite(row[name]):
                raise CurveError(f"{path}:{number}: {name} is {raw[name]}")
        for name, (low, high) in RANGES.items():
            if not low - 1e-9 <= row[name] <= high + 1e-9:
                raise CurveError(f"{path}:{number}: {name} {row[name]:g} outside {low:g} to {high:g}")
        key = (row["corner"], row["temp_c"], row["vbat_v"], row["load_ohm"])
        if key in seen:
            raise CurveError(f"{path}:{number}: point {key} given twice")
        seen.add(key)
        rows.append(row)
    if not rows:
        raise CurveError(f"{path}: no rows")
    return rows


def curve(rows, corner, x, y, **fixed):
    """Points of y against x for one corner with the other conditions fixed, sorted by x."""
    points = sorted((row[x], row[y]) for row in rows if row["corner"] == corner
                    and all(math.isclose(row[name], value, abs_tol=1e-6) for name, value in fixed.items()))
    if len(points) < 2:
        condition = ", ".join(f"{name} = {value:g}" for name, value in fixed.items())
        raise CurveError(f"{corner}: {len(points)} points of {y} against {x} at {condition}")
    return [point[0] for point in points], [point[1] for point in points]


def model_curves(rows, corner_conditions):
    """The four model plots: for each, axis labels and one curve per corner."""
    plots = {
        "drain_vbat": ("VBAT (V)", "Regulated drain (V)", "vbat_v", "vd_v",
                       lambda own: {"temp_c": own["temp_c"], "load_ohm": NOMINAL_LOAD}),
        "drain_temperature": ("Temperature (C)", "Regulated drain (V)", "temp_c", "vd_v",
                              lambda own: {"vbat_v": NOMINAL_VBAT, "load_ohm": NOMINAL_LOAD}),
        "turn_on_temperature": ("Temperature (C)", "Turn-on time (us)", "temp_c", "t_on_us",
                                lambda own: {"vbat_v": NOMINAL_VBAT, "load_ohm": NOMINAL_LOAD}),
        "ripple": ("Load (ohm)", "Drain ripple, peak to peak (mV)", "load_ohm", "ripple_mv",
                   lambda own: {"temp_c": own["temp_c"], "vbat_v": own["vbat_v"]}),
    }
    result = {}
    for name, (xlabel, ylabel, x, y, conditions) in plots.items():
        lines = {corner: curve(rows, corner, x, y, **conditions(own))
                 for corner, own in corner_conditions.items()}
        result[name] = (xlabel, ylabel, lines)
    return result


# drawing

def figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.grid(True, color="0.85")
    return plt, fig, axes


def save(plt, fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    print(f"curves: {path}")


def plot_supply_loss(waves_path, out):
    waves = wf.read_wrdata(waves_path)
    time = waves["time"] * 1e6
    plt, fig, axes = figure()
    for label, name, colour in (("VS", "v(vs)", "tab:orange"), ("VH", "v(vh)", "tab:purple"),
                                ("GATE", "v(xdut.gate)", "tab:green"), ("DRAIN", "v(drain)", "tab:blue")):
        if name not in waves:
            raise CurveError(f"{waves_path}: no vector {name}")
        axes.plot(time, waves[name], label=label, color=colour, linewidth=1.0)
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("Voltage (V)")
    axes.set_xlim(time[0], time[-1])
    axes.set_ylim(-0.1, 4.0)
    axes.legend(loc="upper right", ncol=4, fontsize="small")
    save(plt, fig, os.path.join(out, "supply_loss.png"))


def plot_model(plots, out):
    window = drain_window()
    for name, (xlabel, ylabel, lines) in plots.items():
        plt, fig, axes = figure()
        if name.startswith("drain"):
            for level in window:
                axes.axhline(level, color="0.4", linestyle="--", linewidth=0.8)
        for corner, (x, y) in lines.items():
            axes.plot(x, y, marker="o", markersize=3, linewidth=1.0, label=corner,
                      color=COLOURS.get(corner))
        axes.set_xlabel(xlabel)
        axes.set_ylabel(ylabel)
        axes.legend(loc="best", fontsize="small")
        save(plt, fig, os.path.join(out, f"{name}.png"))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--waves", default="build/curves_failsafe/spec/failsafe_low/typical/failsafe.txt",
                        help="failsafe.txt of a typical failsafe_low run")
    parser.add_argument("--sweep", default="build/model/sweep.csv", help="the model's sweep")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--only", choices=("supply_loss", "model"), help="draw one group only")
    args = parser.parse_args(argv)

    os.makedirs(args.out, exist_ok=True)
    try:
        if args.only != "model":
            plot_supply_loss(args.waves, args.out)
        if args.only != "supply_loss":
            conditions = corners()
            plot_model(model_curves(read_sweep(args.sweep, conditions), conditions), args.out)
    except (CurveError, wf.MeasureError) as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
