#!/usr/bin/env python3
"""Figures of the supply-sequence benches, from their waveforms."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveforms as wf  # noqa: E402
from failsafe_post import vector  # noqa: E402

DRAIN_LOW, DRAIN_HIGH = 1.3, 1.9
SETTLE_LIMIT = 40e-6
# at least seven periods of the slowest ring and one of the regulation loop
WINDOW_SPAN = 5e-6
RANGE_MIN = {"vs": 1.08, "vh": 3.0}
SMALLEST_DROP = 0.25
RETURN_SHARE = 0.01
# more than half the 150 mV ripple limit, so that ripple on the falling edge is no relapse
RELAPSE_MARGIN = 0.1
DRAIN_ON_MAX = 0.4
DRAIN_OFF_SHARE = 0.9
FSEN_LOW_SHARE = 0.1
STATIC_SPAN = 3e-6
SETTLED_SPAN = 15e-6
SLOW_LOSS_LEVEL = 0.4
# an IN-high run with a long step limit may see a stray edge of PHI, never a running ring
RING_CYCLES_STILL = 2


class Figures:
    """Figures in the order they are made; one that cannot be made is kept as an error."""

    def __init__(self):
        self.values = {}
        self.errors = []

    def add(self, name, compute):
        try:
            self.values[name] = float(compute())
        except wf.MeasureError as error:
            self.errors.append(f"{name}: {error}")

    def need(self, *names):
        missing = [name for name in names if name not in self.values]
        if missing:
            raise wf.MeasureError(f"needs {', '.join(missing)}")
        return [self.values[name] for name in names]


def supply_events(t, supply, name):
    """Loss (falling halfway to its lowest level), start of the return (rising back through 1% of the
    drop) and the time the supply is back at its range minimum, or within 1 mV of its end level where
    that lies lower.

    The return is read so close to the bottom because a sagged VH with IN high drives GATE directly, and
    the drain follows it as soon as VH moves.
    """
    level, lowest = float(supply[0]), float(supply.min())
    drop = level - lowest
    if drop < SMALLEST_DROP * level:
        raise wf.MeasureError(f"{name} drops by {drop:.3f} V only, so it is neither lost nor sagged")
    loss = wf.first_crossing(t, supply, lowest + 0.5 * drop, "fall",
                             what=f"{name} falling halfway to {lowest:.2f} V")
    back = wf.first_crossing(t, supply, lowest + RETURN_SHARE * drop, "rise", after=loss,
                             what=f"{name} rising back through {lowest + RETURN_SHARE * drop:.3f} V")
    ready_level = min(RANGE_MIN[name], float(supply[-1]) - 1e-3)
    ready = wf.first_crossing(t, supply, ready_level, "rise", after=back,
                              what=f"{name} rising through {ready_level:.3f} V")
    return loss, back, ready


def turn_on(t, drain, level, start, stop):
    """The drain's first fall through level in start..stop.

    A drain that is below level at start and at stop without falling through it in between has been on
    throughout, and gives start.
    """
    falls = wf.crossings(t, drain, level, "fall")
    falls = falls[(falls > start) & (falls <= stop)]
    if falls.size:
        return float(falls[0])
    if np.interp(start, t, drain) < level and np.interp(stop, t, drain) < level:
        return float(start)
    raise wf.MeasureError(f"drain not through {level:.2f} V and on by {stop * 1e6:.2f} us")


def relapse(t, drain, level, start, stop):
    """Times the drain rises back through level up to stop, after the turn-on in start..stop.

    A rise counts only once the drain has fallen RELAPSE_MARGIN under the level since the turn-on or the
    last rise that counted, so a slow edge with ripple on it counts once.
    """
    on = turn_on(t, drain, level, start, stop)
    low = level - RELAPSE_MARGIN
    arms = wf.crossings(t, drain, low, "fall")
    rises = wf.crossings(t, drain, level, "rise")
    armed = np.interp(on, t, drain) < low
    if not armed and not np.any((arms > on) & (arms <= stop)):
        raise wf.MeasureError(f"drain not below {low:.2f} V by {stop * 1e6:.2f} us")
    events = sorted([(time, "arm") for time in arms if on < time <= stop]
                    + [(time, "rise") for time in rises if on < time <= stop])
    count = 0
    for _, kind in events:
        if kind == "arm":
            armed = True
        elif armed:
            count += 1
            armed = False
    return count


def settled_after(t, value, low, high, start, what):
    """First time from which value stays within low..high up to the end of the run."""
    try:
        return wf.last_outside(t, value, low, high, start, t[-1])
    except wf.MeasureError as error:
        raise wf.MeasureError(f"{what} at the end of the run") from error


def vh_pin_average(t, vh_pin, phi, drain, start, stop):
    """Worst VH pin current in start..stop, averaged over one ring period. A switch held fully on from VH
    has no ring running, and then the mean over start..stop is taken."""
    try:
        period = wf.mean_period(t, phi, 0.5 * drain, start, stop)
    except wf.MeasureError:
        return abs(float(np.mean(wf.window(t, vh_pin, start, stop))))
    averaged = wf.window(t, wf.moving_average(t, vh_pin, period), start, stop)
    return float(np.max(np.abs(averaged[np.isfinite(averaged)])))


def sequence_figures(waves, lost, sagged=False):
    t = vector(waves, "time")
    vs, vh, vbat = vector(waves, "vs"), vector(waves, "vh"), vector(waves, "vbat")
    drain, fsen = vector(waves, "drain"), vector(waves, "v(xdut.fsen)")
    phi, command = vector(waves, "v(xdut.phi)"), vector(waves, "in")
    vss, pgnd = vector(waves, "i(vvss)"), vector(waves, "i(vpgnd)")
    vs_source, vh_source = vector(waves, "i(vvs)"), vector(waves, "i(vvh)")

    supply = vs if lost == "vs" else vh
    loss, back, ready = supply_events(t, supply, lost)
    in_high = float(command[0]) > 0.5 * float(vs[0])
    on_level = wf.turn_on_level(float(np.interp(loss, t, vbat)))
    # with IN high the driver may keep the switch on from VH, unless VH is gone
    regulated = not in_high or (lost == "vh" and not sagged)
    figures = Figures()

    # The decks run these IN-high cases on a long step limit, which holds only while the ring stands.
    if in_high and (lost == "vs" or sagged):
        cycles = len(wf.crossings(t, phi, 0.5 * drain, "rise"))
        if cycles > RING_CYCLES_STILL:
            figures.errors.append(f"ring_still: the ring ran ({cycles} cycles) in an IN-high run, which "
                                  "its deck simulates on a long step limit")

    def window():
        """From the settle limit after the loss until the return."""
        start = loss + SETTLE_LIMIT
        if back - start < WINDOW_SPAN * (1 - 1e-6):
            raise wf.MeasureError(f"the return {(back - loss) * 1e6:.2f} us after the loss leaves under "
                                  f"{WINDOW_SPAN * 1e6:g} us after the {SETTLE_LIMIT * 1e6:g} us settle limit")
        return start, back

    # switch on after the loss, and held on until the return
    figures.add("t_on_us", lambda: (turn_on(t, drain, on_level, loss, back) - loss) * 1e6)
    figures.add("relapse_count", lambda: relapse(t, drain, on_level, loss, back))
    if lost == "vs":
        def held_from():
            """The drain first below 1.9 V after the loss; the turn-on level lies above it."""
            if np.interp(loss, t, drain) < DRAIN_HIGH:
                return loss
            start = wf.first_crossing(t, drain, DRAIN_HIGH, "fall", after=loss,
                                      what=f"drain falling through {DRAIN_HIGH} V")
            if start > back:
                raise wf.MeasureError("drain not below 1.9 V before VS returns")
            return start

        figures.add("vd_peak_v", lambda: wf.window(t, drain, held_from(), back).max())
    if regulated:
        figures.add("t_settle_us", lambda: (wf.last_outside(t, drain, DRAIN_LOW, DRAIN_HIGH, loss, back)
                                            - loss) * 1e6)

    # window before the return
    figures.add("vd_min_v", lambda: wf.window(t, drain, *window()).min())
    figures.add("vd_max_v", lambda: wf.window(t, drain, *window()).max())
    figures.add("ripple_mv", lambda: np.ptp(wf.window(t, drain, *window())) * 1e3)
    if lost == "vs" or sagged:
        figures.add("i_vh_ua", lambda: vh_pin_average(t, -vh_source, phi, drain, *window()) * 1e6)

    # return: the switch follows IN and FSEN is low
    if in_high:
        follow = (-np.inf, DRAIN_ON_MAX, f"drain above {DRAIN_ON_MAX} V with IN high")
    else:
        level = DRAIN_OFF_SHARE * float(vbat[-1])
        follow = (level, np.inf, f"drain below {level:.2f} V with IN low")
    fsen_level = FSEN_LOW_SHARE * float(vbat[-1])
    figures.add("t_drain_follow_us", lambda: max(0.0, settled_after(t, drain, *follow[:2], back, follow[2])
                                                 - ready) * 1e6)
    figures.add("t_fsen_low_us", lambda: max(0.0, settled_after(t, fsen, -np.inf, fsen_level, back,
                                                                f"FSEN above {fsen_level:.2f} V")
                                             - ready) * 1e6)
    figures.add("t_follow_us", lambda: max(figures.need("t_drain_follow_us", "t_fsen_low_us")))

    # static current once back; with IN high the switch channel carries the load, so it is left out
    end = (t[-1] - STATIC_SPAN, t[-1])
    if in_high:
        static = vss - vs_source - vh_source
    else:
        static = vss + pgnd
    figures.add("i_static_na", lambda: np.mean(wf.window(t, static, *end)) * 1e9)
    return figures


def slow_figures(waves, in_high):
    t, vs, vbat, drain = (vector(waves, name) for name in ("time", "vs", "vbat", "drain"))
    loss = wf.first_crossing(t, vs, SLOW_LOSS_LEVEL, "fall", what=f"VS falling through {SLOW_LOSS_LEVEL} V")
    on_level = wf.turn_on_level(float(np.interp(loss, t, vbat)))
    start, end = float(t[0]), float(t[-1])
    figures = Figures()

    if in_high:
        figures.add("t_high_us", lambda: wf.time_above(t, drain, DRAIN_HIGH) * 1e6)
    else:
        def on_time():
            # a switch already on when VS passes 0.4 V has no delay left to count
            if np.interp(loss, t, drain) < on_level:
                return 0.0
            return (wf.first_crossing(t, drain, on_level, "fall", after=loss,
                                      what=f"drain falling through {on_level:.2f} V") - loss) * 1e6

        figures.add("t_on_us", on_time)
        figures.add("vs_at_on_v", lambda: np.interp(turn_on(t, drain, on_level, start, end), t, vs))
    figures.add("relapse_count", lambda: relapse(t, drain, on_level, start, end))

    figures.add("vd_min_v", lambda: wf.window(t, drain, end - SETTLED_SPAN, end).min())
    figures.add("vd_max_v", lambda: wf.window(t, drain, end - SETTLED_SPAN, end).max())
    return figures


def figures_of(bench, waves):
    if bench == "vs_loss":
        return sequence_figures(waves, "vs")
    if bench == "vh_loss":
        return sequence_figures(waves, "vh")
    if bench == "vh_sag":
        return sequence_figures(waves, "vh", sagged=True)
    if bench == "slow_loss":
        return slow_figures(waves, in_high=False)
    if bench == "slow_loss_high":
        return slow_figures(waves, in_high=True)
    raise wf.MeasureError(f"no bench {bench}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["vs_loss", "vh_loss", "vh_sag", "slow_loss", "slow_loss_high"])
    parser.add_argument("path", nargs="?", help="wrdata file (default: sequence.txt in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    path = args.path or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "sequence.txt")
    try:
        figures = figures_of(args.bench, wf.read_wrdata(path))
    except wf.MeasureError as error:
        print(f"sequence_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.values.items():
        print(f"{name} = {value:.6g}")
    for error in figures.errors:
        print(f"sequence_post: {error}", file=sys.stderr)
    return 1 if figures.errors else 0


if __name__ == "__main__":
    sys.exit(main())
