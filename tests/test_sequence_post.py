import numpy as np
import pytest

import sequence_post as sp
import waveforms as wf

STEP = 2e-9
LOSS_START, RETURN_START, STOP = 5e-6, 44e-6, 60e-6


def ramp_supply(time, level):
    """Supply lost in 1 us from 5 us and back in 1 us from 44 us."""
    falling = np.clip((LOSS_START + 1e-6 - time) / 1e-6, 0, 1)
    rising = np.clip((time - RETURN_START) / 1e-6, 0, 1)
    return level * np.where(time < RETURN_START, falling, rising)


def ring(time, level):
    return (np.sin(2 * np.pi * 2e6 * time) > 0) * level


def vs_loss_waves(in_high, t_on=12e-6, drain_follow=2e-6, fsen_low=1e-6, vh_current=(0.2e-6, 0.5e-6)):
    time = np.arange(0, STOP, STEP)
    vs = ramp_supply(time, 1.2)
    ready = RETURN_START + 0.9e-6
    loss = LOSS_START + 0.5e-6
    regulated = (time > loss + t_on) & (time < ready + drain_follow)
    if in_high:
        drain = np.full_like(time, 0.3)
        phi = 0 * time
        fsen = 0 * time
    else:
        drain = np.where(regulated, 1.6 + 0.02 * np.sin(2 * np.pi * 2e6 * time), 3.3)
        drain[(time > 20e-6) & (time < 20.1e-6) & regulated] = 1.75
        phi = np.where(regulated, ring(time, drain), 0)
        fsen = np.where((time > loss + 3e-6) & (time < ready + fsen_low), drain, 0)
    vh_pin = np.where(time < 39e-6, vh_current[0], vh_current[1]) + 5e-6 * np.sin(2 * np.pi * 2e6 * time)
    vh_pin[time > RETURN_START + 1e-6] = 1.5e-9
    return {"time": time, "v(vs)": vs, "v(vh)": np.full_like(time, 3.3), "v(vbat)": np.full_like(time, 3.3),
            "v(drain)": drain, "v(xdut.gate)": 0 * time, "v(in)": vs * in_high, "v(xdut.fsen)": fsen,
            "v(xdut.phi)": phi, "v(xdut.vcp)": 0 * time,
            "i(vvss)": np.full_like(time, 1e-9), "i(vpgnd)": np.full_like(time, 30e-3 if in_high else 4e-9),
            "i(vvs)": np.full_like(time, -0.5e-9), "i(vvh)": -vh_pin}


def test_vs_loss_in_low_known_answer():
    figures = sp.figures_of("vs_loss", vs_loss_waves(in_high=False))
    assert figures.errors == []
    result = figures.values
    assert result["t_on_us"] == pytest.approx(12.0, abs=0.01)
    assert result["vd_peak_v"] == pytest.approx(1.75, abs=1e-6)
    assert result["vd_min_v"] == pytest.approx(1.58, abs=1e-4)
    assert result["vd_max_v"] == pytest.approx(1.62, abs=1e-4)
    assert result["ripple_mv"] == pytest.approx(40, abs=0.1)
    assert result["i_vh_ua"] == pytest.approx(0.5, rel=0.01)
    assert result["t_drain_follow_us"] == pytest.approx(2.0, abs=0.01)
    assert result["t_fsen_low_us"] == pytest.approx(1.0, abs=0.01)
    assert result["t_follow_us"] == pytest.approx(2.0, abs=0.01)
    # IN low: VSS and PGND returns
    assert result["i_static_na"] == pytest.approx(5.0, rel=1e-6)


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


def test_vs_loss_in_high_fully_on():
    result = sp.figures_of("vs_loss", vs_loss_waves(in_high=True)).values
    assert result["t_on_us"] == 0
    assert result["vd_min_v"] == result["vd_max_v"] == pytest.approx(0.3)
    # no ring, so the mean over the window, 34.1 us to 44.1 us as VS passes 10% on its way back
    assert result["i_vh_ua"] == pytest.approx((4.9 * 0.2 + 5.1 * 0.5) / 10, abs=1e-3)
    assert result["t_follow_us"] == 0
    # IN high: the switch channel's 30 mA in PGND is left out
    assert result["i_static_na"] == pytest.approx(3.0, rel=1e-6)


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
    figures = sp.figures_of("vs_loss", vs_loss_waves(in_high=False, t_on=45e-6))
    assert any(error.startswith("t_on_us") for error in figures.errors)
    assert any(error.startswith("vd_peak_v") for error in figures.errors)
    assert figures.values["vd_min_v"] == pytest.approx(3.3)


def test_drain_that_never_follows_fails():
    figures = sp.figures_of("vs_loss", vs_loss_waves(in_high=False, drain_follow=30e-6))
    assert any(error.startswith("t_follow_us") for error in figures.errors)


