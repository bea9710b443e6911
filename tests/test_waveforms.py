import numpy as np
import pytest

import failsafe_post
import waveforms as wf


def test_crossings_tell_edges_apart():
    time = np.linspace(0, 1e-6, 10001)
    value = np.sin(2 * np.pi * 2e6 * time)
    assert wf.first_crossing(time, value, 0.0, "rise", after=1e-9) == pytest.approx(0.5e-6, abs=1e-9)
    assert wf.first_crossing(time, value, 0.0, "fall") == pytest.approx(0.25e-6, abs=1e-9)
    with pytest.raises(wf.MeasureError):
        wf.first_crossing(time, value, 2.0, "rise")


@pytest.mark.parametrize("first,second", [(2e6, 3e6), (3e6, 2e6)])
def test_highest_cycle_frequency_either_order(first, second):
    time = np.arange(0, 20e-6, 1e-9)
    frequency = np.where(time < 10e-6, first, second)
    phase = np.cumsum(frequency) * 1e-9
    wave = (np.sin(2 * np.pi * phase) > 0) * 1.6
    assert wf.highest_cycle_frequency(time, wave, 0.8) == pytest.approx(3e6, rel=0.01)


def test_too_few_cycles_fail():
    time = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(wf.MeasureError):
        wf.highest_cycle_frequency(time, np.sin(2 * np.pi * 2e6 * time), 0.0)


def test_moving_average_removes_ripple():
    time = np.arange(0, 10e-6, 2e-9)
    value = 1.6 + 0.05 * np.sin(2 * np.pi * 2e6 * time)
    averaged = wf.moving_average(time, value, 0.5e-6)
    assert np.nanmax(np.abs(averaged - 1.6)) < 1e-3


def test_last_outside_settling():
    time = np.linspace(0, 10e-6, 1001)
    value = 3.3 - 1.8 * np.clip(time / 4e-6, 0, 1)
    settled = wf.last_outside(time, value, 1.3, 1.9, 0.0, 10e-6)
    assert settled == pytest.approx(4e-6 * 1.4 / 1.8, rel=1e-3)
    with pytest.raises(wf.MeasureError):
        wf.last_outside(time, value + 1.0, 1.3, 1.9, 0.0, 10e-6)


def ringing(decay, sign=1.0):
    time = np.arange(0, 40e-6, 2e-9)
    step = 10e-6
    rel = np.clip(time - step, 0, None)
    omega = 2 * np.pi * 0.25e6
    value = 1.6 + sign * 0.1 * np.where(time > step, np.exp(-decay * rel) * np.cos(omega * rel), 0.0)
    second = (np.pi - np.arctan(decay / omega)) / omega
    return time, value, step, np.exp(-decay * second) * abs(np.cos(omega * second))


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_overshoot_ratio_known_answer(sign):
    time, value, step, expected = ringing(6e5, sign)
    assert wf.overshoot_ratio(time, value, step, 3e-6) == pytest.approx(expected, abs=0.01)
    assert 0.1 < expected < 0.4


def test_overshoot_ratio_overdamped_is_zero():
    time = np.arange(0, 40e-6, 2e-9)
    value = 1.6 + 0.1 * np.where(time > 10e-6, np.exp(-(time - 10e-6) / 1e-6), 0.0)
    assert wf.overshoot_ratio(time, value, 10e-6, 3e-6) == pytest.approx(0.0, abs=1e-3)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(wf.MeasureError):
        wf.read_wrdata(tmp_path / "absent.txt")
    case = tmp_path / "garbled.txt"
    case.write_text("time v(drain)\n0 1.0\n1e-9 x\n")
    with pytest.raises(wf.MeasureError):
        wf.read_wrdata(case)
    case.write_text("time v(drain)\n0 1.0 2.0\n")
    with pytest.raises(wf.MeasureError):
        wf.read_wrdata(case)


def synthetic_failsafe(t_on_after_loss=12e-6, bias_after_loss=2e-6):
    time = np.arange(0, 75e-6, 2e-9)
    loss = 5.5e-6
    vs = np.clip(1.2 * (6e-6 - time) / 1e-6, 0, 1.2)
    drain = np.where(time < loss + t_on_after_loss, 3.3, 1.6) + 0.02 * np.sin(2 * np.pi * 2e6 * time)
    phi = (np.sin(2 * np.pi * 2e6 * time) > 0) * drain
    replica = np.where(time > loss + bias_after_loss, -0.5e-6, 0.0)
    waves = {"time": time, "v(vs)": vs, "v(vh)": vs * 2.75, "v(vbat)": np.full_like(time, 3.3),
             "v(drain)": drain, "v(xdut.gate)": np.where(drain < 2, 1.5, 0.0), "v(in)": 0 * time,
             "v(xdut.phi)": phi, "v(xdut.fsen)": phi, "i(vrep)": replica,
             "i(vvss)": np.full_like(time, 15e-6), "i(vvs)": 0 * time, "i(vvh)": -0.01e-6 + 0 * time}
    waves["v(xdut.vcp)"] = drain * 0 + 2.2
    return waves


def test_failsafe_figures_known_answer():
    result = failsafe_post.figures(synthetic_failsafe(), overshoot=False)
    assert result["t_on_us"] == pytest.approx(12.0, abs=0.01)
    assert result["bias_start_us"] == pytest.approx(2.4, abs=0.01)
    assert result["bias_na"] == pytest.approx(500, rel=1e-3)
    assert result["i_drain_ua"] == pytest.approx(15.0, rel=1e-3)
    assert result["ring_mhz"] == pytest.approx(2.0, rel=0.01)
    assert result["ripple_mv"] == pytest.approx(40, rel=0.02)
    assert result["vcp_max_v"] == pytest.approx(2.2)
    assert result["i_vh_ua"] == pytest.approx(0.01, rel=1e-3)


def test_bias_before_loss_fails():
    waves = synthetic_failsafe(bias_after_loss=-1.0e-6)
    with pytest.raises(wf.MeasureError):
        failsafe_post.figures(waves, overshoot=False)


def test_failsafe_never_on_fails():
    waves = synthetic_failsafe(t_on_after_loss=80e-6)
    with pytest.raises(wf.MeasureError):
        failsafe_post.figures(waves, overshoot=False)


def test_failsafe_missing_vector_fails():
    waves = synthetic_failsafe()
    del waves["i(vrep)"]
    with pytest.raises(wf.MeasureError):
        failsafe_post.figures(waves, overshoot=False)


def test_garbled_case_file_fails(capsys):
    assert failsafe_post.main(["tests/cases/garbled_failsafe.txt"]) == 1
    assert "failsafe_post" in capsys.readouterr().err
