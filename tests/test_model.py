import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import bench  # noqa: E402
import blocks as sim  # noqa: E402
import towdrive_model as model  # noqa: E402

CASES = ROOT / "tests" / "cases"


# blocks with a closed-form answer: a square-law switch with 1 V threshold, a logistic sink centred
# at 1.6 V with a 0.1 V slope, and 10 pF on GATE
def square_law_blocks(charge_current=1e-6, vbat=3.3):
    k = (1.7 / 90) / 0.9**2
    drain = np.linspace(0.1, 4.0, 40)
    gate = np.linspace(0.5, 3.0, 501)
    current = np.tile(k * np.clip(gate - 1.0, 0, None) ** 2, (drain.size, 1))
    regulator_drain = np.linspace(1.0, 2.4, 1401)
    regulator_gate = np.array([1.4, 2.6])
    sink = np.tile(2e-6 / (1 + np.exp((regulator_drain - 1.6) / 0.1)), (2, 1))
    charge_gate = np.linspace(0, 3, 301)
    return model.Blocks(
        corner="case", vbat=vbat, switch_drain=drain, switch_gate=gate, switch_current=current,
        regulator_gate=regulator_gate, regulator_drain=regulator_drain, sink_current=sink,
        charge_gate=charge_gate, charge=10e-12 * charge_gate, charge_current=charge_current,
        start_current=2e-6, ripple_charge=50e-15, pump_swing=100e-6, ring_frequency=2e6, bias_current=0.5e-6,
        bias_start=1e-6, unit_gm_n=20.0, unit_gm_p=20.0, unit_gm_n_core=25.0, reference_drop=0.1, bias_resistor_drop=0.1,
        mismatch={"nmos_vt": 0.007, "pmos_vt": 0.0045, "nmos_beta": 0.005, "pmos_beta": 0.004})


def test_regulated_drain_at_half_the_sink():
    point = model.operating_point(square_law_blocks())
    assert point.drain == pytest.approx(1.600, abs=1e-3)
    assert point.gate == pytest.approx(1.900, abs=2e-3)


def test_regulated_drain_moves_up_as_charge_current_falls():
    # a quarter of the sink settles 0.1 V x ln 3 higher; a swapped sign would land below 1.6 V
    drain = model.regulated_drain(square_law_blocks(charge_current=0.5e-6), 3.3)
    assert drain == pytest.approx(1.6 + 0.1 * math.log(3), abs=1e-3)


def test_loop_figures():
    point = model.operating_point(square_law_blocks())
    assert point.g_reg == pytest.approx(5e-6, rel=0.01)
    assert point.gain == pytest.approx(2 * 1.7 / 0.9, rel=0.01)
    assert point.c_gate == pytest.approx(10e-12, rel=0.01)
    assert point.ugf == pytest.approx(5e-6 * 3.778 / (2 * math.pi * 10e-12), rel=0.02)
    assert point.ugf_ratio == pytest.approx(point.ugf / 2e6)
    # gate packets times the gain, with 100 uA of pump pulses on 90 ohm as a root sum of squares
    assert point.ripple == pytest.approx(math.hypot(3.778 * 5e-3, 9e-3), rel=0.02)


def test_turn_on_time():
    # drain halfway to 1.9 V at 2.6 V: 7.78 mA, gate 1.577 V, 15.77 pC over 2 uA, plus 1 us
    assert model.turn_on_time(square_law_blocks()) == pytest.approx(8.887e-6, rel=0.01)


def test_error_budget_terms():
    blocks = square_law_blocks()
    budget = model.error_budget(blocks, model.operating_point(blocks))
    assert budget["mismatch_pair"] == pytest.approx(2 * 0.007 * math.sqrt(2 / 40), rel=1e-6)
    assert budget["bias_per_unit"] == pytest.approx(2 * (0.1 + 1 / 20), rel=1e-6)
    # bias core: 2.47 mV and 0.875 mV of threshold spread on the resistor's 0.1 V less 1/20 plus
    # 1/25, and the PMOS mirror's 1.1% over ln 8
    core = math.hypot(math.hypot(0.007 / math.sqrt(8), 0.007 / 8) / (0.1 - 1 / 20 + 1 / 25),
                      math.hypot(20 * 0.0045, 0.004) / 4 / math.log(8))
    assert budget["mismatch_bias"] == pytest.approx(2 * (0.1 + 1 / 20) * core, rel=1e-6)
    parts = [budget[key] for key in ("mismatch_ratio", "mismatch_pair", "mismatch_reference", "mismatch_bias")]
    assert budget["mismatch_sigma"] == pytest.approx(math.sqrt(sum(p * p for p in parts)))


def test_missing_figures_fail():
    blocks = square_law_blocks()
    blocks.ring_frequency = 0.0
    with pytest.raises(model.ModelError):
        model.operating_point(blocks)
    blocks = square_law_blocks()
    blocks.mismatch = {"nmos_vt": 0.007}
    with pytest.raises(model.ModelError):
        model.error_budget(blocks, model.operating_point(square_law_blocks()))


def test_sink_that_never_crosses_fails():
    blocks = square_law_blocks(charge_current=5e-6)
    with pytest.raises(model.ModelError):
        model.operating_point(blocks)


def test_switch_table_shape_checked():
    blocks = square_law_blocks()
    blocks.switch_current = blocks.switch_current[:, :10]
    with pytest.raises(model.ModelError):
        model.operating_point(blocks)


# block results

def write_table(path, names, columns):
    rows = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(rows) + "\n")


