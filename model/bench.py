#!/usr/bin/env python3
"""Model bench: block simulations at the corner, the model from them, and one failsafe run to compare."""

import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import blocks as sim  # noqa: E402
import towdrive_model as model  # noqa: E402
import waveforms as wf  # noqa: E402

BIAS_STARTED = 100e-9
START_WINDOW = (3.5e-6, 5e-6)
HELD_WINDOW = (9e-6, 17e-6)
PUMP_STOP = "17u"
FAILSAFE_STOP = "50u"
FAILSAFE_WINDOW = (40e-6, 50e-6)
MISMATCH_LIBRARY = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib"


# block results

def indexed_tables(folder, figures, prefix, column):
    """Tables written in a control loop, one file per level, with their levels echoed."""
    pattern = re.compile(rf"^{prefix}_(\d+)$")
    levels = sorted((int(pattern.match(key).group(1)), value) for key, value in figures.items() if pattern.match(key))
    if len(levels) < 2:
        raise sim.SimulationError(f"fewer than two {prefix} tables")
    axis, rows = None, []
    for index, level in levels:
        table = sim.read_table(Path(folder) / f"{prefix.split('_')[0]}_{index}", ["v-sweep", column])
        if axis is None:
            axis = table["v-sweep"]
        elif table["v-sweep"].shape != axis.shape or not np.allclose(table["v-sweep"], axis):
            raise sim.SimulationError(f"{prefix} tables on different sweeps")
        rows.append(table[column])
    return np.array([level for _, level in levels]), axis, np.array(rows)


def gm_over_i(path, current):
    table = sim.read_table(path, ["v-sweep", "i_unit"])
    volts, amps = table["v-sweep"], table["i_unit"]
    if path.name.endswith("pmos.txt"):
        volts, amps = volts[::-1], amps[::-1]
    good = amps > 0
    log_current = np.log(amps[good])
    if not (amps[good].min() < current < amps[good].max()):
        raise sim.SimulationError(f"{path.name}: {current:.3g} A outside the sweep")
    slope = np.gradient(log_current, volts[good])
    return abs(float(np.interp(math.log(current), log_current, slope)))


def matching_coefficients(pdk_root):
    """The kit's threshold (V um) and current-factor (um) spread of the hv devices."""
    text = (Path(pdk_root) / MISMATCH_LIBRARY).read_text()
    values = dict(re.findall(r"\.param\s+sg13g2_hv_(\w+?)_mm\s*=\s*([0-9.eE+-]+)", text))
    try:
        return {"nmos_vt": float(values["nmos_delvto"]), "pmos_vt": float(values["pmos_delvto"]),
                "nmos_beta": float(values["nmos_factuo"]), "pmos_beta": float(values["pmos_factuo"])}
    except KeyError as error:
        raise sim.SimulationError(f"matching coefficient {error} not in the kit") from error


def pump_figures(path):
    table = sim.read_table(path, ["time", "v(phi)", "v(drain)", "i_charge", "i_pump", "i_bias"])
    time = table["time"]
    start = wf.window(time, table["i_charge"], *START_WINDOW)
    held_time = wf.window(time, time, *HELD_WINDOW)
    held = wf.window(time, table["i_charge"], *HELD_WINDOW)
    mean = float(np.mean(held))

    # charge of I_CH about its mean, over the held window
    packets = np.concatenate([[0.0], np.cumsum(0.5 * (held[1:] + held[:-1] - 2 * mean) * np.diff(held_time))])
    frequency = wf.highest_cycle_frequency(time, table["v(phi)"], 0.5 * table["v(drain)"], start=HELD_WINDOW[0])
    return {"start_current": float(np.mean(start)), "charge_current": mean,
            "ripple_charge": float(packets.max() - packets.min()), "ring_frequency": frequency,
            "pump_swing": float(np.ptp(wf.window(time, table["i_pump"], *HELD_WINDOW))),
            "bias_current": float(np.mean(wf.window(time, table["i_bias"], *HELD_WINDOW)))}


def bias_start(path):
    table = sim.read_table(path, ["time", "v(vs)", "i_bias"])
    time, vs = table["time"], table["v(vs)"]
    loss = wf.first_crossing(time, vs, 0.5 * float(vs.max()), "fall", what="VS falling through 50%")
    started = wf.first_crossing(time, table["i_bias"], BIAS_STARTED, "rise", after=loss, what="bias start")
    return started - loss


def gate_charge(path):
    table = sim.read_table(path, ["time", "v(gate_load)", "i_gate"])
    time, gate, current = table["time"], table["v(gate_load)"], table["i_gate"]
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])
    keep = np.concatenate([[True], np.diff(gate) > 0])
    return gate[keep], charge[keep]


