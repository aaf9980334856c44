"""Known-answer tests for the SPICE netlist of the synthesised sequencer."""

import json
from pathlib import Path

import pytest

from scripts import seq_netlist

CELLS = seq_netlist.kit_cells((Path(__file__).parent / "cases" / "seq_netlist_cells.spice").read_text())


def module(cells, ports=None):
    """A culvet_seq module with one bit per port, bits 2 up, in reversed declaration order."""
    if ports is None:
        ports = {name: {"direction": "output" if name.startswith(("vref", "replica", "boost", "trim1_q", "trim2_q"))
                        else "input", "bits": [2 + index]}
                 for index, name in enumerate(reversed(seq_netlist.PORTS))}
    return {"modules": {"culvet_seq": {"ports": ports, "cells": cells}}}


def inverter(a, y):
    return {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [a], "Y": [y]}}


def instances(text):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(".subckt culvet_seq_cells"))
    return lines[start], lines[start + 1:lines.index(".ends culvet_seq_cells")]


def test_ports_follow_the_declaration_and_pins_the_kit():
    # pd is bit 11 and vref_rdy bit 6 in the reversed order of module()
    text = seq_netlist.spice(module({"$u1": inverter(11, 40), "u2": inverter(40, 6)}), CELLS)
    header, lines = instances(text)
    assert header.split()[2:6] == ["VPWR", "VGND", "pd", "clk"]
    assert lines == ["X_u1 pd VGND VGND VPWR VPWR n40 sky130_fd_sc_hd__inv_1",
                     "Xu2 n40 VGND VGND VPWR VPWR vref_rdy sky130_fd_sc_hd__inv_1"]
    assert text.count(".subckt sky130_fd_sc_hd__inv_1 ") == 1
    assert "sky130_fd_sc_hd__conb_1" not in text


def test_bus_bits_and_open_pins():
    ports = module({})["modules"]["culvet_seq"]["ports"]
    ports["trim1"] = {"direction": "input", "bits": [50, 51, 52, 53]}
    tie = {"type": "sky130_fd_sc_hd__conb_1", "connections": {"HI": [52]}}
    _, lines = instances(seq_netlist.spice(module({"tie": tie}, ports), CELLS))
    assert lines == ["Xtie VGND VGND VPWR VPWR trim1_2 nc_tie_LO sky130_fd_sc_hd__conb_1"]


def test_constants_go_to_the_rails():
    _, lines = instances(seq_netlist.spice(module({"a": inverter("1", 40), "b": inverter("0", 41)}), CELLS))
    assert lines[0].split()[1] == "VPWR" and lines[1].split()[1] == "VGND"


@pytest.mark.parametrize("netlist, message", [
    (module({"a": {"type": "sky130_fd_sc_hd__nand9_1", "connections": {}}}), "no SPICE cell"),
    (module({"a": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [2], "Z": [3]}}}), "no pin Z"),
    (module({"a": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [2, 3]}}}), "2 bits"),
    (module({"a": inverter("x", 3)}), "undriven constant"),
    (module({}), "has no cells"),
    (module({"a": inverter(2, 3)}, ports={"pd": {"direction": "input", "bits": [2]}}), "not pd, clk"),
    ({"modules": {}}, "no module culvet_seq"),
])
def test_bad_netlists_fail(netlist, message):
    with pytest.raises(seq_netlist.NetlistError, match=message):
        seq_netlist.spice(netlist, CELLS)


def test_garbled_files_fail(tmp_path):
    (tmp_path / "bad.json").write_text("{ not json")
    (tmp_path / "cells.spice").write_text(".subckt sky130_fd_sc_hd__inv_1 A Y\nX0 A Y\n")
    assert seq_netlist.main([str(tmp_path / "bad.json"), str(tmp_path / "cells.spice"), str(tmp_path / "o")]) == 1
    (tmp_path / "good.json").write_text(json.dumps(module({"a": inverter(2, 3)})))
    assert seq_netlist.main([str(tmp_path / "good.json"), str(tmp_path / "cells.spice"), str(tmp_path / "o")]) == 1
    assert not (tmp_path / "o").exists()