def test_pump_figures_known_answer(tmp_path):
    # I_CH of 1 uA with a 0.2 uA square wave at 2 MHz: 50 fC peak to peak
    time = np.arange(0, 17e-6, 1e-9)
    phase = np.where((time * 2e6) % 1 < 0.5, 1.6, 0.0)
    charge = 1e-6 + np.where((time * 2e6) % 1 < 0.5, 0.2e-6, -0.2e-6)
    charge[time < 5e-6] = 2e-6
    pump = 5e-6 + np.where((time * 2e6) % 1 < 0.1, 30e-6, 0.0)
    write_table(tmp_path / "pump.txt", ["time", "v(phi)", "v(drain)", "i_charge", "i_pump", "i_bias"],
                [time, phase, np.full_like(time, 1.6), charge, pump, np.full_like(time, 0.5e-6)])
    figures = bench.pump_figures(tmp_path / "pump.txt")
    assert figures["charge_current"] == pytest.approx(1e-6, rel=0.01)
    assert figures["start_current"] == pytest.approx(2e-6, rel=0.01)
    assert figures["ring_frequency"] == pytest.approx(2e6, rel=0.01)
    assert figures["ripple_charge"] == pytest.approx(50e-15, rel=0.05)
    assert figures["pump_swing"] == pytest.approx(30e-6, rel=0.01)


def test_gm_over_i_known_answer(tmp_path):
    volts = np.linspace(0.3, 1.2, 901)
    write_table(tmp_path / "unit_nmos.txt", ["v-sweep", "i_unit"], [volts, 1e-9 * np.exp(volts / 0.05)])
    assert bench.gm_over_i(tmp_path / "unit_nmos.txt", 1e-6) == pytest.approx(20.0, rel=0.01)
    with pytest.raises(sim.SimulationError):
        bench.gm_over_i(tmp_path / "unit_nmos.txt", 1e3)


def test_bias_start_known_answer(tmp_path):
    time = np.arange(0, 20e-6, 2e-9)
    vs = np.interp(time, [0, 5e-6, 6e-6, 20e-6], [1.2, 1.2, 0, 0])
    bias = np.interp(time, [0, 7e-6, 8e-6, 20e-6], [0, 0, 400e-9, 400e-9])
    write_table(tmp_path / "bias.txt", ["time", "v(vs)", "v(fsen)", "v(drain)", "i_bias"],
                [time, vs, 0 * time, 0 * time, bias])
    assert bench.bias_start(tmp_path / "bias.txt") == pytest.approx(7.25e-6 - 5.5e-6, rel=0.01)


def test_indexed_tables_order_and_missing(tmp_path):
    sweep = np.linspace(1, 2, 5)
    write_table(tmp_path / "regulator_0", ["v-sweep", "i_dis"], [sweep, sweep * 1])
    write_table(tmp_path / "regulator_1", ["v-sweep", "i_dis"], [sweep, sweep * 2])
    figures = {"regulator_gate_1": 2.0, "regulator_gate_0": 1.5}
    levels, axis, rows = bench.indexed_tables(tmp_path, figures, "regulator_gate", "i_dis")
    assert list(levels) == [1.5, 2.0]
    assert rows[1][-1] == pytest.approx(4.0)
    figures["regulator_gate_2"] = 2.5
    with pytest.raises(sim.SimulationError):
        bench.indexed_tables(tmp_path, figures, "regulator_gate", "i_dis")


def test_garbled_table_fails(tmp_path):
    (tmp_path / "switch_0").write_text("v-sweep i_drain\n1.0 2.0\n1.1 not-a-number\n")
    with pytest.raises(sim.SimulationError):
        sim.read_table(tmp_path / "switch_0", ["v-sweep", "i_drain"])
    (tmp_path / "switch_1").write_text("v-sweep i_drain\n1.0 2.0\n1.1 3.0\n")
    with pytest.raises(sim.SimulationError):
        sim.read_table(tmp_path / "switch_1", ["v-sweep", "i_dis"])


def test_matching_coefficients_from_kit_lines():
    coefficients = bench.matching_coefficients(CASES / "model_kit")
    assert coefficients == {"nmos_vt": 0.007, "pmos_vt": 0.0045, "nmos_beta": 0.005, "pmos_beta": 0.004}
    with pytest.raises(sim.SimulationError):
        bench.matching_coefficients(CASES / "model_kit_incomplete")


def test_failed_simulation_fails(tmp_path):
    text = "* broken deck\nR1 a 0 1k\n.control\nop\nprint v(nowhere)\n.endc\n.end\n"
    with pytest.raises(sim.SimulationError):
        sim.run_deck("broken", tmp_path, text)


def test_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(sim.SimulationError):
        sim.environment()


# sweeps from saved block figures

import sweep  # noqa: E402


def test_sweep_from_saved_blocks(tmp_path):
    blocks = square_law_blocks()
    bench.save_blocks(blocks, tmp_path / "blocks.json", 27.0)
    rows, failures = sweep.sweep([tmp_path / "blocks.json"])
    assert not failures
    assert len(rows) == len(sweep.VBAT) * len(sweep.LOADS)
    nominal = [row for row in rows if row[2] == 3.3 and row[3] == 90.0][0]
    assert nominal[1] == 27.0
    assert nominal[4] == pytest.approx(1.600, abs=1e-3)


def test_sweep_rejects_garbled_blocks(tmp_path):
    (tmp_path / "blocks.json").write_text('{"corner": "case", "temperature": 27}')
    with pytest.raises(model.ModelError):
        sweep.sweep([tmp_path / "blocks.json"])
    (tmp_path / "broken.json").write_text("{not json")
    with pytest.raises(model.ModelError):
        sweep.load_blocks(tmp_path / "broken.json")
