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


def case_devices():
    return dv.read_devices([CASE], top="case")


def test_case_devices_and_terminals():
    assert case_devices() == [
        dv.Device("xdut.x1.xn", "hv", {"d": "xdut.mid", "g": "a", "s": "vss", "b": "vss"}, False),
        dv.Device("xdut.xp", "lv", {"d": "b", "g": "c", "s": "vdd", "b": "vdd"}, True),
        dv.Device("xdut.xq", "lv", {"d": "b", "g": "c", "s": "w", "b": "w"}, True),
    ]


def test_case_pairs_carry_their_roles():
    assert dv.terminal_pairs(case_devices()) == {
        ("a", "vss"): {"hv": ["xdut.x1.xn(gs)", "xdut.x1.xn(gb)"]},
        ("a", "xdut.mid"): {"hv": ["xdut.x1.xn(gd)"]},
        ("vss", "xdut.mid"): {"hv": ["xdut.x1.xn(ds)", "xdut.x1.xn(db)"]},
        ("c", "vdd"): {"lv": ["xdut.xp(gs)", "xdut.xp(gb)"]},
        ("b", "c"): {"lv": ["xdut.xp(gd)", "xdut.xq(gd)"]},
        ("b", "vdd"): {"lv": ["xdut.xp(ds)", "xdut.xp(db)"]},
        ("c", "w"): {"lv": ["xdut.xq(gs)", "xdut.xq(gb)"]},
        ("b", "w"): {"lv": ["xdut.xq(ds)", "xdut.xq(db)"]},
    }


def test_case_wells():
    assert dv.well_nets(case_devices()) == {"vdd": ["xdut.xp"], "w": ["xdut.xq"]}


