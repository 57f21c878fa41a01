# Logic timing netlist generator

import re
import subprocess

import pytest

from tests.conftest import ROOT

GENERATOR = ROOT / "flow" / "logic_netlist.tcl"
OUTPUTS = (["SP", "AMPREQ", "GO1", "GO2"]
           + [f"{group}[{bit}]" for group in ("UP1", "DN1", "UP2", "DN2") for bit in (4, 3, 2, 1, 0)]
           + [f"DOUT[{bit}]" for bit in range(9, -1, -1)] + ["DVALID"])
INPUTS = ["PD", "CLKI", "READY1", "Q1", "READY2", "Q2"]
CORNERS = {"slow": 1.0, "typical": 0.5, "fast": 0.25}


def table_lines():
    """Every port at every corner, with rise and fall and each corner distinct."""
    lines = []
    for corner, scale in CORNERS.items():
        for index, port in enumerate(OUTPUTS):
            lines.append(f"{corner} delay {port} rise {scale * (1.0 + 0.01 * index):.4f}")
            lines.append(f"{corner} delay {port} fall {scale * (2.0 + 0.01 * index):.4f}")
        for index, port in enumerate(INPUTS):
            lines.append(f"{corner} load {port} {scale * (10.0 + index):.4f}")
    return lines


def generate(tmp_path, lines):
    table = tmp_path / "table.txt"
    table.write_text("\n".join(lines) + "\n")
    netlist = tmp_path / "logic.spice"
    result = subprocess.run(["tclsh", str(GENERATOR), str(table), str(netlist)],
                            capture_output=True, text=True)
    return result, netlist


def parameter(text, name):
    match = re.search(rf"^\.param {name} = \{{vdd < 1\.7 \? (\S+) : \(vdd > 1\.9 \? (\S+) : (\S+)\)\}}$",
                      text, re.M)
    assert match, f"no parameter {name}"
    return match.groups()


def test_picks_each_corner_and_edge(tmp_path):
    print("writing the netlist of a full table")
    result, netlist = generate(tmp_path, table_lines())
    assert result.returncode == 0, result.stderr
    text = netlist.read_text()
    assert text.startswith("* Routed logic timing, written by flow/logic_netlist.tcl")

    # ss, ff, tt in that order; d_cosim takes the shortest less the bridges'
    # 50 ps and 1 ps, and each output the rest
    assert parameter(text, "tlogic_cosim") == ("0.949n", "0.199n", "0.449n")
    assert parameter(text, "tlogic_sp_rise") == ("0.001n", "0.001n", "0.001n")
    assert parameter(text, "tlogic_sp_fall") == ("1.001n", "0.251n", "0.501n")
    assert parameter(text, "tlogic_up14_rise") == ("0.041n", "0.011n", "0.021n")
    assert parameter(text, "tlogic_dvalid_fall") == ("1.341n", "0.336n", "0.671n")
    assert parameter(text, "cload_ready1") == ("12.00f", "3.00f", "6.00f")
    assert len(re.findall(r"^\.param tlogic_", text, re.M)) == 2 * len(OUTPUTS) + 1
    assert len(re.findall(r"^\.param cload_", text, re.M)) == len(INPUTS)


@pytest.mark.parametrize("case", ["missing port", "missing corner", "garbled line", "too short"])
def test_refuses_a_bad_table(tmp_path, case):
    print(f"writing the netlist of a table with a {case}")
    lines = table_lines()
    if case == "missing port":
        lines = [line for line in lines if not line.startswith("slow delay GO2 fall")]
    elif case == "missing corner":
        lines = [line for line in lines if not line.startswith("typical load")]
    elif case == "garbled line":
        lines[5] = lines[5].replace("delay", "dealy")
    else:
        lines[0] = "slow delay SP rise 0.0500"
    result, netlist = generate(tmp_path, lines)
    assert result.returncode != 0
    assert not netlist.exists()
