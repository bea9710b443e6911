import numpy as np
import pytest

import sequence_post as sp
import waveforms as wf

STEP = 2e-9
LOSS_START, RETURN_START, STOP = 5e-6, 50.5e-6, 66.5e-6
LOSS = LOSS_START + 0.5e-6
SAG = 1.65


def ramp_supply(time, level, low=0.0, back=RETURN_START):
    """Supply falling to low in 1 us from 5 us and back in 1 us from back."""
    falling = np.clip((LOSS_START + 1e-6 - time) / 1e-6, 0, 1)
    rising = np.clip((time - back) / 1e-6, 0, 1)
    return low + (level - low) * np.where(time < back, falling, rising)


def ring(time, level):
    return (np.sin(2 * np.pi * 2e6 * time) > 0) * level


def vs_loss_waves(in_high, t_on=12e-6, drain_follow=2e-6, fsen_low=1e-6, vh_current=(0.2e-6, 0.5e-6),
                  back=RETURN_START):
    time = np.arange(0, back + 16e-6, STEP)
    vs = ramp_supply(time, 1.2, back=back)
    ready = back + 0.9e-6
    regulated = (time > LOSS + t_on) & (time < ready + drain_follow)
    if in_high:
        drain = np.full_like(time, 0.3)
        phi = 0 * time
        fsen = 0 * time
    else:
        drain = np.where(regulated, 1.6 + 0.02 * np.sin(2 * np.pi * 2e6 * time), 3.3)
        drain[(time > 20e-6) & (time < 20.1e-6) & regulated] = 1.75
        # undershoot below the window, so that settling ends later than the turn-on
        drain[(time > 24e-6) & (time < 26e-6) & regulated] = 1.2
        phi = np.where(regulated, ring(time, drain), 0)
        fsen = np.where((time > LOSS + 3e-6) & (time < ready + fsen_low), drain, 0)
    # the ring's switching spikes through the VH source only while the ring runs
    spikes = 0.0 if in_high else 5e-6 * np.sin(2 * np.pi * 2e6 * time)
    vh_pin = np.where(time < 48e-6, vh_current[0], vh_current[1]) + spikes
    vh_pin[time > back + 1e-6] = 1.5e-9
    return {"time": time, "v(vs)": vs, "v(vh)": np.full_like(time, 3.3), "v(vbat)": np.full_like(time, 3.3),
            "v(drain)": drain, "v(xdut.gate)": 0 * time, "v(in)": vs * in_high, "v(xdut.fsen)": fsen,
            "v(xdut.phi)": phi, "v(xdut.vcp)": 0 * time,
            "i(vvss)": np.full_like(time, 1e-9), "i(vpgnd)": np.full_like(time, 30e-3 if in_high else 4e-9),
            "i(vvs)": np.full_like(time, -0.5e-9), "i(vvh)": -vh_pin}


def test_turn_on_level_is_midway_to_the_window_top():
    assert wf.turn_on_level(3.3) == pytest.approx(2.6)
    assert wf.turn_on_level(3.0) == pytest.approx(2.45)


def test_vs_loss_in_low_known_answer():
    figures = sp.figures_of("vs_loss", vs_loss_waves(in_high=False))
    assert figures.errors == []
    result = figures.values
    assert result["t_on_us"] == pytest.approx(12.0, abs=0.01)
    assert result["t_settle_us"] == pytest.approx(20.5, abs=0.01)
    assert result["relapse_count"] == 0
    assert result["vd_peak_v"] == pytest.approx(1.75, abs=1e-6)
    # window from 45.5 us, 40 us after VS falls through 50%, to 50.51 us, VS rising back through 1%
    assert result["vd_min_v"] == pytest.approx(1.58, abs=1e-4)
    assert result["vd_max_v"] == pytest.approx(1.62, abs=1e-4)
    assert result["ripple_mv"] == pytest.approx(40, abs=0.1)
    assert result["i_vh_ua"] == pytest.approx(0.5, rel=0.01)
    assert result["t_drain_follow_us"] == pytest.approx(2.0, abs=0.01)
    assert result["t_fsen_low_us"] == pytest.approx(1.0, abs=0.01)
    assert result["t_follow_us"] == pytest.approx(2.0, abs=0.01)
    # IN low: VSS and PGND returns
    assert result["i_static_na"] == pytest.approx(5.0, rel=1e-6)