def run_case(tmp_path, mid, well_low, drop=None):
    devices = case_devices()
    pairs, wells = dv.terminal_pairs(devices), dv.well_nets(devices)
    save = dv.save_deck(pairs, wells)
    if drop:
        save = save.replace(drop, "")
    (tmp_path / "save.inc").write_text(save)
    (tmp_path / "check.inc").write_text(dv.check_deck(pairs, wells))
    (tmp_path / "case.sp").write_text(f"""* device check case bench
{STAND_INS}
.include {CASE}
Va a 0 pwl(0 0 1u 0 2u 2.5 3u 0 8u 0 9u 1.3)
Vmid xdut.mid 0 pwl(0 0 0.5u {mid})
Vb b 0 0.3
Vc c 0 pwl(0 1.2 1u 1.2 1.5u -0.8 2u -0.8 2.5u 1.2)
Vdd vdd 0 pwl(0 1.2 10u 1.2 11u -0.2 12u 1.2)
Vw w 0 pwl(0 1.0 10u 1.0 11u {well_low} 12u 1.0)
Vss vss 0 0
Xdut a b c vdd w vss case
.tran 10n 15u
.include save.inc
.control
run
.include check.inc
quit 0
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", "case.sp"], cwd=tmp_path, capture_output=True, text=True)
    figures = dict(re.findall(r"^(device_\w+_v|nwell_min_v) = (\S+)$", done.stdout, re.M))
    return done.returncode, {name: float(value) for name, value in figures.items()}


def report_sections(tmp_path):
    sections = {}
    for line in (tmp_path / "device_voltage.txt").read_text().splitlines():
        if line.startswith("#"):
            rows = sections.setdefault(line[1:].strip(), [])
        else:
            rows.append(line.split())
    return sections


# Each parameter set makes a different entry the worst, first in the check's order in one set and
# later in the other: MID at -1 V makes the gate to drain pair worst and W the lowest n-well, MID at
# +1 V the gate to source pair and VDD. The lv devices read 1.4 V or more over the last 10 us, above the
# hv figure of the second set, so a settled figure that took them in would show.
CASES = [(-1, -0.5, 3.5, 2.3, ["a", "xdut.mid"], "xdut.x1.xn(gd)", -0.5, "w", "xdut.xq"),
         (1, 0.1, 2.5, 1.3, ["a", "vss"], "xdut.x1.xn(gs)", -0.2, "vdd", "xdut.xp")]


@pytest.mark.parametrize("mid,well_low,worst,settled,nets,label,lowest,well,pmos", CASES)
def test_case_known_answer(tmp_path, mid, well_low, worst, settled, nets, label, lowest, well, pmos):
    status, figures = run_case(tmp_path, mid, well_low)
    assert status == 0
    assert figures["device_hv_v"] == pytest.approx(worst, abs=1e-6)
    assert figures["device_lv_v"] == pytest.approx(2.0, abs=1e-6)
    assert figures["device_settled_v"] == pytest.approx(settled, abs=1e-6)
    assert figures["nwell_min_v"] == pytest.approx(lowest, abs=1e-6)

    sections = report_sections(tmp_path)
    assert list(sections) == ["peak over the run", "peak over the last 10 us", "lowest n-well"]
    run, late, wells = sections.values()
    assert len(run) == len(late) == 8 and len(wells) == 2

    top = run[0]
    assert float(top[0]) == pytest.approx(worst, abs=1e-6)
    assert float(top[1]) == pytest.approx(2e-6, abs=20e-9)
    assert top[2:5] == ["hv"] + nets
    assert label in top[5:]
    lv = next(row for row in run if row[2] == "lv")
    assert float(lv[0]) == pytest.approx(2.0, abs=1e-6)
    assert lv[3:] == ["c", "vdd", "xdut.xp(gs)", "xdut.xp(gb)"]

    hv_late = next(row for row in late if row[2] == "hv")
    assert float(hv_late[0]) == pytest.approx(settled, abs=1e-6)
    assert float(hv_late[1]) == pytest.approx(15e-6, abs=20e-9)
    assert hv_late[3:5] == nets and label in hv_late[5:]

    assert float(wells[0][0]) == pytest.approx(lowest, abs=1e-6)
    assert float(wells[0][1]) == pytest.approx(11e-6, abs=20e-9)
    assert wells[0][2:] == ["nwell", well, pmos]
    assert not list(tmp_path.glob("*.part"))


@pytest.mark.parametrize("net", ["v(xdut.mid)", "v(w)"])
def test_missing_vector_stops_the_run(tmp_path, net):
    status, figures = run_case(tmp_path, -1, -0.5, drop=net)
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


def test_includes_written_into_the_folder(tmp_path):
    devices = dv.read_devices(sorted(glob.glob(os.path.join(ROOT, "cells", "*.spice"))))
    pairs, wells = dv.terminal_pairs(devices), dv.well_nets(devices)
    out = tmp_path / "made"
    assert dv.main(["--out", str(out)]) == 0
    assert (out / "device_save.inc").read_text() == dv.save_deck(pairs, wells)
    assert (out / "device_check.inc").read_text() == dv.check_deck(pairs, wells)
    assert (out / "device_save.inc").read_text().startswith("* generated by benches/device_voltage.py")


WHOLE_CIRCUIT = ["failsafe.inc", "sequence.inc", "switching.sp", "standby.sp", "slow_loss.sp", "slow_loss_high.sp"]
SHARED_BODY = {"failsafe_low.sp": "failsafe.inc", "failsafe_high.sp": "failsafe.inc",
               "vs_loss.sp": "sequence.inc", "vh_loss.sp": "sequence.inc"}


def includes(bench):
    with open(os.path.join(ROOT, "benches", bench)) as handle:
        return re.findall(r"^\.include\s+(\S+)", handle.read(), re.M | re.I)


@pytest.mark.parametrize("bench", WHOLE_CIRCUIT)
def test_whole_circuit_benches_include_the_check(bench):
    assert {"build/device_save.inc", "build/device_check.inc"} <= set(includes(bench))


@pytest.mark.parametrize("bench,body", SHARED_BODY.items())
def test_benches_include_their_body(bench, body):
    assert f"benches/{body}" in includes(bench)


def test_benches_connect_the_top_ports_by_name():
    with open(os.path.join(ROOT, "cells", "towdrive.spice")) as handle:
        ports = next(line.split()[2:] for line in handle if line.lower().startswith(".subckt"))
    for bench in WHOLE_CIRCUIT:
        with open(os.path.join(ROOT, "benches", bench)) as handle:
            words = next(line.split() for line in handle if line.lower().startswith("xdut "))
        assert [word.lower() for word in words[1:-1]] == [port.lower() for port in ports]
