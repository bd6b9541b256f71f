# ----------------------------------------------------------------------------
# test_netlist_to_spice.py : tests of the controller netlist writer
# ----------------------------------------------------------------------------

import copy
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import netlist_to_spice as writer  # noqa: E402

# Pin orders differ from the JSON's on purpose, and the flop's line is
# continued, so a writer that follows either gets the order wrong.
KIT = """\
* two cells and a flop
.subckt kit_inv Y A VDD VSS
XN0 Y A VSS VSS nmos w=1u l=0.13u
XP0 Y A VDD VDD pmos w=2u l=0.13u
.ends
.subckt kit_nand B A Y VDD VSS
XN0 Y A n1 VSS nmos w=1u l=0.13u
XN1 n1 B VSS VSS nmos w=1u l=0.13u
XP0 Y A VDD VDD pmos w=1u l=0.13u
XP1 Y B VDD VDD pmos w=1u l=0.13u
.ends
.subckt kit_dff Q CLK
+ D VDD VSS
XN0 Q D VSS VSS nmos w=1u l=0.13u
XN1 Q CLK VSS VSS nmos w=1u l=0.13u
XN2 Q D VSS VSS nmos w=1u l=0.13u
XP0 Q D VDD VDD pmos w=1u l=0.13u
XP1 Q CLK VDD VDD pmos w=1u l=0.13u
XP2 Q D VDD VDD pmos w=1u l=0.13u
.ends
"""

INV = {"Y": "output", "A": "input"}
NAND = {"A": "input", "B": "input", "Y": "output"}
DFF = {"CLK": "input", "D": "input", "Q": "output"}


def cell(kind, directions, **connections):
    return {"hide_name": 1, "type": kind, "port_directions": directions,
            "connections": {pin: [bit] for pin, bit in connections.items()}}


def design():
    """A two-bit register behind a NAND and an inverter."""
    return {"modules": {"top": {
        "ports": {
            "clk": {"direction": "input", "bits": [2]},
            "a": {"direction": "input", "bits": [3, 4]},
            "q": {"direction": "output", "bits": [7, 8]},
            "y": {"direction": "output", "bits": [9]},
        },
        "cells": {
            "$abc$1": cell("kit_nand", NAND, A=3, B=4, Y=5),
            "$abc$2": cell("kit_inv", INV, A=5, Y=6),
            "$abc$3": cell("kit_inv", INV, A=6, Y=9),
            "state_reg": dict(cell("kit_dff", DFF, CLK=2, D=5, Q=7), hide_name=0),
            "$abc$5": cell("kit_dff", DFF, CLK=2, D=6, Q=8),
        },
        "netnames": {"nand_out": {"hide_name": 0, "bits": [5]}, "$tmp": {"hide_name": 1, "bits": [6]}},
    }}}


def run(tmp_path, netlist, kit=KIT):
    netlist_path = tmp_path / "net.json"
    kit_path = tmp_path / "kit.spice"
    output = tmp_path / "out.sp"
    netlist_path.write_text(netlist if isinstance(netlist, str) else json.dumps(netlist))
    kit_path.write_text(kit)
    code = writer.main([str(netlist_path), str(kit_path), str(output), "--top", "top"])
    return code, output


def convert(netlist):
    pins, devices = writer.read_kit(KIT)
    return writer.convert(netlist["modules"]["top"], pins, devices)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_kit_pins_and_devices():
    pins, devices = writer.read_kit(KIT)
    assert pins["kit_nand"] == ["B", "A", "Y", "VDD", "VSS"]
    assert pins["kit_dff"] == ["Q", "CLK", "D", "VDD", "VSS"]
    assert devices == {"kit_inv": 2, "kit_nand": 4, "kit_dff": 6}


def test_ports_flattened_lsb_first(tmp_path):
    code, output = run(tmp_path, design())
    assert code == 0
    text = output.read_text()
    assert ".subckt top clk a0 a1 q0 q1 y vdd vss" in text
    assert text.rstrip().endswith(".ends top")


def test_instances_follow_kit_pin_order():
    order, instances, devices = convert(design())
    lines = {" ".join(nodes + [kind]) for _, nodes, kind in instances}
    assert "a1 a0 nand_out vdd vss kit_nand" in lines
    assert "q0 clk nand_out vdd vss kit_dff" in lines
    assert "y n6 vdd vss kit_inv" in lines
    assert "xstate_reg" in {name for name, _, _ in instances}


def test_transistor_count():
    order, instances, devices = convert(design())
    assert len(instances) == 5
    assert devices == 4 + 2 * 2 + 2 * 6


def test_statistics_printed(tmp_path, capsys):
    code, _ = run(tmp_path, design())
    assert code == 0
    assert capsys.readouterr().out.split() == ["cells", "=", "5", "transistors", "=", "20"]


# ----------------------------------------------------------------------------
# Faults that must stop the writer
# ----------------------------------------------------------------------------

def broken(change):
    netlist = copy.deepcopy(design())
    change(netlist["modules"]["top"])
    return netlist


FAULTS = {
    "output wired to an input": lambda m: m["ports"]["y"].update(bits=[3]),
    "two outputs on one net": lambda m: m["ports"]["y"].update(bits=[7]),
    "constant on a port": lambda m: m["ports"]["y"].update(bits=["0"]),
    "constant on a cell input": lambda m: m["cells"]["$abc$2"]["connections"].update(A=["1"]),
    "unknown cell": lambda m: m["cells"]["$abc$2"].update(type="nokit_inv"),
    "missing input pin": lambda m: m["cells"]["$abc$1"]["connections"].pop("B"),
    "pin without direction": lambda m: m["cells"]["$abc$1"]["port_directions"].pop("B"),
    "pin the kit lacks": lambda m: m["cells"]["$abc$2"]["connections"].update(Z=[6]),
    "two drivers": lambda m: m["cells"]["$abc$3"]["connections"].update(Y=[6]),
    "floating input": lambda m: m["cells"]["$abc$2"]["connections"].update(A=[40]),
    "output driven by nothing": lambda m: m["cells"].pop("$abc$3"),
}


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_fault_fails(tmp_path, fault):
    with pytest.raises(writer.NetlistError):
        convert(broken(FAULTS[fault]))
    code, output = run(tmp_path, broken(FAULTS[fault]))
    assert code != 0
    assert not output.exists()


def test_garbled_json_fails(tmp_path):
    code, output = run(tmp_path, '{"modules": {"top": ')
    assert code != 0
    assert not output.exists()


def test_missing_top_fails(tmp_path):
    netlist = design()
    netlist["modules"]["other"] = netlist["modules"].pop("top")
    code, _ = run(tmp_path, netlist)
    assert code != 0


def test_missing_file_fails(tmp_path):
    code = writer.main([str(tmp_path / "absent.json"), str(tmp_path / "absent.spice"), str(tmp_path / "out.sp")])
    assert code != 0


def test_empty_kit_fails(tmp_path):
    code, _ = run(tmp_path, design(), kit="* nothing here\n")
    assert code != 0
