import numpy as np
import pytest

from sizing import kit, tables

VT = 0.025852


def test_exponential_gm_over_id():
    vgs = np.linspace(0.1, 0.4, 61)
    current = 1e-12 * np.exp(vgs / (1.4 * VT))
    ratio = tables.gm_over_id(vgs, current)
    assert ratio[30] == pytest.approx(1 / (1.4 * VT), rel=0.01)


def test_square_law_gm_over_id():
    vgs = np.linspace(0.6, 1.5, 91)
    current = 50e-6 * (vgs - 0.5) ** 2
    ratio = tables.gm_over_id(vgs, current)
    at = int(np.argmin(np.abs(vgs - 0.9)))
    assert ratio[at] == pytest.approx(2 / 0.4, rel=0.02)


def test_pmos_sign_gives_same_ratio():
    vgs = np.linspace(0.6, 1.5, 91)
    assert np.allclose(tables.gm_over_id(vgs, -50e-6 * (vgs - 0.5) ** 2),
                       tables.gm_over_id(vgs, 50e-6 * (vgs - 0.5) ** 2))


def test_rows_scale_current_per_width():
    vgs = np.linspace(0.6, 1.0, 5)
    rows = tables.gmid_rows(vgs, 1e-6 * np.ones(5) * np.exp(vgs), 10e-6, 1e-6)
    assert rows[0]["id_per_w_a_per_um"] == pytest.approx(rows[0]["id_a"] / 10)
    assert rows[2]["gm_s"] == pytest.approx(rows[2]["gm_id_per_v"] * rows[2]["id_a"])


def sweep_text(rows, header="v-sweep vgs id"):
    return header + "\n" + "\n".join(" ".join(str(x) for x in row) for row in rows) + "\n"


def test_parse_good_sweep():
    rows = [(v, v, 1e-6 * (1 + v)) for v in np.linspace(0, 1, 6)]
    data = tables.parse_columns(sweep_text(rows), ["vgs", "id"])
    assert data["id"][-1] == pytest.approx(2e-6)
    assert data["scale"].size == 6


@pytest.mark.parametrize("text", [
    "",
    sweep_text([(0, 0, 1e-9)] * 6, header="v-sweep vgs"),
    sweep_text([(0, 0, 1e-9)] * 6, header="v-sweep id vgs"),
    sweep_text([(0, 0, "nan")] * 6),
    sweep_text([(0, 0, "1e-9x")] * 6),
    sweep_text([(0, 0)] * 6),
    sweep_text([(0, 0, 1e-9)] * 3),
])
def test_garbled_sweep_fails(text):
    with pytest.raises(tables.SweepError):
        tables.parse_columns(text, ["vgs", "id"])


def test_falling_sweep_fails():
    with pytest.raises(tables.SweepError):
        tables.gm_over_id(np.array([1.0, 0.9, 0.8]), np.array([1e-6, 1e-7, 1e-8]))


def inverter_waves(rise_delay, fall_delay):
    time = np.arange(0, 100e-9, 0.05e-9)
    vin = np.where((time > 10e-9) & (time < 60e-9), 1.6, 0.0)
    vout = np.where((time > 10e-9 + fall_delay) & (time < 60e-9 + rise_delay), 0.0, 1.6)
    return time, vin, vout


@pytest.mark.parametrize("rise_delay,fall_delay", [(5e-9, 3e-9), (3e-9, 5e-9)])
def test_delays_keep_their_edges(rise_delay, fall_delay):
    rise, fall = tables.propagation_delays(*inverter_waves(rise_delay, fall_delay), 1.6)
    assert rise == pytest.approx(rise_delay, abs=0.1e-9)
    assert fall == pytest.approx(fall_delay, abs=0.1e-9)


def test_stuck_inverter_fails():
    time, vin, _ = inverter_waves(3e-9, 3e-9)
    with pytest.raises(tables.SweepError):
        tables.propagation_delays(time, vin, np.full_like(time, 1.6), 1.6)


def test_unknown_kit_and_corner_fail(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(kit.KitError):
        kit.header("typical")
    with pytest.raises(kit.KitError):
        kit.header("nokit")
