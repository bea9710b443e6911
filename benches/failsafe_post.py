#!/usr/bin/env python3
"""Figures of a supply-loss run, from the waveforms that benches/failsafe.inc writes."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveforms as wf  # noqa: E402

WINDOW = (45e-6, 60e-6)
STEP_TIME = 60e-6
DRAIN_LOW, DRAIN_HIGH = 1.3, 1.9
BIAS_STARTED = 100e-9


def vector(waves, name):
    for key in (name, f"v({name})", f"i({name})"):
        if key in waves:
            return waves[key]
    raise wf.MeasureError(f"no vector {name}")


def figures(waves, overshoot):
    t = vector(waves, "time")
    vs, vbat = vector(waves, "vs"), vector(waves, "vbat")
    drain, gate = vector(waves, "drain"), vector(waves, "v(xdut.gate)")
    phi = vector(waves, "v(xdut.phi)")
    replica = -vector(waves, "i(vrep)")
    # source currents are positive into the source's plus terminal
    ip_current = vector(waves, "i(vvss)") - (-vector(waves, "i(vvs)")) - (-vector(waves, "i(vvh)"))
    vh_pin = -vector(waves, "i(vvh)")

    loss = wf.first_crossing(t, vs, 0.5 * float(vs.max()), "fall", what="VS falling through 50%")
    # the hold-off lets go near an hv threshold, above VS/2 when cold, so the bias start counts from the
    # start of the loss, VS falling through 90%
    loss_start = wf.first_crossing(t, vs, 0.9 * float(vs.max()), "fall", what="VS falling through 90%")
    rail = float(np.interp(loss, t, vbat))
    result = {}
    on_level = wf.turn_on_level(rail)
    result["t_on_us"] = (wf.first_crossing(t, drain, on_level, "fall", after=loss,
                                           what=f"drain falling through {on_level:.2f} V") - loss) * 1e6
    result["t_settle_us"] = (wf.last_outside(t, drain, DRAIN_LOW, DRAIN_HIGH, loss, WINDOW[1]) - loss) * 1e6
    held = wf.window(t, drain, *WINDOW)
    result["vd_min_v"] = float(held.min())
    result["vd_max_v"] = float(held.max())
    result["ripple_mv"] = float(held.max() - held.min()) * 1e3
    result["ring_mhz"] = wf.highest_cycle_frequency(t, phi, 0.5 * drain, start=loss) / 1e6
    result["vg_max_v"] = float(gate.max())
    result["i_drain_ua"] = float(np.mean(wf.window(t, ip_current, *WINDOW))) * 1e6
    result["bias_start_us"] = (wf.first_crossing(t, replica, BIAS_STARTED, "rise", after=loss_start,
                                                 what="bias current above 100 nA") - loss_start) * 1e6
    result["bias_na"] = float(np.mean(wf.window(t, replica, *WINDOW))) * 1e9
    if overshoot:
        period = wf.mean_period(t, phi, 0.5 * drain, *WINDOW)
        averaged = wf.moving_average(t, drain, period)
        result["overshoot_ratio"] = wf.overshoot_ratio(t, averaged, STEP_TIME + period, 3e-6)
    # ring-period average, so that a DC path into VH shows and switching spikes through 1 ohm do not
    period = wf.mean_period(t, phi, 0.5 * drain, *WINDOW)
    vh_average = wf.moving_average(t, vh_pin, period)
    after = (t > loss + 2e-6) & np.isfinite(vh_average)
    result["i_vh_ua"] = float(np.max(np.abs(vh_average[after]))) * 1e6
    result["vcp_max_v"] = float(vector(waves, "v(xdut.vcp)").max())
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--overshoot", action="store_true", help="the run has the VBAT step at 60 us")
    parser.add_argument("path", nargs="?", help="wrdata file (default: failsafe.txt in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    path = args.path or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "failsafe.txt")
    try:
        result = figures(wf.read_wrdata(path), args.overshoot)
    except wf.MeasureError as error:
        print(f"failsafe_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
