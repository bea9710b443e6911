"""Behavioural model of the failsafe loop: regulated drain, its error budget, ripple, loop and turn-on time."""

import math
from dataclasses import dataclass, field

import numpy as np

DRAIN_HIGH = 1.9
UNIT_NMOS_AREA_UM2 = 2.0 * 4.0
UNIT_PMOS_AREA_UM2 = 4.0 * 4.0
PAIR_UNIT_AREA_UM2 = 10.0 * 1.0
PAIR_UNITS = 4
TAIL_UNITS = 4
CORE_RATIO = 8
DIVIDER_GAIN = 2.0


class ModelError(ValueError):
    """Block figures that the model cannot use."""


@dataclass
class Blocks:
    """Figures of the block simulations at one corner."""

    corner: str
    vbat: float
    switch_drain: np.ndarray     # drain levels of the switch table, V
    switch_gate: np.ndarray      # gate levels, V
    switch_current: np.ndarray   # drain current [drain, gate], A
    regulator_gate: np.ndarray   # GATE levels of the sink table, V
    regulator_drain: np.ndarray  # DRAIN levels, V
    sink_current: np.ndarray     # I_DIS [gate, drain], A
    charge_gate: np.ndarray      # gate level on the ramp, V
    charge: np.ndarray           # charge into GATE, C
    charge_current: float        # I_CH into the regulation point, A
    start_current: float         # I_CH while the gate charges, DRAIN at VBAT, A
    ripple_charge: float         # peak-to-peak charge of I_CH about its mean, C
    pump_swing: float            # peak-to-peak current that the ring and pump draw from DRAIN, A
    ring_frequency: float        # Hz
    bias_current: float          # I_B, A
    bias_start: float            # VS falling through 50% to I_B above 100 nA, s
    unit_gm_n: float             # gm/I of the NB unit at I_B, 1/V
    unit_gm_p: float             # gm/I of the PB unit at I_B, 1/V
    unit_gm_n_core: float        # gm/I of an NB unit at I_B / K, as in the core's K-unit device, 1/V
    reference_drop: float        # PTAT drop of the reference, I_B x R, V
    bias_resistor_drop: float    # drop on the bias core's resistor, V
    mismatch: dict = field(default_factory=dict)  # the kit's matching coefficients

    def check(self):
        if self.switch_current.shape != (self.switch_drain.size, self.switch_gate.size):
            raise ModelError("switch table does not match its axes")
        if self.sink_current.shape != (self.regulator_gate.size, self.regulator_drain.size):
            raise ModelError("sink table does not match its axes")
        for name in ("charge_current", "start_current", "ring_frequency", "bias_current", "bias_start",
                     "unit_gm_n", "unit_gm_p", "unit_gm_n_core", "bias_resistor_drop"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ModelError(f"{name} is {value}, not a positive figure")
        for axis in (self.switch_drain, self.switch_gate, self.regulator_gate, self.regulator_drain,
                     self.charge_gate):
            if axis.size < 2 or np.any(np.diff(axis) <= 0):
                raise ModelError("a table axis does not increase")
        return self


# tables

def bilinear(row_axis, column_axis, table, row, column):
    """Interpolate table[row, column], held at the edges of its axes."""
    def locate(axis, value):
        index = int(np.clip(np.searchsorted(axis, value) - 1, 0, axis.size - 2))
        share = (value - axis[index]) / (axis[index + 1] - axis[index])
        return index, min(max(share, 0.0), 1.0)

    i, a = locate(row_axis, row)
    j, b = locate(column_axis, column)
    return float((1 - a) * ((1 - b) * table[i, j] + b * table[i, j + 1])
                 + a * ((1 - b) * table[i + 1, j] + b * table[i + 1, j + 1]))


def switch_current(blocks, gate, drain):
    """Drain current of the switch."""
    return bilinear(blocks.switch_drain, blocks.switch_gate, blocks.switch_current, drain, gate)


def sink_current(blocks, drain, gate):
    """I_DIS of the regulator at DRAIN and GATE."""
    return bilinear(blocks.regulator_gate, blocks.regulator_drain, blocks.sink_current, gate, drain)


def bisect(function, low, high, what, steps=60):
    f_low, f_high = function(low), function(high)
    if f_low * f_high > 0:
        raise ModelError(f"no {what} between {low:.3f} and {high:.3f}")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        f_middle = function(middle)
        if f_low * f_middle <= 0:
            high = middle
        else:
            low, f_low = middle, f_middle
    return 0.5 * (low + high)


# switch on its load

def gate_for_drain(blocks, drain, vbat, load):
    """Gate level at which the switch carries the load current at this drain level."""
    current = (vbat - drain) / load
    return bisect(lambda gate: switch_current(blocks, gate, drain) - current,
                  blocks.switch_gate[0], blocks.switch_gate[-1], f"gate for drain {drain:.3f} V")


def drain_for_gate(blocks, gate, vbat, load):
    """Drain level on the load line at this gate level, held to the switch table's drain range."""
    def excess(drain):
        return switch_current(blocks, gate, drain) - (vbat - drain) / load

    low, high = blocks.switch_drain[0], min(vbat, blocks.switch_drain[-1])
    if excess(low) >= 0:
        return low
    if excess(high) <= 0:
        return high
    return bisect(excess, low, high, f"drain for gate {gate:.3f} V")


def switch_gain(blocks, drain, vbat, load, step=2e-3):
    """-dV_DRAIN/dV_GATE along the load line."""
    gate = gate_for_drain(blocks, drain, vbat, load)
    return (drain_for_gate(blocks, gate - step, vbat, load) - drain_for_gate(blocks, gate + step, vbat, load)) / (2 * step)


def gate_capacitance(blocks, gate, step=20e-3):
    """dQ/dV of everything on GATE, from the ramp."""
    low = np.interp(gate - step, blocks.charge_gate, blocks.charge)
    high = np.interp(gate + step, blocks.charge_gate, blocks.charge)
    return float((high - low) / (2 * step))


# regulation point: I_DIS(V_D, V_G) = I_CH with V_G on the switch's load line

def regulated_drain(blocks, vbat, load=90.0):
    def balance(drain):
        gate = gate_for_drain(blocks, drain, vbat, load)
        return sink_current(blocks, drain, gate) - blocks.charge_current

    return bisect(balance, blocks.regulator_drain[0], blocks.regulator_drain[-1], "regulation point")


def regulator_slope(blocks, drain, vbat, load=90.0, step=5e-3):
    """g_reg, the fall of I_DIS per volt of DRAIN, with GATE on the load line."""
    def sink(level):
        return sink_current(blocks, level, gate_for_drain(blocks, level, vbat, load))

    return (sink(drain - step) - sink(drain + step)) / (2 * step)


# loop and ripple

@dataclass
class Operating:
    drain: float
    gate: float
    g_reg: float
    gain: float
    c_gate: float
    ugf: float
    ugf_ratio: float
    ripple: float
    t_on: float


def operating_point(blocks, vbat=None, load=90.0):
    blocks.check()
    vbat = blocks.vbat if vbat is None else vbat
    drain = regulated_drain(blocks, vbat, load)
    gate = gate_for_drain(blocks, drain, vbat, load)
    g_reg = regulator_slope(blocks, drain, vbat, load)
    gain = switch_gain(blocks, drain, vbat, load)
    c_gate = gate_capacitance(blocks, gate)
    if g_reg <= 0 or gain <= 0 or c_gate <= 0:
        raise ModelError(f"loop figures not positive: g_reg {g_reg}, gain {gain}, C_G {c_gate}")

    # unity-gain frequency of g_reg x gain / (2 pi C_G)
    ugf = g_reg * gain / (2 * math.pi * c_gate)

    # I_CH's charge packets on C_G times the switch's gain, and the pump's own current pulses on the
    # drain node (the load against the switch's output conductance). The two are not in phase, so we
    # add them as a root sum of squares.
    step = 5e-3
    conductance = (switch_current(blocks, gate, drain + step) - switch_current(blocks, gate, drain - step)) / (2 * step)
    ripple = math.hypot(gain * blocks.ripple_charge / c_gate, blocks.pump_swing / (1 / load + conductance))
    return Operating(drain, gate, g_reg, gain, c_gate, ugf, ugf / blocks.ring_frequency, ripple,
                     turn_on_time(blocks, vbat, load))


# failsafe delay: bias start, then the gate charged by I_CH to where the drain falls halfway to 1.9 V

def turn_on_time(blocks, vbat=None, load=90.0):
    vbat = blocks.vbat if vbat is None else vbat
    level = 0.5 * (vbat + DRAIN_HIGH)
    gate_on = bisect(lambda gate: drain_for_gate(blocks, gate, vbat, load) - level,
                     blocks.switch_gate[0], blocks.switch_gate[-1], "turn-on gate level")
    charge = float(np.interp(gate_on, blocks.charge_gate, blocks.charge))
    return blocks.bias_start + charge / blocks.start_current


# error budget of the regulated drain, one sigma for mismatch

def error_budget(blocks, point):
    """Bias, mismatch and temperature terms of the regulated drain, in V."""
    kit = blocks.mismatch
    for key in ("nmos_vt", "pmos_vt", "nmos_beta", "pmos_beta"):
        if key not in kit:
            raise ModelError(f"matching coefficient {key} missing")

    # one unit's current, from its threshold and current-factor spread
    def unit_sigma(gm_over_i, vt, beta, area):
        return math.hypot(gm_over_i * vt, beta) / math.sqrt(area)

    sigma_n = unit_sigma(blocks.unit_gm_n, kit["nmos_vt"], kit["nmos_beta"], UNIT_NMOS_AREA_UM2)
    sigma_p = unit_sigma(blocks.unit_gm_p, kit["pmos_vt"], kit["pmos_beta"], UNIT_PMOS_AREA_UM2)

    # I_CH from one NB unit and a PMOS unit pair, against a four-unit tail
    ratio = math.sqrt(sigma_n**2 + sigma_p**2 + sigma_p**2 / 2 + sigma_n**2 / TAIL_UNITS)
    ratio_term = ratio * blocks.charge_current / point.g_reg

    # pair offset, through the 2:1 divider
    pair = kit["nmos_vt"] * math.sqrt(2.0 / (PAIR_UNITS * PAIR_UNIT_AREA_UM2))
    pair_term = DIVIDER_GAIN * pair

    # reference current from an NB unit and two PMOS units, into I_B x R plus the diode
    reference_current = math.sqrt(sigma_n**2 + 2 * sigma_p**2)
    reference_term = DIVIDER_GAIN * reference_current * (blocks.reference_drop + 1 / blocks.unit_gm_n)

    # the bias current moves the reference by I_B x R and the diode; the ratio does not move
    bias_term = DIVIDER_GAIN * (blocks.reference_drop + 1 / blocks.unit_gm_n)

    # I_B of the core: I_B R = V_GS1 - V_GS2, so a threshold offset moves I_B through R less the
    # difference of the two devices' 1/gm. The PB mirror's ratio error acts through ln K.
    core_vt = math.hypot(kit["nmos_vt"] / math.sqrt(UNIT_NMOS_AREA_UM2),
                         kit["nmos_vt"] / math.sqrt(CORE_RATIO * UNIT_NMOS_AREA_UM2))
    core_drop = blocks.bias_resistor_drop - 1 / blocks.unit_gm_n + 1 / blocks.unit_gm_n_core
    if core_drop <= 0:
        raise ModelError(f"bias core loop gain not positive ({core_drop:.3g} V)")
    core = math.hypot(core_vt / core_drop, sigma_p / math.log(CORE_RATIO))
    core_term = bias_term * core

    return {
        "mismatch_sigma": math.sqrt(ratio_term**2 + pair_term**2 + reference_term**2 + core_term**2),
        "mismatch_ratio": ratio_term,
        "mismatch_pair": pair_term,
        "mismatch_reference": reference_term,
        "mismatch_bias": core_term,
        "bias_per_unit": bias_term,
    }