def test_window_starts_at_the_settle_limit():
    waves = vs_loss_waves(in_high=False)
    time, drain = waves["time"], waves["v(drain)"]
    # a settling tail that ends just before 45.5 us stays out of the window, one just after is read
    drain[(time > 45.3e-6) & (time < 45.4e-6)] = 1.45
    assert sp.figures_of("vs_loss", waves).values["vd_min_v"] == pytest.approx(1.58, abs=1e-4)
    drain[(time > 45.6e-6) & (time < 45.7e-6)] = 1.45
    assert sp.figures_of("vs_loss", waves).values["vd_min_v"] == pytest.approx(1.45)


def test_return_too_early_for_the_window_fails():
    figures = sp.figures_of("vs_loss", vs_loss_waves(in_high=False, back=50e-6))
    for name in ("vd_min_v", "vd_max_v", "ripple_mv", "i_vh_ua"):
        assert any(error.startswith(f"{name}: the return") for error in figures.errors)
    assert figures.values["t_on_us"] == pytest.approx(12.0, abs=0.01)


@pytest.mark.parametrize("bump", [0.0, 2.1])
def test_vs_loss_peak_counts_from_the_drain_below_the_window_top(bump):
    waves = vs_loss_waves(in_high=False)
    time, drain = waves["time"], waves["v(drain)"]
    # a 4 us fall through the turn-on level and 1.9 V, then a bump back over 1.9 V when asked
    falling = (time > 17.5e-6) & (time < 21.5e-6)
    drain[falling] = 3.3 - (3.3 - 1.6) * (time[falling] - 17.5e-6) / 4e-6
    drain[(time > 17.5e-6) & (time < 17.6e-6)] = 3.3
    if bump:
        drain[(time > 30e-6) & (time < 30.1e-6)] = bump
    figures = sp.figures_of("vs_loss", waves)
    assert figures.errors == []
    assert figures.values["vd_peak_v"] == pytest.approx(bump or 1.9, abs=2e-3)
    # a slow fall through the turn-on level is no relapse
    assert figures.values["relapse_count"] == 0


@pytest.mark.parametrize("rises", [1, 2])
def test_relapse_counts_each_rise_back(rises):
    waves = vs_loss_waves(in_high=False)
    time, drain = waves["time"], waves["v(drain)"]
    for start in (30e-6, 36e-6)[:rises]:
        drain[(time > start) & (time < start + 1e-6)] = 3.0
    figures = sp.figures_of("vs_loss", waves)
    assert figures.values["relapse_count"] == rises
    # a rise that stays under the turn-on level is none
    waves = vs_loss_waves(in_high=False)
    waves["v(drain)"][(time > 30e-6) & (time < 31e-6)] = 2.5
    assert sp.figures_of("vs_loss", waves).values["relapse_count"] == 0


def test_ripple_on_the_falling_edge_is_no_relapse():
    waves = vs_loss_waves(in_high=False)
    time, drain = waves["time"], waves["v(drain)"]
    falling = (time > 17.5e-6) & (time < 21.5e-6)
    drain[falling] = 3.3 - (3.3 - 1.6) * (time[falling] - 17.5e-6) / 4e-6
    # a 40 ns ripple crest 10 mV over 2.6 V just after the fall passes it
    crossing = 17.5e-6 + 4e-6 * 0.7 / 1.7
    drain[(time > crossing + 20e-9) & (time < crossing + 60e-9)] = 2.61
    assert wf.crossings(time[time < 30e-6], drain[time < 30e-6], 2.6, "rise").size == 1
    assert sp.figures_of("vs_loss", waves).values["relapse_count"] == 0
    # the same drain going back over the level after falling 0.2 V under it counts, and so does a
    # second time, but a crest on the way down from the first does not
    drain[(time > 19.5e-6) & (time < 20e-6)] = 2.7
    assert sp.figures_of("vs_loss", waves).values["relapse_count"] == 1
    drain[(time >= 20e-6) & (time < 20.04e-6)] = 2.58
    drain[(time >= 20.04e-6) & (time < 20.08e-6)] = 2.61
    assert sp.figures_of("vs_loss", waves).values["relapse_count"] == 1
    drain[(time > 20.6e-6) & (time < 20.8e-6)] = 2.7
    assert sp.figures_of("vs_loss", waves).values["relapse_count"] == 2


