"""Known-answer tests for the load tracer and the report parsing of the flow bench."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from benches import flow
from benches.common.culvet_bench import BenchError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
LOADS = CASES / "flow_loads.spice"
STA_LOG = (CASES / "flow_sta.log").read_text()
DRC_REPORT = (CASES / "flow_route_drc.rpt").read_text()
ROUTE_LOG = (CASES / "flow_route.log").read_text()

# Hand figures in fF. nfet_01v8: 8.325 fF/um2 and 0.2449 fF/um of overlap on
# each side; pfet_01v8: 8.163 and 0.0525; nfet_g5v0d10v5: 2.977 and 0.2755.
SHIFTER_GATES = 2 * (8.3248 * 1 * 0.5 + 2 * 0.24491 * 1) + 8.1634 * 0.42 * 1 + 2 * 0.052489 * 0.42
THICK_GATE = 2.9768 * 0.42 * 20 + 2 * 0.27547 * 0.42


# Loads

def test_loads_of_a_known_fragment():
    loads = flow.sequencer_loads(LOADS, includes=())
    assert loads["replica_en"].gate_f * 1e15 == pytest.approx(SHIFTER_GATES, rel=1e-3)
    assert loads["replica_en"].wire_f * 1e15 == pytest.approx(2, rel=1e-9)
    assert loads["replica_en"].gates == 3
    assert loads["boost_en"].gate_f * 1e15 == pytest.approx(THICK_GATE, rel=1e-3)
    assert loads["vref_rdy"].total_f * 1e15 == pytest.approx(20, rel=1e-9)
    assert loads["vref_rdy"].gates == 0
    assert loads["trim1_q[0]"].total_f * 1e12 == pytest.approx(1, rel=1e-9)
    assert loads["trim1_q[1]"].total_f * 1e12 == pytest.approx(1, rel=1e-9)
    assert loads["trim2_q[3]"].total_f * 1e12 == pytest.approx(1, rel=1e-9)


@pytest.fixture
def schematic(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("\n".join((ROOT / "cells" / f"{cell}.spice").read_text()
                              for cell in ("culvet_lvlshift", "culvet_core", "culvet_boost", "culvet_seqhdr",
                                           "culvet_iso", "culvet_isoh")))
    return path


def test_loads_of_the_schematic_macro(schematic):
    """Each output drives one isolation gate, whose input wire is 2 fF."""
    nfet = 8.3248 * 0.42 * 1 + 2 * 0.24491 * 0.42
    low = nfet + 8.1634 * 0.42 * 1 + 2 * 0.052489 * 0.42
    high = nfet + 8.1634 * 0.84 * 1 + 2 * 0.052489 * 0.84
    loads = flow.sequencer_loads(schematic)
    for port in ("replica_en", "boost_en", "vref_rdy", "trim1_q[0]", "trim2_q[2]"):
        assert loads[port].gate_f * 1e15 == pytest.approx(low, rel=1e-3)
        assert loads[port].wire_f * 1e15 == pytest.approx(2, rel=1e-9)
        assert loads[port].gates == 2
    for port in ("trim1_q[3]", "trim2_q[3]"):
        assert loads[port].gate_f * 1e15 == pytest.approx(high, rel=1e-3)


def test_load_lines_are_in_picofarads():
    text = flow.load_sdc(flow.sequencer_loads(LOADS, includes=()), LOADS)
    assert "set_load 0.020000 [get_ports {vref_rdy}]" in text
    assert "set_load 1.000000 [get_ports {trim1_q[0]}]" in text
    assert text.splitlines()[0].startswith("# Written by benches/flow.py")


@pytest.mark.parametrize("old, new, message", [
    ("XP1 OUT IN VCCD", "XP1 IN OUT VCCD", "not only the gate"),
    ("sky130_fd_pr__pfet_01v8 w=0.42", "sky130_fd_pr__pfet_01v8_hvt w=0.42", "load is not known"),
    ("w=0.42 l=1", "w=0.42u l=1", "not a plain number"),
    ("w=0.42 l=1", "w={wp} l=1", "not a plain number"),
    ("XREN REN RENH VCCD VSS shifter", "XREN REN RENH VCCD VSS ghost", "load is not known"),
    ("crdy vref_rdy 0 20f", "crdy vref_rdy 0 twenty", "not a number"),
    ("crdy vref_rdy 0 20f", "crdy vref_rdy 0 -20f", "negative"),
    ("crdy vref_rdy 0 20f", "rrdy vref_rdy 0 1k", "load is not known"),
    ("crdy vref_rdy 0 20f", "", "drives nothing"),
    (".ends shifter", ".ends shifter\n.subckt shifter IN OUT VCCD VSS\n.ends shifter", "defined twice"),
    ("xseq vccd 0", "xseq2 vccd 0 pd culvet_seq_ana\nxseq vccd 0", "instances of culvet_seq_ana"),
])
def test_bad_netlist_fails(tmp_path, old, new, message):
    text = LOADS.read_text()
    assert old in text
    path = tmp_path / "bad.spice"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(BenchError, match=message):
        flow.sequencer_loads(path, includes=())


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError):
        flow.sequencer_loads(tmp_path / "none.spice", includes=())


@pytest.mark.parametrize("text, value", [("20f", 20e-15), ("5.4565e-16", 5.4565e-16), ("1p", 1e-12),
                                         ("2meg", 2e6), ("3", 3.0)])
def test_spice_numbers(text, value):
    assert flow.spice_number(text) == pytest.approx(value, rel=1e-12)


# Slack

def test_slack_of_a_known_log():
    assert flow.corner_slack(STA_LOG, "case") == {"setup": pytest.approx(4.180477), "hold": pytest.approx(0.456736)}


def test_negative_slack_keeps_its_sign():
    text = STA_LOG.replace("culvet_slack hold 0.456736", "culvet_slack hold -0.123400")
    assert flow.corner_slack(text, "case")["hold"] == pytest.approx(-0.1234)


@pytest.mark.parametrize("old, new", [
    ("culvet_slack hold 0.456736\n", ""),
    ("culvet_slack setup 4.180477\n", ""),
    ("culvet_slack hold 0.456736", "culvet_slack hold nan"),
    ("culvet_slack hold 0.456736", "culvet_slack hold INF"),
    ("culvet_slack setup 4.180477", "culvet_slack setup 1000000000000000019884624838656.000000"),
    ("culvet_slack hold 0.456736", "culvet_slack hold 0.45x"),
    ("culvet_slack hold 0.456736", "culvet_slack hold 0.456736\nculvet_slack hold 0.5"),
    ("culvet_unannotated 0", "culvet_unannotated 3"),
    ("culvet_unannotated 0\n", ""),
    ("Startpoint: loop_ok", "Warning: There is 1 unconstrained endpoint.\nStartpoint: loop_ok"),
    ("Startpoint: loop_ok", "[ERROR STA-0100] unsupported object type Port.\nStartpoint: loop_ok"),
])
def test_garbled_slack_fails(old, new):
    assert old in STA_LOG
    with pytest.raises(BenchError):
        flow.corner_slack(STA_LOG.replace(old, new), "case")


def test_empty_log_fails():
    with pytest.raises(BenchError):
        flow.corner_slack("", "case")


@pytest.mark.parametrize("slow, fast", [((4.2, 0.47), (4.8, 0.16)), ((4.8, 0.16), (4.2, 0.47))])
def test_worst_slack_in_both_orders(slow, fast):
    corners = {"slow": dict(zip(("setup", "hold"), slow)), "fast": dict(zip(("setup", "hold"), fast))}
    worst = flow.worst_slack(corners)
    assert worst["setup"][0] == pytest.approx(4.2)
    assert worst["hold"][0] == pytest.approx(0.16)
    assert worst["setup"][1] == ("slow" if slow[0] < fast[0] else "fast")
    assert worst["hold"][1] == ("slow" if slow[1] < fast[1] else "fast")


def test_worst_slack_keeps_negative_values():
    worst = flow.worst_slack({"slow": {"setup": -1.5, "hold": 0.2}, "fast": {"setup": 3.0, "hold": -0.01}})
    assert worst["setup"] == (-1.5, "slow")
    assert worst["hold"] == (-0.01, "fast")


def test_no_corner_fails():
    with pytest.raises(BenchError):
        flow.worst_slack({})


# Routing

def test_violations_of_a_known_report():
    assert flow.route_violations(DRC_REPORT, ROUTE_LOG, "case") == 3


def test_clean_route_with_an_empty_report():
    log = ROUTE_LOG.replace("Number of violations = 3.", "Number of violations = 0.")
    assert flow.route_violations("", log, "case") == 0


@pytest.mark.parametrize("report, log", [
    (DRC_REPORT, ROUTE_LOG.replace("Number of violations = 3.", "Number of violations = 0.")),
    ("", ROUTE_LOG),
    (DRC_REPORT, ROUTE_LOG.replace("[INFO DRT-0198] Complete detail routing.\n", "")),
    (DRC_REPORT, ""),
    (DRC_REPORT.replace("\tsrcs:", "garbage:", 1), ROUTE_LOG),
])
def test_inconsistent_route_reports_fail(report, log):
    with pytest.raises(BenchError):
        flow.route_violations(report, log, "case")


# Whole bench

def test_missing_flow_reports_fail(tmp_path, monkeypatch, schematic):
    monkeypatch.setattr(flow, "run", lambda command, log, folder, environment=None: "")
    with pytest.raises(BenchError, match="no such file"):
        flow.measure(tmp_path, schematic)


def test_failing_command_fails(tmp_path):
    with pytest.raises(BenchError, match="exited with 1"):
        flow.run(["false"], tmp_path / "false.log", tmp_path)


def test_bench_without_environment_exits_non_zero(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "flow.py")], cwd=tmp_path, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "=" not in done.stdout
