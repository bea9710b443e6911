import os
import struct
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "doc"))
import curves  # noqa: E402

CASE = "tests/cases/model_sweep.csv"
CORNERS = curves.corners()


def rewritten(tmp_path, change):
    lines = open(CASE).read().splitlines()
    path = tmp_path / "sweep.csv"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def test_corners_from_limits():
    assert CORNERS["slow_cold"] == {"temp_c": -40.0, "vbat_v": 3.0}
    assert CORNERS["fast_hot"] == {"temp_c": 85.0, "vbat_v": 3.6}


def test_drain_against_vbat_known_answer():
    plots = curves.model_curves(curves.read_sweep(CASE, CORNERS), CORNERS)
    vbat, drain = plots["drain_vbat"][2]["slow_cold"]
    assert vbat == [3.0, 3.3, 3.6]
    assert drain == pytest.approx([1.7008, 1.7068, 1.7128], abs=1e-6)


def test_each_plot_takes_its_own_conditions():
    plots = curves.model_curves(curves.read_sweep(CASE, CORNERS), CORNERS)
    temperature, drain = plots["drain_temperature"][2]["typical"]
    assert temperature == [-40.0, 27.0, 85.0]
    assert drain == pytest.approx([1.6268, 1.6, 1.5768], abs=1e-6)
    assert plots["turn_on_temperature"][2]["fast_hot"][1] == pytest.approx([13.01, 11.0, 9.26], abs=1e-6)
    load, ripple = plots["ripple"][2]["fast_hot"]
    assert load == [60.0, 90.0, 150.0]
    assert ripple == pytest.approx([28.5, 25.5, 19.5], abs=1e-6)


def test_row_order_does_not_matter(tmp_path):
    path = rewritten(tmp_path, lambda lines: lines[:1] + lines[:0:-1])
    vbat, drain = curves.model_curves(curves.read_sweep(path, CORNERS), CORNERS)["drain_vbat"][2]["slow_cold"]
    assert vbat == [3.0, 3.3, 3.6]
    assert drain == pytest.approx([1.7008, 1.7068, 1.7128], abs=1e-6)


def test_columns_in_another_order(tmp_path):
    def swap(lines):
        return [",".join([fields[1], fields[0], *fields[2:]]) for fields in (line.split(",") for line in lines)]
    rows = curves.read_sweep(rewritten(tmp_path, swap), CORNERS)
    assert rows[0]["corner"] == "typical" and rows[0]["temp_c"] == -40.0


def test_missing_file_fails(tmp_path):
    with pytest.raises(curves.CurveError):
        curves.read_sweep(tmp_path / "absent.csv", CORNERS)


def test_missing_column_fails(tmp_path):
    path = rewritten(tmp_path, lambda lines: [line.rsplit(",", 1)[0] for line in lines])
    with pytest.raises(curves.CurveError, match="header"):
        curves.read_sweep(path, CORNERS)


@pytest.mark.parametrize("row", ["typical,27,3.3,90,1.6,x,11", "typical,27,3.3,90,1.6,18", "typical,27,3.3,90,1.6,nan,11",
                                 "nominal,27,3.3,90,1.6,18,11", "typical,27,3.3,30,1.6,18,11",
                                 "typical,27,3.3,90,1.6,18,11"])
def test_garbled_row_fails(tmp_path, row):
    with pytest.raises(curves.CurveError):
        curves.read_sweep(rewritten(tmp_path, lambda lines: lines + [row]), CORNERS)


def test_empty_sweep_fails(tmp_path):
    with pytest.raises(curves.CurveError):
        curves.read_sweep(rewritten(tmp_path, lambda lines: lines[:1]), CORNERS)


def test_curve_short_of_points_fails(tmp_path):
    path = rewritten(tmp_path, lambda lines: [line for line in lines if not line.startswith("fast_hot,85,3.6")])
    with pytest.raises(curves.CurveError, match="fast_hot"):
        curves.model_curves(curves.read_sweep(path, CORNERS), CORNERS)


def png_size(path):
    with open(path, "rb") as handle:
        head = handle.read(24)
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


def test_model_plots_drawn(tmp_path):
    assert curves.main(["--only", "model", "--sweep", CASE, "--out", str(tmp_path)]) == 0
    for name in ("drain_vbat", "drain_temperature", "turn_on_temperature", "ripple"):
        assert png_size(tmp_path / f"{name}.png") == (600, 400)


def test_supply_loss_from_garbled_waves_fails(tmp_path, capsys):
    assert curves.main(["--only", "supply_loss", "--waves", "tests/cases/garbled_failsafe.txt",
                        "--out", str(tmp_path)]) == 1
    assert "curves" in capsys.readouterr().err
    assert not (tmp_path / "supply_loss.png").exists()


def small_waves(tmp_path, names=("v(vs)", "v(vh)", "v(drain)", "v(xdut.gate)")):
    path = tmp_path / "failsafe.txt"
    lines = [" ".join(("time",) + names)]
    lines += [" ".join([f"{step * 1e-6:g}"] + ["1.0"] * len(names)) for step in range(20)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_supply_loss_drawn(tmp_path):
    assert curves.main(["--only", "supply_loss", "--waves", str(small_waves(tmp_path)), "--out", str(tmp_path)]) == 0
    assert png_size(tmp_path / "supply_loss.png") == (600, 400)


def test_supply_loss_missing_vector_fails(tmp_path):
    path = small_waves(tmp_path, names=("v(vs)", "v(vh)", "v(drain)"))
    assert curves.main(["--only", "supply_loss", "--waves", str(path), "--out", str(tmp_path)]) == 1
    assert not (tmp_path / "supply_loss.png").exists()