def test_drain_that_hovers_at_the_turn_on_level_fails():
    waves = vs_loss_waves(in_high=False, t_on=55e-6)
    time = waves["time"]
    waves["v(drain)"][(time > 20e-6) & (time < RETURN_START + 2e-6)] = 2.55
    figures = sp.figures_of("vs_loss", waves)
    assert figures.values["t_on_us"] == pytest.approx(14.5, abs=0.01)
    assert any(error.startswith("relapse_count: drain not below 2.50 V") for error in figures.errors)


def test_relapse_that_lasts_until_the_return_counts():
    waves = vs_loss_waves(in_high=False)
    time = waves["time"]
    waves["v(drain)"][(time > 48e-6) & (time < RETURN_START + 3e-6)] = 3.3
    figures = sp.figures_of("vs_loss", waves)
    assert figures.values["relapse_count"] == 1
    assert figures.values["t_on_us"] == pytest.approx(12.0, abs=0.01)


def test_relapse_counts_from_the_first_turn_on():
    # the drain falls to 2.22 V, climbs back to VBAT and only then regulates
    waves = vs_loss_waves(in_high=False, t_on=18e-6)
    time, drain = waves["time"], waves["v(drain)"]
    first = (time > 17.5e-6) & (time < 19e-6)
    drain[first] = 2.22
    figures = sp.figures_of("vs_loss", waves)
    assert figures.values["t_on_us"] == pytest.approx(12.0, abs=0.01)
    assert figures.values["relapse_count"] == 1


def test_vs_loss_in_high_fully_on():
    figures = sp.figures_of("vs_loss", vs_loss_waves(in_high=True))
    assert figures.errors == []
    result = figures.values
    assert result["t_on_us"] == 0
    assert result["relapse_count"] == 0
    assert "t_settle_us" not in result
    assert result["vd_min_v"] == result["vd_max_v"] == pytest.approx(0.3)
    # no ring, so the mean over the window, 45.5 us to 50.51 us
    assert result["i_vh_ua"] == pytest.approx((2.5 * 0.2 + 2.51 * 0.5) / 5.01, abs=1e-4)
    assert result["t_follow_us"] == 0
    # IN high: the switch channel's 30 mA in PGND is left out
    assert result["i_static_na"] == pytest.approx(3.0, rel=1e-6)


def test_switch_let_go_with_in_high_fails():
    waves = vs_loss_waves(in_high=True)
    time = waves["time"]
    waves["v(drain)"][(time > 30e-6) & (time < RETURN_START + 3e-6)] = 3.3
    figures = sp.figures_of("vs_loss", waves)
    assert any(error.startswith("t_on_us: drain not through 2.60 V") for error in figures.errors)
    assert any(error.startswith("relapse_count") for error in figures.errors)


@pytest.mark.parametrize("currents", [(0.2e-6, 0.5e-6), (0.5e-6, 0.2e-6), (-0.5e-6, -0.2e-6)])
def test_vh_current_worst_in_either_order(currents):
    result = sp.figures_of("vs_loss", vs_loss_waves(in_high=False, vh_current=currents)).values
    assert result["i_vh_ua"] == pytest.approx(0.5, rel=0.01)


@pytest.mark.parametrize("drain_follow,fsen_low", [(2e-6, 4e-6), (4e-6, 2e-6)])
def test_follow_takes_the_later_of_drain_and_fsen(drain_follow, fsen_low):
    waves = vs_loss_waves(in_high=False, drain_follow=drain_follow, fsen_low=fsen_low)
    result = sp.figures_of("vs_loss", waves).values
    assert result["t_follow_us"] == pytest.approx(4.0, abs=0.01)


