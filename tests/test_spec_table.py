import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import spec_table  # noqa: E402

MAX_ROW = {"name": "ripple_low", "figure": "failsafe_low.ripple_mv", "max": 150, "unit": "mV"}
WINDOW_ROW = {"name": "v_reg", "figure": "regulator.v_reg_v", "min": 1.47, "max": 1.73, "unit": "V"}


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_least_margin_in_either_order(order):
    entries = [("typical", 20.0, "mV", "schematic"), ("fast_hot", 30.0, "mV", "schematic")][::order]
    assert spec_table.worst(MAX_ROW, entries)[0] == "fast_hot"
    window = [("slow_cold", 1.72, "V", "layout"), ("fast_hot", 1.49, "V", "layout")][::order]
    assert spec_table.worst(WINDOW_ROW, window)[0] == "slow_cold"


def test_table_known_answer(tmp_path):
    path = write_values(tmp_path / "values.csv", ["ripple_low,typical,17.7,mV,schematic",
                                                  "ripple_low,fast_hot,20.5,mV,schematic"])
    text, missing = spec_table.table([MAX_ROW], spec_table.read_values([path]))
    assert not missing
    assert "at most 150 mV" in text
    assert "- 17.7 mV" in text
    assert "20.5 mV (fast_hot)" in text
    assert "failsafe_low, extracted core" in text


def test_missing_row_is_reported(tmp_path):
    path = write_values(tmp_path / "values.csv", ["ripple_low,typical,17.7,mV,schematic"])
    _, missing = spec_table.table([MAX_ROW, WINDOW_ROW], spec_table.read_values([path]))
    assert missing == ["v_reg"]


def test_garbled_or_missing_values_fail(tmp_path):
    path = write_values(tmp_path / "values.csv", ["ripple_low,typical,lots,mV,schematic"])
    with pytest.raises(spec_table.TableError):
        spec_table.read_values([path])
    with pytest.raises(spec_table.TableError):
        spec_table.read_values([tmp_path / "absent.csv"])
    (tmp_path / "columns.csv").write_text("row,value\nripple_low,1\n")
    with pytest.raises(spec_table.TableError):
        spec_table.read_values([tmp_path / "columns.csv"])


def test_typical_is_the_worst_of_its_settings(tmp_path):
    path = write_values(tmp_path / "values.csv", ["ripple_low,typical vh=3.0,12.0,mV,schematic",
                                                  "ripple_low,typical vh=3.6,14.0,mV,schematic",
                                                  "ripple_low,typical sample 1,99.0,mV,schematic",
                                                  "ripple_low,fast_hot vh=3.6,20.0,mV,schematic"])
    text, _ = spec_table.table([MAX_ROW], spec_table.read_values([path]))
    assert "- 14 mV" in text
    assert "99 mV (typical sample 1)" in text


@pytest.mark.parametrize("listed", [True, False])
def test_rows_follow_the_includes_in_order(tmp_path, listed):
    (tmp_path / "first.toml").write_text('[[spec]]\nname = "a"\nfigure = "x.a"\nmax = 1\n')
    (tmp_path / "second.toml").write_text('[[spec]]\nname = "b"\nfigure = "x.b"\nmax = 1\n')
    include = f'["{tmp_path / "first.toml"}", "{tmp_path / "second.toml"}"]' if listed \
        else f'"{tmp_path / "second.toml"}"'
    (tmp_path / "top.toml").write_text(f'include = {include}\n[[spec]]\nname = "c"\nfigure = "x.c"\nmax = 1\n')
    names = [row["name"] for row in spec_table.rows_of(tmp_path / "top.toml")]
    assert names == (["a", "b", "c"] if listed else ["b", "c"])


def test_unreadable_include_fails(tmp_path):
    (tmp_path / "top.toml").write_text(f'include = ["{tmp_path / "absent.toml"}"]\n')
    with pytest.raises(spec_table.TableError):
        spec_table.rows_of(tmp_path / "top.toml")


def test_open_row_without_figure_is_shown_and_others_still_fail(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("current_limit  later work\ntowdrive:spec:v_reg  no figure at slow_cold\n"
                       "pump:spec:ripple_low  another configuration\n")
    open_names = spec_table.open_rows(pending, "towdrive")
    assert open_names == {"v_reg"}
    path = write_values(tmp_path / "values.csv", ["ripple_low,typical,17.7,mV,schematic"])
    text, missing = spec_table.table([MAX_ROW, WINDOW_ROW], spec_table.read_values([path]), open_names)
    assert not missing
    assert "no figure, open" in text
    _, missing = spec_table.table([MAX_ROW, WINDOW_ROW], spec_table.read_values([path]))
    assert missing == ["v_reg"]
    with pytest.raises(spec_table.TableError):
        spec_table.open_rows(tmp_path / "absent", "towdrive")


@pytest.mark.parametrize("value,missed", [(1.74, True), (1.46, True), (1.72, False), (1.48, False)])
def test_worst_outside_its_limit_is_marked(tmp_path, value, missed):
    path = write_values(tmp_path / "values.csv", [f"v_reg,fast_hot,{value},V,layout"])
    text, _ = spec_table.table([WINDOW_ROW], spec_table.read_values([path]))
    assert ("(fast_hot), missed" in text) == missed
