# Tests of the drawn-device check of the residue stage layout

import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "layout"))
from check_devices import CheckError, differences, read_drawn, read_schematic  # noqa: E402

NETLIST = """** sch_path: resamp.sch
.subckt resamp A B VDD VSS
XM1a O G S VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=3 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)'
+ ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XM1b O G S VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=3 nf=1 mult=1 m=1
XM2 O G VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 mult=1 m=1
XRB R A VSS sky130_fd_pr__res_high_po W=0.35 L=6 mult=1 m=1
XCF A B sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9 MF=1 m=1
.ends
.subckt other X Y
XM9 X Y X Y sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
.ends
"""

DRAWN = """M1a nfet_01v8_lvt 3 0.5 1
M1b nfet_01v8_lvt 3 0.5 1
M2 pfet_01v8_lvt 8 0.35 2
RB res_high_po 0.35 6 1
CF cap_mim_m3_1 3.9 3.9 1
"""


def files(tmp_path, drawn=DRAWN, netlist=NETLIST):
    (tmp_path / "resamp.devices").write_text(drawn)
    (tmp_path / "resamp.spice").write_text(netlist)
    return tmp_path / "resamp.devices", tmp_path / "resamp.spice"


def found(tmp_path, drawn=DRAWN, netlist=NETLIST):
    listing, schematic = files(tmp_path, drawn, netlist)
    return differences(read_drawn(listing), read_schematic(schematic, "resamp"))


def test_equal_devices_pass(tmp_path):
    assert found(tmp_path) == []


def test_other_subcircuit_is_left_out(tmp_path):
    listing, schematic = files(tmp_path)
    assert "M9" not in read_schematic(schematic, "resamp")
    assert set(read_schematic(schematic, "other")) == {"M9"}


@pytest.mark.parametrize("first, second", [("3.5", "2.5"), ("2.5", "3.5")])
def test_unequal_halves_of_equal_total_fail(tmp_path, first, second):
    drawn = DRAWN.replace("M1a nfet_01v8_lvt 3 ", f"M1a nfet_01v8_lvt {first} ")
    drawn = drawn.replace("M1b nfet_01v8_lvt 3 ", f"M1b nfet_01v8_lvt {second} ")
    lines = found(tmp_path, drawn)
    assert len(lines) == 2
    assert lines[0].startswith(f"M1a is drawn as nfet_01v8_lvt W={first} L=0.5 nf=1")
    assert lines[1].startswith(f"M1b is drawn as nfet_01v8_lvt W={second} L=0.5 nf=1")


def test_fingers_length_and_model_count(tmp_path):
    drawn = DRAWN.replace("M2 pfet_01v8_lvt 8 0.35 2", "M2 pfet_01v8_lvt 8 0.35 1")
    assert found(tmp_path, drawn) == ["M2 is drawn as pfet_01v8_lvt W=8 L=0.35 nf=1, "
                                      "the schematic has pfet_01v8_lvt W=8 L=0.35 nf=2"]
    drawn = DRAWN.replace("RB res_high_po 0.35 6 1", "RB res_high_po 0.35 12 1")
    assert len(found(tmp_path, drawn)) == 1
    drawn = DRAWN.replace("M1b nfet_01v8_lvt", "M1b nfet_01v8")
    assert len(found(tmp_path, drawn)) == 1


def test_missing_devices_count_both_ways(tmp_path):
    drawn = DRAWN + "DN1 nfet_01v8_lvt 3 0.5 1\n"
    assert found(tmp_path, drawn) == ["DN1 is drawn but not in the schematic"]
    drawn = DRAWN.replace("CF cap_mim_m3_1 3.9 3.9 1\n", "")
    assert found(tmp_path, drawn) == ["CF is in the schematic but not drawn"]


def test_copies_made_with_m_fail(tmp_path):
    netlist = NETLIST.replace("XM1b O G S VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=3 nf=1 mult=1 m=1",
                              "XM1b O G S VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=3 nf=1 mult=1 m=2")
    with pytest.raises(CheckError, match="m=2"):
        found(tmp_path, netlist=netlist)


@pytest.mark.parametrize("netlist, message", [
    (NETLIST.replace(".subckt resamp", ".subckt renamed"), "no subcircuit resamp"),
    (NETLIST.replace("W=8 nf=2", "W8 nf=2"), "without a value"),
    (NETLIST.replace("sky130_fd_pr__res_high_po", "res_high_po"), "names no model"),
    (NETLIST.replace("XCF A B", "XCF A"), "has 1 nets"),
    (NETLIST.replace("XRB R A VSS", "CRB R A VSS"), "not an instance"),
    (".subckt resamp A B\n.ends\n", "holds no device"),
])
def test_garbled_netlist_fails(tmp_path, netlist, message):
    with pytest.raises(CheckError, match=message):
        found(tmp_path, netlist=netlist)


@pytest.mark.parametrize("drawn, message", [
    ("", "lists no device"),
    (DRAWN.replace("M2 pfet_01v8_lvt 8 0.35 2", "M2 pfet_01v8_lvt 8 0.35"), "4 fields"),
    (DRAWN.replace("M2 pfet_01v8_lvt 8", "M2 pfet_01v8_lvt 8u"), "not a number"),
    (DRAWN.replace("pfet_01v8_lvt", "pnp_05v5"), "unknown model"),
    (DRAWN + "M2 pfet_01v8_lvt 8 0.35 2\n", "drawn twice"),
])
def test_garbled_list_fails(tmp_path, drawn, message):
    with pytest.raises(CheckError, match=message):
        found(tmp_path, drawn=drawn)


def test_command_line(tmp_path):
    listing, schematic = files(tmp_path)
    script = ROOT / "layout" / "check_devices.py"
    done = subprocess.run([sys.executable, script, listing, schematic, "resamp"], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "all 5 drawn devices match" in done.stdout

    listing.write_text(DRAWN.replace("M1b nfet_01v8_lvt 3 ", "M1b nfet_01v8_lvt 2.5 "))
    done = subprocess.run([sys.executable, script, listing, schematic, "resamp"], capture_output=True, text=True)
    assert done.returncode == 1
    assert "M1b is drawn as nfet_01v8_lvt W=2.5" in done.stdout

    done = subprocess.run([sys.executable, script, tmp_path / "none.devices", schematic, "resamp"],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "no device list" in done.stderr