def test_vs_loss_never_on_fails_and_keeps_the_rest():
    figures = sp.figures_of("vs_loss", vs_loss_waves(in_high=False, t_on=55e-6))
    for name in ("t_on_us", "relapse_count", "vd_peak_v", "t_settle_us"):
        assert any(error.startswith(name) for error in figures.errors)
    assert figures.values["vd_min_v"] == pytest.approx(3.3)


def test_vs_loss_unsettled_drain_fails():
    waves = vs_loss_waves(in_high=False)
    time = waves["time"]
    waves["v(drain)"][(time > 49e-6) & (time < RETURN_START + 0.5e-6)] = 1.25
    figures = sp.figures_of("vs_loss", waves)
    assert any(error.startswith("t_settle_us") for error in figures.errors)


def test_drain_that_never_follows_fails():
    figures = sp.figures_of("vs_loss", vs_loss_waves(in_high=False, drain_follow=30e-6))
    assert any(error.startswith("t_follow_us") for error in figures.errors)


def vh_loss_waves(settle=15e-6, dip_first=True, handover=3.3):
    time = np.arange(0, STOP, STEP)
    vh = ramp_supply(time, 3.3)
    ready = RETURN_START + 1e-6 * 3.0 / 3.3
    regulated = (time > LOSS + settle) & (time < ready + 3e-6)
    drain = np.where(time < LOSS + 1e-6, 0.3, np.where(regulated, 1.6, handover))
    drain[time >= ready + 3e-6] = 0.3
    # undershoot below the window 2 us after the turn-on
    drain[(time > LOSS + settle + 1e-6) & (time < LOSS + settle + 2e-6)] = 1.2
    dip, bump = (46.5e-6, 49e-6) if dip_first else (49e-6, 46.5e-6)
    drain[(time > dip) & (time < dip + 0.1e-6)] = 1.45
    drain[(time > bump) & (time < bump + 0.1e-6)] = 1.75
    fsen = np.where((time > LOSS + 4e-6) & (time < ready + 0.5e-6), drain, 0)
    return {"time": time, "v(vs)": np.full_like(time, 1.2), "v(vh)": vh, "v(vbat)": np.full_like(time, 3.3),
            "v(drain)": drain, "v(in)": np.full_like(time, 1.2), "v(xdut.fsen)": fsen,
            "v(xdut.phi)": ring(time, drain), "i(vvss)": np.full_like(time, 1e-9),
            "i(vpgnd)": np.full_like(time, 30e-3), "i(vvs)": np.full_like(time, -0.5e-9),
            "i(vvh)": np.full_like(time, -1.5e-9)}


@pytest.mark.parametrize("dip_first", [True, False])
def test_vh_loss_known_answer(dip_first):
    figures = sp.figures_of("vh_loss", vh_loss_waves(dip_first=dip_first))
    assert figures.errors == []
    result = figures.values
    # the drain rises with the handover and falls back through the turn-on level 15 us after the loss
    assert result["t_on_us"] == pytest.approx(15.0, abs=0.01)
    assert result["relapse_count"] == 0
    assert result["t_settle_us"] == pytest.approx(17.0, abs=0.01)
    assert result["vd_min_v"] == pytest.approx(1.45)
    assert result["vd_max_v"] == pytest.approx(1.75)
    assert result["ripple_mv"] == pytest.approx(300, abs=0.1)
    assert result["t_drain_follow_us"] == pytest.approx(3.0, abs=0.01)
    assert result["t_fsen_low_us"] == pytest.approx(0.5, abs=0.01)
    assert result["t_follow_us"] == pytest.approx(3.0, abs=0.01)
    # IN high: the VSS return and the VS and VH pins
    assert result["i_static_na"] == pytest.approx(3.0, rel=1e-6)
    assert "i_vh_ua" not in result and "vd_peak_v" not in result


def test_vh_loss_handover_under_the_turn_on_level_is_on_throughout():
    result = sp.figures_of("vh_loss", vh_loss_waves(handover=2.4)).values
    assert result["t_on_us"] == 0
    assert result["relapse_count"] == 0