def vh_loss_waves(settle=15e-6, dip_first=True):
    time = np.arange(0, STOP, STEP)
    vh = ramp_supply(time, 3.3)
    loss = LOSS_START + 0.5e-6
    ready = RETURN_START + 1e-6 * 3.0 / 3.3
    regulated = (time > loss + settle) & (time < ready + 3e-6)
    drain = np.where(time < loss + 1e-6, 0.3, np.where(regulated, 1.6, 3.3))
    drain[time >= ready + 3e-6] = 0.3
    dip, bump = (36e-6, 40e-6) if dip_first else (40e-6, 36e-6)
    drain[(time > dip) & (time < dip + 0.1e-6)] = 1.45
    drain[(time > bump) & (time < bump + 0.1e-6)] = 1.75
    fsen = np.where((time > loss + 4e-6) & (time < ready + 0.5e-6), drain, 0)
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
    assert result["t_settle_us"] == pytest.approx(15.0, abs=0.01)
    assert result["vd_min_v"] == pytest.approx(1.45)
    assert result["vd_max_v"] == pytest.approx(1.75)
    assert result["ripple_mv"] == pytest.approx(300, abs=0.1)
    assert result["t_drain_follow_us"] == pytest.approx(3.0, abs=0.01)
    assert result["t_fsen_low_us"] == pytest.approx(0.5, abs=0.01)
    assert result["t_follow_us"] == pytest.approx(3.0, abs=0.01)
    # IN high: the VSS return and the VS and VH pins
    assert result["i_static_na"] == pytest.approx(3.0, rel=1e-6)
    assert "i_vh_ua" not in result and "t_on_us" not in result


def test_vh_loss_unsettled_drain_fails():
    figures = sp.figures_of("vh_loss", vh_loss_waves(settle=45e-6))
    assert [error for error in figures.errors if error.startswith("t_settle_us")]


def slow_high_waves(first_pulse=True):
    time = np.arange(0, 400e-6, 5e-9)
    drain = np.interp(time, [0, 200e-6, 210e-6, 230e-6, 240e-6, 400e-6], [0.3, 1.5, 2.5, 2.5, 1.6, 1.6])
    if not first_pulse:
        drain = np.where(time > 250e-6, drain, np.minimum(drain, 1.6))
    drain = drain + np.where((time > 300e-6) & (time < 305e-6), 1.0, 0.0)
    drain[time > 390e-6] += 0.1 * (time[time > 390e-6] > 395e-6) - 0.2 * (time[time > 390e-6] <= 392e-6)
    return {"time": time, "v(drain)": drain}


def test_slow_loss_high_known_answer():
    result = sp.figures_of("slow_loss_high", slow_high_waves()).values
    assert result["t_high_us"] == pytest.approx(32.667 + 5.0, abs=0.01)
    assert result["vd_min_v"] == pytest.approx(1.4, abs=1e-6)
    assert result["vd_max_v"] == pytest.approx(1.7, abs=1e-6)


def test_slow_loss_high_counts_every_excursion():
    assert sp.figures_of("slow_loss_high", slow_high_waves(False)).values["t_high_us"] == pytest.approx(5.0,
                                                                                                         abs=0.01)


def test_time_above_known_answer():
    time = np.linspace(0, 10e-6, 100001)
    value = np.sin(2 * np.pi * 1e6 * time)
    assert wf.time_above(time, value, 0.5) == pytest.approx(10e-6 / 3, rel=1e-4)
    assert wf.time_above(time, -value, 0.5) == pytest.approx(10e-6 / 3, rel=1e-4)
    assert wf.time_above(time, value, 2.0) == 0


def test_missing_vector_fails():
    waves = vs_loss_waves(in_high=False)
    del waves["i(vvh)"]
    with pytest.raises(wf.MeasureError):
        sp.figures_of("vs_loss", waves)


def test_missing_and_garbled_files_fail(tmp_path, capsys):
    assert sp.main(["vs_loss", str(tmp_path / "absent.txt")]) == 1
    assert sp.main(["vh_loss", "tests/cases/garbled_failsafe.txt"]) == 1
    assert "sequence_post" in capsys.readouterr().err


def test_failed_figure_prints_the_rest_and_exits_nonzero(tmp_path, capsys):
    waves = vs_loss_waves(in_high=False, t_on=45e-6)
    names = list(waves)
    path = tmp_path / "sequence.txt"
    data = np.column_stack([waves[name] for name in names])
    np.savetxt(path, data[::10], header=" ".join(names), comments="")
    assert sp.main(["vs_loss", str(path)]) == 1
    captured = capsys.readouterr()
    assert "vd_min_v = 3.3" in captured.out
    assert "t_on_us: no drain falling" in captured.err
