import glob
import os
import re
import subprocess

import pytest

import device_voltage as dv
from conftest import ROOT

CASE = os.path.join(ROOT, "tests", "cases", "device_case.spice")

# stand-ins for the kit's devices, so the case runs without models
STAND_INS = """
.subckt sg13_hv_nmos d g s b w=1u l=1u
Rds d s 1e9
Rgs g s 1e9
.ends
.subckt sg13_lv_pmos d g s b w=1u l=1u
Rds d s 1e9
Rgs g s 1e9
.ends
.subckt rppd a b bulk w=1u l=1u
R1 a b 1k
.ends
"""


def case_pairs():
    return dv.terminal_pairs(dv.read_devices([CASE], top="case"))


def test_case_devices_and_terminals():
    devices = dv.read_devices([CASE], top="case")
    assert devices == [
        dv.Device("xdut.x1.xn", "hv", {"d": "xdut.mid", "g": "a", "s": "vss", "b": "vss"}),
        dv.Device("xdut.xp", "lv", {"d": "b", "g": "c", "s": "vdd", "b": "vdd"}),
    ]


def test_case_pairs_carry_their_roles():
    assert case_pairs() == {
        ("a", "vss"): {"hv": ["xdut.x1.xn(gs)", "xdut.x1.xn(gb)"]},
        ("a", "xdut.mid"): {"hv": ["xdut.x1.xn(gd)"]},
        ("vss", "xdut.mid"): {"hv": ["xdut.x1.xn(ds)", "xdut.x1.xn(db)"]},
        ("c", "vdd"): {"lv": ["xdut.xp(gs)", "xdut.xp(gb)"]},
        ("b", "c"): {"lv": ["xdut.xp(gd)"]},
        ("b", "vdd"): {"lv": ["xdut.xp(ds)", "xdut.xp(db)"]},
    }


def run_case(tmp_path, mid, drop=None):
    pairs = case_pairs()
    save = dv.save_deck(pairs)
    if drop:
        save = save.replace(drop, "")
    (tmp_path / "save.inc").write_text(save)
    (tmp_path / "check.inc").write_text(dv.check_deck(pairs))
    (tmp_path / "case.sp").write_text(f"""* device check case bench
{STAND_INS}
.include {CASE}
Va a 0 pwl(0 0 1u 0 2u 2.5 3u 0)
Vmid xdut.mid 0 pwl(0 0 0.5u {mid} 3u {mid})
Vb b 0 0.3
Vc c 0 pwl(0 1.2 1u 1.2 1.5u -0.4 2u -0.4 2.5u 1.2 3u 1.2)
Vdd vdd 0 1.2
Vss vss 0 0
Xdut a b c vdd vss case
.tran 10n 3u
.include save.inc
.control
run
.include check.inc
quit 0
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", "case.sp"], cwd=tmp_path, capture_output=True, text=True)
    figures = dict(re.findall(r"^(device_\w+_v) = (\S+)$", done.stdout, re.M))
    return done.returncode, {name: float(value) for name, value in figures.items()}


def report_rows(tmp_path):
    return [line.split() for line in (tmp_path / "device_voltage.txt").read_text().splitlines()]


# With MID at -1 V the gate to drain pair is worst, the second pair the check meets. With MID at +1 V
# the gate to source pair, the first one, is worst.
@pytest.mark.parametrize("mid,worst,nets,label", [(-1, 3.5, ["a", "xdut.mid"], "xdut.x1.xn(gd)"),
                                                  (1, 2.5, ["a", "vss"], "xdut.x1.xn(gs)")])
def test_case_known_answer(tmp_path, mid, worst, nets, label):
    status, figures = run_case(tmp_path, mid)
    assert status == 0
    assert figures["device_hv_v"] == pytest.approx(worst, abs=1e-6)
    assert figures["device_lv_v"] == pytest.approx(1.6, abs=1e-6)

    rows = report_rows(tmp_path)
    assert len(rows) == 6
    top = rows[0]
    assert float(top[0]) == pytest.approx(worst, abs=1e-6)
    assert float(top[1]) == pytest.approx(2e-6, abs=20e-9)
    assert top[2:5] == ["hv"] + nets
    assert label in top[5:]
    lv = next(row for row in rows if row[2] == "lv")
    assert float(lv[0]) == pytest.approx(1.6, abs=1e-6)
    assert lv[3:] == ["c", "vdd", "xdut.xp(gs)", "xdut.xp(gb)"]


def test_missing_vector_stops_the_run(tmp_path):
    status, figures = run_case(tmp_path, -1, drop="v(xdut.mid)")
    assert status != 0
    assert figures == {}


@pytest.mark.parametrize("line", ["M1 OUT IN VSS VSS sg13_hv_nmos w=1u l=1u",
                                  "XN2 OUT IN VSS sg13_hv_nmos w=1u l=1u",
                                  "XN2 OUT IN VSS VSS sg13_hv_nmos_typo w=1u l=1u",
                                  "X2 A VSS stage"])
def test_garbled_netlist_fails(tmp_path, line):
    text = open(CASE).read().replace("XR MID", f"{line}\nXR MID")
    path = tmp_path / "garbled.spice"
    path.write_text(text)
    with pytest.raises(dv.NetlistError):
        dv.read_devices([str(path)], top="case")
    assert dv.main(["--cells", str(path), "--top", "case", "--out", str(tmp_path)]) == 1
    assert not (tmp_path / "device_check.inc").exists()


def test_missing_top_fails():
    with pytest.raises(dv.NetlistError):
        dv.read_devices([CASE], top="towdrive")


def test_every_device_of_the_cells_is_found():
    paths = sorted(glob.glob(os.path.join(ROOT, "cells", "*.spice")))
    count = sum(len(re.findall(r"^X\S*\s.*\ssg13_(hv|lv)_(nmos|pmos)\s", open(path).read(), re.M | re.I))
                for path in paths)
    assert len(dv.read_devices(paths)) == count > 150


def test_committed_includes_are_current():
    pairs = dv.terminal_pairs(dv.read_devices(sorted(glob.glob(os.path.join(ROOT, "cells", "*.spice")))))
    with open(os.path.join(ROOT, "benches", "device_save.inc")) as handle:
        assert handle.read() == dv.save_deck(pairs), "run benches/device_voltage.py"
    with open(os.path.join(ROOT, "benches", "device_check.inc")) as handle:
        assert handle.read() == dv.check_deck(pairs), "run benches/device_voltage.py"


def test_benches_connect_the_top_ports_by_name():
    with open(os.path.join(ROOT, "cells", "towdrive.spice")) as handle:
        ports = next(line.split()[2:] for line in handle if line.lower().startswith(".subckt"))
    for bench in ("failsafe.inc", "switching.sp"):
        with open(os.path.join(ROOT, "benches", bench)) as handle:
            words = next(line.split() for line in handle if line.lower().startswith("xdut "))
        assert [word.lower() for word in words[1:-1]] == [port.lower() for port in ports]