def test_vh_loss_unsettled_drain_fails():
    figures = sp.figures_of("vh_loss", vh_loss_waves(settle=55e-6))
    assert [error for error in figures.errors if error.startswith("t_settle_us")]


def vh_sag_waves(in_high, turn_on=20e-6, late=(1.7, 1.8), vh_current=(0.3e-6, 0.6e-6), vh_low=SAG):
    time = np.arange(0, STOP, STEP)
    vh = ramp_supply(time, 3.3, low=vh_low)
    ready = RETURN_START + 1e-6 * (3.0 - vh_low) / (3.3 - vh_low)
    on = (time > LOSS + turn_on) & (time < ready + 1e-6)
    if in_high:
        # held on from the low VH, the drain following GATE = VH from 0.3 V to 1 V and back, with two
        # late bumps
        drain = 1.0 - 0.7 * (vh - vh_low) / (3.3 - vh_low)
        drain[(time > 47e-6) & (time < 47.1e-6)] = late[0]
        drain[(time > 49e-6) & (time < 49.1e-6)] = late[1]
        phi = 0 * time
    else:
        drain = np.where(on, 1.6 + 0.03 * np.sin(2 * np.pi * 2e6 * time), 3.3)
        drain[(time > LOSS + turn_on + 2e-6) & (time < LOSS + turn_on + 4e-6) & on] = 1.25
        phi = np.where(on, ring(time, drain), 0)
    fsen = np.where(on & ~np.full_like(time, in_high, dtype=bool), drain, 0)
    vh_pin = np.where(time < 48e-6, vh_current[0], vh_current[1])
    return {"time": time, "v(vs)": np.full_like(time, 1.2), "v(vh)": vh, "v(vbat)": np.full_like(time, 3.3),
            "v(drain)": drain, "v(in)": np.full_like(time, 1.2 * in_high), "v(xdut.fsen)": fsen,
            "v(xdut.phi)": phi, "i(vvss)": np.full_like(time, 1e-9),
            "i(vpgnd)": np.full_like(time, 30e-3 if in_high else 4e-9), "i(vvs)": np.full_like(time, -0.5e-9),
            "i(vvh)": -vh_pin}


def test_sag_events_are_halfway_down_and_one_percent_back():
    time = np.arange(0, STOP, STEP)
    loss, back, ready = sp.supply_events(time, ramp_supply(time, 3.3, low=SAG), "vh")
    assert loss == pytest.approx(5.5e-6, abs=1e-9)
    assert back == pytest.approx(50.51e-6, abs=1e-9)
    assert ready == pytest.approx(RETURN_START + 1e-6 * 1.35 / 1.65, abs=1e-9)
    # a full loss gives the 50% and 1% points
    loss, back, _ = sp.supply_events(time, ramp_supply(time, 1.2), "vs")
    assert (loss, back) == (pytest.approx(5.5e-6, abs=1e-9), pytest.approx(50.51e-6, abs=1e-9))


def test_supply_that_hardly_drops_fails():
    with pytest.raises(wf.MeasureError, match="neither lost nor sagged"):
        sp.figures_of("vh_sag", vh_sag_waves(in_high=False, vh_low=3.0))


def test_vh_sag_in_low_known_answer():
    figures = sp.figures_of("vh_sag", vh_sag_waves(in_high=False))
    assert figures.errors == []
    result = figures.values
    assert result["t_on_us"] == pytest.approx(20.0, abs=0.01)
    assert result["t_settle_us"] == pytest.approx(24.0, abs=0.01)
    assert result["relapse_count"] == 0
    assert result["vd_min_v"] == pytest.approx(1.57, abs=1e-4)
    assert result["vd_max_v"] == pytest.approx(1.63, abs=1e-4)
    assert result["ripple_mv"] == pytest.approx(60, abs=0.1)
    assert result["i_vh_ua"] == pytest.approx(0.6, rel=1e-3)
    assert result["t_drain_follow_us"] == pytest.approx(1.0, abs=0.01)
    assert "vd_peak_v" not in result