def run_blocks(env, pdk_root):
    folder, header, netlist = Path(env["SIGNOFF_DIR"]), env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    results = {}
    for name in ("regulator", "switch", "bias"):
        results[name] = sim.run_deck(name, folder, sim.deck_text(name, header, netlist))

    regulator_gate, regulator_drain, sink = indexed_tables(folder, results["regulator"], "regulator_gate", "i_dis")
    switch_drain, switch_gate, current = indexed_tables(folder, results["switch"], "switch_drain", "i_drain")
    charge_gate, charge = gate_charge(folder / "gate_charge.txt")
    bias_current = float(np.median(sim.read_table(folder / "regulator_0", ["i_bias"])["i_bias"]))
    if bias_current < BIAS_STARTED:
        raise sim.SimulationError(f"bias did not start in the regulator deck ({bias_current:.3g} A)")
    for key in ("reference_v", "reference_diode_v", "bias_resistor_v"):
        if key not in results["regulator"]:
            raise sim.SimulationError(f"regulator deck printed no {key}")

    blocks = model.Blocks(
        corner=env["SIGNOFF_CORNER"], vbat=float(env["SIGNOFF_VBAT"]),
        switch_drain=switch_drain, switch_gate=switch_gate, switch_current=current,
        regulator_gate=regulator_gate, regulator_drain=regulator_drain, sink_current=sink,
        charge_gate=charge_gate, charge=charge,
        charge_current=2 * bias_current, start_current=2 * bias_current, ripple_charge=0.0, pump_swing=0.0,
        ring_frequency=1.0, bias_current=bias_current, bias_start=bias_start(folder / "bias.txt"),
        unit_gm_n=gm_over_i(folder / "unit_nmos.txt", bias_current),
        unit_gm_p=gm_over_i(folder / "unit_pmos.txt", bias_current),
        unit_gm_n_core=gm_over_i(folder / "unit_nmos.txt", bias_current / model.CORE_RATIO),
        reference_drop=results["regulator"]["reference_v"] - results["regulator"]["reference_diode_v"],
        bias_resistor_drop=results["regulator"]["bias_resistor_v"],
        mismatch=matching_coefficients(pdk_root))

    # the pump is held at the point that a nominal I_CH of two units gives
    drain = model.regulated_drain(blocks, blocks.vbat)
    gate = model.gate_for_drain(blocks, drain, blocks.vbat, 90.0)
    sim.run_deck("pump", folder, sim.deck_text("pump", header, netlist,
                                               {"vd": f"{drain:.4f}", "vg": f"{gate:.4f}", "tstop": PUMP_STOP}))
    for key, value in pump_figures(folder / "pump.txt").items():
        setattr(blocks, key, value)
    return blocks.check()


# the transistors

def run_failsafe(env):
    folder = Path(env["SIGNOFF_DIR"])
    text = sim.deck_text("failsafe", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                         {"in_before": 0, "step_on": 0, "step_size": 0.1, "tstop": FAILSAFE_STOP, "step_limit": "2n"}, top_level=True)
    text = text.replace(".include benches/failsafe.inc", f".include {sim.ROOT / 'benches' / 'failsafe.inc'}")
    sim.run_deck("failsafe", folder, text)
    waves = wf.read_wrdata(folder / "failsafe.txt")
    time, drain = waves["time"], waves["v(drain)"]
    held = wf.window(time, drain, *FAILSAFE_WINDOW)
    vs = waves["v(vs)"]
    loss = wf.first_crossing(time, vs, 0.5 * float(vs.max()), "fall", what="VS falling through 50%")
    rail = float(np.interp(loss, time, waves["v(vbat)"]))
    level = 0.5 * (rail + model.DRAIN_HIGH)
    t_on = wf.first_crossing(time, drain, level, "fall", after=loss, what="drain falling") - loss
    return {"drain": float(np.mean(held)), "ripple": float(held.max() - held.min()), "t_on": t_on}


def save_blocks(blocks, path, temperature):
    data = {key: (value.tolist() if isinstance(value, np.ndarray) else value)
            for key, value in vars(blocks).items()}
    data["temperature"] = temperature
    path.write_text(json.dumps(data))


def report(blocks, point, budget, transistor):
    error = abs(point.drain - transistor["drain"])
    lines = {
        "vd_model_v": point.drain,
        "vd_transistor_v": transistor["drain"],
        "vd_error_mv": error * 1e3,
        "ugf_ratio": point.ugf_ratio,
        "ugf_model_mhz": point.ugf / 1e6,
        "ring_model_mhz": blocks.ring_frequency / 1e6,
        "ripple_model_mv": point.ripple * 1e3,
        "ripple_transistor_mv": transistor["ripple"] * 1e3,
        "t_on_model_us": point.t_on * 1e6,
        "t_on_transistor_us": transistor["t_on"] * 1e6,
        "i_ch_model_ua": blocks.charge_current * 1e6,
        "bias_model_na": blocks.bias_current * 1e9,
        "mismatch_sigma_mv": budget["mismatch_sigma"] * 1e3,
        "mismatch_bias_mv": budget["mismatch_bias"] * 1e3,
        "bias_spread_mv_per_10pct": budget["bias_per_unit"] * 0.1 * 1e3,
    }
    for name, value in lines.items():
        if not math.isfinite(value):
            raise model.ModelError(f"{name} is not a number")
        print(f"{name} = {value:.6g}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--pdk-root", default=None)
    parser.add_argument("--no-failsafe", action="store_true", help="blocks and model only")
    parser.add_argument("--save", action="store_true", help="keep the block figures in blocks.json")
    args = parser.parse_args()
    try:
        env = sim.environment()
        pdk_root = args.pdk_root or os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise sim.SimulationError("PDK_ROOT unset")
        blocks = run_blocks(env, pdk_root)
        point = model.operating_point(blocks)
        budget = model.error_budget(blocks, point)
        if args.save:
            save_blocks(blocks, Path(env["SIGNOFF_DIR"]) / "blocks.json", float(os.environ.get("SIGNOFF_TEMP", "nan")))
        if args.no_failsafe:
            for name, value in (("vd_model_v", point.drain), ("ugf_ratio", point.ugf_ratio)):
                if not math.isfinite(value):
                    raise model.ModelError(f"{name} is not a number")
                print(f"{name} = {value:.6g}")
            return 0
        report(blocks, point, budget, run_failsafe(env))
    except (sim.SimulationError, model.ModelError, wf.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