@pytest.mark.parametrize("late", [(1.7, 2.2), (2.2, 1.7)])
def test_vh_sag_in_high_late_drain_worst_in_either_order(late):
    figures = sp.figures_of("vh_sag", vh_sag_waves(in_high=True, late=late))
    assert figures.errors == []
    result = figures.values
    assert result["vd_max_v"] == pytest.approx(2.2)
    # the window ends as VH starts back, before the drain has moved by more than 1% of its 0.7 V
    assert result["vd_min_v"] == pytest.approx(0.993, abs=1e-3)
    assert result["t_on_us"] == 0
    assert result["relapse_count"] == 0
    assert "t_settle_us" not in result
    # no ring: the mean over 45.5 us to 50.51 us
    assert result["i_vh_ua"] == pytest.approx((2.5 * 0.3 + 2.51 * 0.6) / 5.01, abs=1e-4)
    # drain below 0.4 V once VH passes 1.65 + 1.65 * 6 / 7 V, 0.064 V over 3.0 V
    assert result["t_drain_follow_us"] == pytest.approx(0.0643 / 1.65, abs=2e-3)


def test_vh_sag_in_low_never_on_fails():
    figures = sp.figures_of("vh_sag", vh_sag_waves(in_high=False, turn_on=55e-6))
    for name in ("t_on_us", "t_settle_us", "relapse_count"):
        assert any(error.startswith(name) for error in figures.errors)


def slow_waves(in_high, turn_on=130e-6, pulses=()):
    """VS and VH decaying with 100 us from 5 us, VS through 0.4 V at 114.86 us."""
    time = np.arange(0, 250e-6, 5e-9)
    vs = np.where(time < 5e-6, 1.2, 1.2 * np.exp(-(time - 5e-6) / 100e-6))
    if in_high:
        # handover: up to 3.0 V from 100 us to 110 us, down to 1.6 V by 120 us
        drain = np.interp(time, [0, 95e-6, 100e-6, 110e-6, 120e-6, 250e-6], [0.3, 0.3, 3.0, 3.0, 1.6, 1.6])
    else:
        drain = np.interp(time, [0, turn_on, turn_on + 2e-6, 250e-6], [3.3, 3.3, 1.6, 1.6])
    for start, level in pulses:
        drain[(time > start) & (time < start + 1e-6)] = level
    drain[time > 240e-6] += np.where(time[time > 240e-6] < 242e-6, -0.2, 0.1)
    return {"time": time, "v(vs)": vs, "v(vh)": 2.75 * vs, "v(vbat)": np.full_like(time, 3.3), "v(drain)": drain}


def test_slow_loss_known_answer():
    figures = sp.figures_of("slow_loss", slow_waves(in_high=False))
    assert figures.errors == []
    result = figures.values
    t_loss = 5e-6 + 100e-6 * np.log(3)
    crossing = 130e-6 + 2e-6 * 0.7 / 1.7
    assert result["t_on_us"] == pytest.approx((crossing - t_loss) * 1e6, abs=0.01)
    assert result["vs_at_on_v"] == pytest.approx(1.2 * np.exp(-(crossing - 5e-6) / 100e-6), abs=1e-4)
    assert result["relapse_count"] == 0
    assert result["vd_min_v"] == pytest.approx(1.4)
    assert result["vd_max_v"] == pytest.approx(1.7)


def test_slow_loss_on_before_vs_passes_its_level():
    result = sp.figures_of("slow_loss", slow_waves(in_high=False, turn_on=100e-6)).values
    assert result["t_on_us"] == 0
    assert result["vs_at_on_v"] == pytest.approx(1.2 * np.exp(-(100.82e-6 - 5e-6) / 100e-6), abs=1e-3)


@pytest.mark.parametrize("pulses,count", [([(200e-6, 3.0)], 1), ([(200e-6, 2.5)], 0),
                                          ([(160e-6, 3.0), (200e-6, 3.0)], 2)])
def test_slow_loss_relapse(pulses, count):
    assert sp.figures_of("slow_loss", slow_waves(in_high=False, pulses=pulses)).values["relapse_count"] == count


def test_slow_loss_never_on_fails():
    figures = sp.figures_of("slow_loss", slow_waves(in_high=False, turn_on=300e-6))
    for name in ("t_on_us", "vs_at_on_v", "relapse_count"):
        assert any(error.startswith(name) for error in figures.errors)


def test_slow_loss_high_known_answer():
    figures = sp.figures_of("slow_loss_high", slow_waves(in_high=True))
    assert figures.errors == []
    result = figures.values
    # above 1.9 V from 1.6/2.7 of the 5 us rise to 3/14 into the 10 us fall
    assert result["t_high_us"] == pytest.approx(5 * 1.1 / 2.7 + 10 + 10 * 1.1 / 1.4, abs=0.01)
    assert result["relapse_count"] == 0
    assert result["vd_min_v"] == pytest.approx(1.4)
    assert result["vd_max_v"] == pytest.approx(1.7)
    assert "t_on_us" not in result


@pytest.mark.parametrize("pulses,count,extra", [([(200e-6, 2.8)], 1, 1.0), ([(200e-6, 2.2)], 0, 1.0)])
def test_slow_loss_high_relapse_and_time_above(pulses, count, extra):
    result = sp.figures_of("slow_loss_high", slow_waves(in_high=True, pulses=pulses)).values
    assert result["relapse_count"] == count
    assert result["t_high_us"] == pytest.approx(5 * 1.1 / 2.7 + 10 + 10 * 1.1 / 1.4 + extra, abs=0.01)


def test_time_above_known_answer():
    time = np.linspace(0, 10e-6, 100001)
    value = np.sin(2 * np.pi * 1e6 * time)
    assert wf.time_above(time, value, 0.5) == pytest.approx(10e-6 / 3, rel=1e-4)
    assert wf.time_above(time, -value, 0.5) == pytest.approx(10e-6 / 3, rel=1e-4)
    assert wf.time_above(time, value, 2.0) == 0


@pytest.mark.parametrize("bench,waves,name", [("vs_loss", vs_loss_waves(False), "i(vvh)"),
                                              ("vh_sag", vh_sag_waves(False), "v(vh)"),
                                              ("slow_loss", slow_waves(False), "v(vbat)"),
                                              ("slow_loss_high", slow_waves(True), "v(drain)")])
def test_missing_vector_fails(bench, waves, name):
    del waves[name]
    with pytest.raises(wf.MeasureError):
        sp.figures_of(bench, waves)


@pytest.mark.parametrize("bench", ["vs_loss", "vh_loss", "vh_sag", "slow_loss", "slow_loss_high"])
def test_missing_and_garbled_files_fail(bench, tmp_path, capsys):
    assert sp.main([bench, str(tmp_path / "absent.txt")]) == 1
    assert sp.main([bench, "tests/cases/garbled_failsafe.txt"]) == 1
    assert "sequence_post" in capsys.readouterr().err


def test_failed_figure_prints_the_rest_and_exits_nonzero(tmp_path, capsys):
    waves = vs_loss_waves(in_high=False, t_on=55e-6)
    names = list(waves)
    path = tmp_path / "sequence.txt"
    data = np.column_stack([waves[name] for name in names])
    np.savetxt(path, data[::10], header=" ".join(names), comments="")
    assert sp.main(["vs_loss", str(path)]) == 1
    captured = capsys.readouterr()
    assert "vd_min_v = 3.3" in captured.out
    assert "t_on_us: drain not through 2.60 V" in captured.err


@pytest.mark.parametrize("bench,make", [("vs_loss", lambda: vs_loss_waves(in_high=True)),
                                        ("vh_sag", lambda: vh_sag_waves(in_high=True))])
def test_ring_running_in_a_long_step_run_fails(bench, make):
    waves = make()
    assert sp.figures_of(bench, waves).errors == []
    time = waves["time"]
    waves["v(xdut.phi)"] = np.where((time > 20e-6) & (time < 22e-6), ring(time, 1.6), 0)
    errors = sp.figures_of(bench, waves).errors
    assert any(error.startswith("ring_still: the ring ran (4 cycles)") for error in errors)


def test_ring_running_with_in_low_is_no_error():
    assert not any(error.startswith("ring_still") for error in sp.figures_of("vs_loss", vs_loss_waves(False)).errors)
