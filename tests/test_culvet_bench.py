"""Known-answer tests for the shared code of the command benches."""

import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches.common import culvet_bench as bench
from benches.common.culvet_bench import BenchError

CASES = Path(__file__).parent / "cases"
VCCD = 1.8
US = 1e-6


def write_table(path, columns):
    """Write columns the way wrdata does with wr_singlescale and wr_vecnames."""
    names = list(columns)
    rows = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = [" " + " ".join(f"{name:<20}" for name in names)]
    lines += [" " + " ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def trim_columns(code1, code2, rows):
    columns = {}
    for array, code in ((1, code1), (2, code2)):
        for bit, level in enumerate(bench.code_bits(code)):
            columns[f"v(t{array}_{bit})"] = np.full(rows, level * VCCD)
    return columns


def write_search(folder, array, slope_ppm, other_code, current=5e-9, candidates=None):
    """The files of a search whose output has the TC slope_ppm(code), centred on 35 C: the scan of
    every code, and whole sweeps of the candidates (by default the codes of least |slope|, lower first)."""
    if candidates is None:
        candidates = sorted(bench.CODES, key=lambda code: (abs(slope_ppm(code)), code))[:bench.CANDIDATES]
    codes_of = (lambda code: (code, other_code)) if array == 1 else (lambda code: (other_code, code))
    for code in bench.CODES:
        files = [(bench.scan_file(array, code), np.array(bench.SCAN_TEMPERATURES)),
                 (bench.table_file(array, code), np.array([bench.TABLE_TEMPERATURE]))]
        if code in candidates:
            files.append((bench.sweep_file(array, code), bench.TEMPERATURES))
        for name, temp in files:
            ramp = 1 + slope_ppm(code) * 1e-6 * (temp - 35)
            columns = {"temp-sweep": temp, "v(vref1)": 0.28 * ramp, "v(vref2)": 0.58 * ramp,
                       "i(vdd)": np.full(len(temp), -current)}
            write_table(Path(folder) / name, columns | trim_columns(*codes_of(code), len(temp)))


# Trim codes

def test_code_bits_bit_zero_first():
    assert bench.code_bits(8) == [0, 0, 0, 1]
    assert bench.code_bits(5) == [1, 0, 1, 0]
    with pytest.raises(BenchError, match="outside"):
        bench.code_bits(16)


def test_trim_code_from_levels():
    columns = trim_columns(13, 6, 3)
    assert bench.trim_code(columns, 1, VCCD) == 13
    assert bench.trim_code(columns, 2, VCCD) == 6


def test_trim_code_rejects_middle_level():
    columns = trim_columns(8, 8, 3)
    columns["v(t1_2)"][1] = 0.5 * VCCD
    with pytest.raises(BenchError, match="between logic levels"):
        bench.trim_code(columns, 1, VCCD)


def test_trim_code_rejects_change_within_table():
    columns = trim_columns(8, 8, 3)
    columns["v(t2_0)"][2] = VCCD
    with pytest.raises(BenchError, match="changed"):
        bench.trim_code(columns, 2, VCCD)


def test_dc_circuit_holds_codes():
    text = bench.dc_circuit(1.8, 1.6, trim1=5, trim2=12)
    assert "vt1_0 t1_0_drive 0 1.6\nrt1_0 t1_0_drive t1_0 1k" in text
    assert "vt1_1 t1_1_drive 0 0\n" in text
    assert "vt2_3 t2_3_drive 0 1.6\n" in text
    assert "vt2_0 t2_0_drive 0 0\n" in text
    assert "vpd pd_drive 0 0\n" in text
    assert text.endswith(bench.include("macro.inc"))


def test_host_codes_on_the_sequencer_pins():
    lines = bench.held_codes(1.6, 5, 12, prefix="trim")
    assert lines[0] == "vtrim1_0 trim1_0_drive 0 1.6\nrtrim1_0 trim1_0_drive trim1_0 1k"
    assert "vtrim1_1 trim1_1_drive 0 0\nrtrim1_1 trim1_1_drive trim1_1 1k" in lines
    assert "vtrim2_3 trim2_3_drive 0 1.6\nrtrim2_3 trim2_3_drive trim2_3 1k" in lines
    assert len(lines) == 8


# Shared include files

def test_include_fills_root():
    text = bench.include("macro.inc")
    assert "$ROOT" not in text
    assert f".include {bench.ROOT}/cells/culvet_analog.spice" in text
    assert f'sim_args=["{bench.ROOT}/build/rtl/culvet_seq.vvp"]' in bench.include("sequencer.inc")


def test_include_missing_file_fails():
    with pytest.raises(BenchError, match="no_such.inc"):
        bench.include("no_such.inc")


def device_lines(text):
    return [line for line in bench.logical_lines(text) if line[:1].lower() in ("x", "m", "c", "r", "v", "a")]


def test_macro_include_puts_macro_before_loads():
    devices = [line.split()[0] for line in device_lines(bench.include("macro.inc"))]
    assert devices == ["xdut", "xcap1", "xcap2", "xnext1", "xnext2"]


def test_load_transistors_have_junction_areas():
    for line in device_lines(bench.include("macro.inc")):
        if "nfet" in line or "pfet" in line:
            for key in ("ad=", "as=", "pd=", "ps="):
                assert key in line


DECKS = sorted((bench.ROOT / "benches").glob("*.sp"))
OLD_NETS = re.compile(r"\b(t[12][0-3]|trim[12][0-3]|boost_en|replica_en|rdy)\b", re.IGNORECASE)


@pytest.mark.parametrize("deck", DECKS, ids=lambda path: path.name)
def test_deck_shares_the_macro(deck):
    text = deck.read_text()
    assert ".include $ROOT/benches/common/macro.inc" in text
    assert not re.search(r"culvet_analog|sky130_fd_pr__|\.nodeset", text, re.IGNORECASE)
    assert not OLD_NETS.search(text)


@pytest.mark.parametrize("deck", DECKS, ids=lambda path: path.name)
def test_sequencer_follows_macro(deck):
    text = deck.read_text()
    if "sequencer.inc" in text:
        assert text.index("common/macro.inc") < text.index("common/sequencer.inc")


def test_command_benches_share_the_macro():
    for script in ("wakeup.py", "pd.py"):
        text = (bench.ROOT / "benches" / script).read_text()
        assert not re.search(r"sky130_fd_pr__|\.nodeset|culvet_seq_ana", text)


# Supply current by leaf

def test_split_supply_brings_out_each_leaf():
    cell, leaves = bench.split_supply((CASES / "split_cell.spice").read_text(), "pair", "VDD")
    assert leaves == ["xa", "xb"]
    lines = cell.splitlines()
    assert lines[0] == ".subckt pair_split IN OUT VCCD VDD VSS VDD_XA VDD_XB"
    assert "XA IN MID VCCD VDD_XA VSS stage" in lines
    assert "XB MID OUT VCCD VDD_XB VSS stage gain=2" in lines
    assert "XC OUT VDDX VSS tap" in lines
    assert "CW OUT VSS 1f" in lines
    assert lines[-1] == ".ends pair_split"
    assert not any("XN" in line for line in lines)


def test_split_supply_other_supply():
    _, leaves = bench.split_supply((CASES / "split_cell.spice").read_text(), "pair", "VSS")
    assert leaves == ["xa", "xb", "xc"]


@pytest.mark.parametrize("text, message", [
    ("* nothing\n", "no subcircuit pair"),
    (".subckt pair A VDD\nXA A VDD leaf\n", "no .ends"),
    (".subckt pair A VDD\nXA A VSS leaf\n.ends\n", "connects to VDD"),
    (".subckt pair A VDD\n.subckt leaf B\n.ends\n.ends\n", "definition of its own"),
    (".subckt pair A VDD\nXA A VDD leaf\n.ends\n.subckt pair A VDD\n.ends\n", "twice"),
])
def test_split_supply_rejects(text, message):
    with pytest.raises(BenchError, match=message):
        bench.split_supply(text, "pair", "VDD")


def test_split_supply_of_the_macro():
    text = bench.source_text(bench.ANALOG)
    cell, leaves = bench.split_supply(text, "culvet_analog", "VDD")
    instances = [line.split()[0].lower() for line in bench.logical_lines(text) if line[:1].lower() == "x"]
    assert leaves and set(leaves) <= set(instances)
    assert len(device_lines(cell)) == len(device_lines(text))


def test_split_instance_adds_nets():
    text = "vdd vdd 0 1.8\nxdut a b\n+ vdd 0 pair\nxcap a 0 cap w=1"
    split = bench.split_instance(text, "xdut", "pair", ["vdd_xa", "vdd_xb"])
    assert split.splitlines() == ["vdd vdd 0 1.8", "xdut a b vdd 0 vdd_xa vdd_xb pair_split", "xcap a 0 cap w=1"]


@pytest.mark.parametrize("text, message", [
    ("xcap a 0 cap", "0 lines"),
    ("xdut a pair\nxdut b pair", "2 lines"),
    ("xdut a other", "not an instance of pair"),
])
def test_split_instance_rejects(text, message):
    with pytest.raises(BenchError, match=message):
        bench.split_instance(text, "xdut", "pair", ["n"])


def test_search_order_breaks_ties_as_best_code():
    for first in bench.CODES:
        for second in bench.CODES:
            if first != second:
                ahead = min(first, second, key=bench.SEARCH_ORDER.index)
                assert bench.best_code({first: 10.0, second: 10.0}) == ahead


# Operating point checks

def test_check_running_passes_working_point():
    bench.check_running([3e-9, 50e-9], [0.279, 0.284], 1e-9, "sweep")


@pytest.mark.parametrize("current, vref1, message", [
    ([3e-9, 0.05e-9], [0.28, 0.28], "zero-current"),
    ([3e-9, 3e-9], [0.28, 0.02], "zero-current"),
    ([3e-9, 400e-6], [0.28, 0.92], "high-current"),
])
def test_check_running_rejects_wrong_state(current, vref1, message):
    with pytest.raises(BenchError, match=message):
        bench.check_running(current, vref1, 0.1e-9, "sweep")


def test_check_running_passes_live_vref2():
    bench.check_running([3e-9, 280e-9], [0.25, 0.29], 0.1e-9, "sweep", vref2=[0.45, 0.649],
                        most_current=bench.MOST_CORE_CURRENT)


def test_check_running_rejects_dead_vref2():
    with pytest.raises(BenchError, match="dead"):
        bench.check_running([3e-9, 0.2e-9], [0.25, 0.21], 0.1e-9, "sweep", vref2=[0.5, 0.05])


# The kick-latched state seen at ss, 0 C, 1.95 V: VREF1 inside its window
@pytest.mark.parametrize("current, vref2, most_current", [
    ([20e-9, 20e-9], [0.55, 0.883], None),
    ([20e-9, 776e-9], [0.55, 0.6], bench.MOST_CORE_CURRENT),
])
def test_check_running_rejects_latched_kick(current, vref2, most_current):
    with pytest.raises(BenchError, match="latched"):
        bench.check_running(current, [0.28, 0.333], 0.1e-9, "sweep", vref2=vref2, most_current=most_current)


# Trim search

@pytest.mark.parametrize("best, sign", [(3, 1), (3, -1), (12, 1), (12, -1)])
def test_search_finds_flattest_code(tmp_path, best, sign):
    write_search(tmp_path, 1, lambda code: sign * (20 * (code - best) + 3), bench.DEFAULT_CODE)
    found = bench.read_search(tmp_path, 1, "vref1", VCCD, bench.DEFAULT_CODE)
    assert found.code == best
    assert sorted(found.tc_ppm) == [best - 1, best, best + 1]
    assert found.tc_ppm[best] == pytest.approx(3, rel=1e-6)
    assert found.tc_ppm[best + 1] == pytest.approx(23, rel=1e-6)
    assert found.tc_ppm[best - 1] == pytest.approx(17, rel=1e-6)
    assert found.change[best + 2] == pytest.approx(43e-6 * 70, rel=1e-3)


def test_search_of_second_array_reads_vref2(tmp_path):
    write_search(tmp_path, 2, lambda code: 40 * abs(code - 9) + 5, 11)
    found = bench.read_search(tmp_path, 2, "vref2", VCCD, 11)
    assert found.code == 9
    assert found.tc_ppm[9] == pytest.approx(5, rel=1e-6)


def test_search_picks_by_box_tc_among_candidates(tmp_path):
    # the three swept codes need not be in the order of their TC
    write_search(tmp_path, 1, lambda code: 10 * (code - 7) + 4, 8, candidates=(6, 7, 8))
    assert bench.read_search(tmp_path, 1, "vref1", VCCD, 8).code == 7


def test_search_rejects_missing_scan(tmp_path):
    write_search(tmp_path, 1, lambda code: code + 1, 8)
    (tmp_path / bench.scan_file(1, 7)).unlink()
    with pytest.raises(BenchError, match="no such file"):
        bench.read_search(tmp_path, 1, "vref1", VCCD, 8)


def test_search_rejects_missing_table_point(tmp_path):
    write_search(tmp_path, 1, lambda code: code + 1, 8)
    (tmp_path / bench.table_file(1, 12)).unlink()
    with pytest.raises(BenchError, match="no such file"):
        bench.read_search(tmp_path, 1, "vref1", VCCD, 8)


def test_search_rejects_missing_candidate(tmp_path):
    write_search(tmp_path, 1, lambda code: 10 * (code - 6), 8)
    (tmp_path / bench.sweep_file(1, 5)).unlink()
    with pytest.raises(BenchError, match="2 whole sweeps of TRIM1, not 3"):
        bench.read_search(tmp_path, 1, "vref1", VCCD, 8)


def test_search_rejects_wrong_candidates(tmp_path):
    write_search(tmp_path, 1, lambda code: 10 * (code - 6), 8, candidates=(6, 7, 8))
    with pytest.raises(BenchError, match="code 5 changes less"):
        bench.read_search(tmp_path, 1, "vref1", VCCD, 8)


def test_search_rejects_garbled_sweep(tmp_path):
    write_search(tmp_path, 1, lambda code: code + 1, 8)
    path = tmp_path / bench.sweep_file(1, 0)
    path.write_text(path.read_text() + " Warning: singular matrix\n")
    with pytest.raises(BenchError, match="fields"):
        bench.read_search(tmp_path, 1, "vref1", VCCD, 8)


def test_search_rejects_zero_state(tmp_path):
    write_search(tmp_path, 1, lambda code: code + 1, 8)
    write_search(tmp_path, 1, lambda code: code + 1, 8, current=0.01e-9)
    with pytest.raises(BenchError, match="zero-current"):
        bench.read_search(tmp_path, 1, "vref1", VCCD, 8)


def test_search_rejects_wrong_code(tmp_path):
    write_search(tmp_path, 1, lambda code: code + 1, 8)
    (tmp_path / bench.scan_file(1, 3)).write_text((tmp_path / bench.scan_file(1, 5)).read_text())
    with pytest.raises(BenchError, match="TRIM1 is 5, not 3"):
        bench.read_search(tmp_path, 1, "vref1", VCCD, 8)


def test_search_rejects_other_array_off_its_code(tmp_path):
    write_search(tmp_path, 2, lambda code: code + 1, 6)
    with pytest.raises(BenchError, match="TRIM1 is 6, not 7"):
        bench.read_search(tmp_path, 2, "vref2", VCCD, 7)


def test_search_rejects_short_sweep(tmp_path):
    write_search(tmp_path, 1, lambda code: code + 1, 8)
    path = tmp_path / bench.sweep_file(1, 0)
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(BenchError, match="0 to 70 C in 5 C steps"):
        bench.read_search(tmp_path, 1, "vref1", VCCD, 8)


def test_search_rejects_scan_off_its_temperatures(tmp_path):
    write_search(tmp_path, 1, lambda code: code + 1, 8)
    path = tmp_path / bench.scan_file(1, 9)
    path.write_text(path.read_text().replace("7.000000000000e+01", "6.500000000000e+01"))
    with pytest.raises(BenchError, match="0 C and 70 C"):
        bench.read_search(tmp_path, 1, "vref1", VCCD, 8)


def test_table_garbled_case():
    with pytest.raises(BenchError, match="fields"):
        bench.table(CASES / "garbled.txt", ["v(vref1)"])


# Replica offset

def test_offset_sign_and_size():
    assert bench.offset_pct(0.2846, 0.28) == pytest.approx(1.642857, rel=1e-6)
    assert bench.offset_pct(0.28, 0.2846) == pytest.approx(-1.616304, rel=1e-6)
    with pytest.raises(BenchError, match="not positive"):
        bench.offset_pct(0.28, 0.0)


# Wake-up figures

FINAL1, FINAL2 = 0.28, 0.58
PD_FALL = 20 * US
BOOST = 162.5 * US
LOOP_OK = 61 * US
READY = 437 * US
EDGE = 20e-9


def pulse(t, start, stop=math.inf):
    """VCCD from start to stop with 20 ns edges centred on both times."""
    rise = np.clip((t - start) / EDGE + 0.5, 0, 1)
    fall = np.clip((stop - t) / EDGE + 0.5, 0, 1) if math.isfinite(stop) else 1
    return VCCD * np.minimum(rise, fall)


def wakeup_record(tau1, tau2, ready_pulses):
    """PD falls at 20 us, and each output jumps to half its final value and then settles exponentially."""
    t = np.arange(0, 1000 * US + US / 4, 0.5 * US)
    after = np.clip(t - PD_FALL, 0, None)
    running = t > PD_FALL
    return {
        "time": t,
        "v(pd)": VCCD - pulse(t, PD_FALL),
        "v(seq_t1_3)": pulse(t, PD_FALL + 0.1 * US),
        "v(vref1)": np.where(running, FINAL1 * (1 - 0.5 * np.exp(-after / tau1)), 0.0),
        "v(vref2)": np.where(running, FINAL2 * (1 - 0.5 * np.exp(-after / tau2)), 0.0),
        "v(vref_rdy)": sum((pulse(t, *times) for times in ready_pulses), np.zeros_like(t)),
        "v(ben)": pulse(t, BOOST, 315 * US),
        "v(loop_ok)": pulse(t, LOOP_OK),
    }


def settle_after_pd(tau):
    """Time after PD at which 0.5 exp(-t / tau) falls to 1 %."""
    return tau * math.log(50)


def test_wakeup_loop_ok_time():
    figures = bench.wakeup_figures(wakeup_record(50 * US, 40 * US, [(READY,)]), FINAL1, FINAL2, VCCD)
    assert figures["loop_ok_us"] == pytest.approx((LOOP_OK - PD_FALL) / US, abs=0.01)


@pytest.mark.parametrize("tau1, tau2", [(50 * US, 40 * US), (40 * US, 50 * US)])
def test_wakeup_ready_last(tau1, tau2):
    figures = bench.wakeup_figures(wakeup_record(tau1, tau2, [(READY,)]), FINAL1, FINAL2, VCCD)
    later = PD_FALL + settle_after_pd(max(tau1, tau2))
    assert figures["wakeup_us"] == pytest.approx(417, abs=0.01)
    assert figures["rdy_margin_us"] == pytest.approx((READY - later) / US, abs=0.2)
    assert figures["rdy_edges"] == 1
    boost_value = 1 - 0.5 * math.exp(-(BOOST - PD_FALL) / tau1)
    assert figures["vref1_at_boost_pct"] == pytest.approx(100 * boost_value, abs=0.001)


@pytest.mark.parametrize("tau1, tau2", [(120 * US, 60 * US), (60 * US, 120 * US)])
def test_wakeup_output_last(tau1, tau2):
    figures = bench.wakeup_figures(wakeup_record(tau1, tau2, [(300 * US,)]), FINAL1, FINAL2, VCCD)
    later = settle_after_pd(max(tau1, tau2))
    assert figures["wakeup_us"] == pytest.approx(later / US, abs=0.2)
    assert figures["rdy_margin_us"] == pytest.approx((300 * US - PD_FALL - later) / US, abs=0.2)
    assert figures["rdy_margin_us"] < 0


def test_wakeup_counts_glitch():
    record = wakeup_record(50 * US, 40 * US, [(100 * US, 102 * US), (READY,)])
    figures = bench.wakeup_figures(record, FINAL1, FINAL2, VCCD)
    assert figures["rdy_edges"] == 3
    assert figures["rdy_margin_us"] == pytest.approx((100 * US - PD_FALL - settle_after_pd(50 * US)) / US, abs=0.2)


def test_wakeup_against_dc_final():
    record = wakeup_record(50 * US, 40 * US, [(READY,)])
    with pytest.raises(BenchError, match="v\\(vref1\\) against the DC value 290.00 mV: not settled"):
        bench.wakeup_figures(record, 0.29, FINAL2, VCCD)


def test_wakeup_without_ready():
    with pytest.raises(BenchError, match="no rising edge"):
        bench.wakeup_figures(wakeup_record(50 * US, 40 * US, []), FINAL1, FINAL2, VCCD)


def test_wakeup_without_sequencer():
    record = wakeup_record(50 * US, 40 * US, [(READY,)])
    record["v(seq_t1_3)"] = np.zeros_like(record["time"])
    with pytest.raises(BenchError, match="sequencer is not running"):
        bench.wakeup_figures(record, FINAL1, FINAL2, VCCD)


def test_wakeup_code_high_only_before_pd_falls():
    record = wakeup_record(50 * US, 40 * US, [(READY,)])
    record["v(seq_t1_3)"] = VCCD - pulse(record["time"], PD_FALL)
    with pytest.raises(BenchError, match="sequencer is not running"):
        bench.wakeup_figures(record, FINAL1, FINAL2, VCCD)


def test_wakeup_without_pd_fall():
    record = wakeup_record(50 * US, 40 * US, [(READY,)])
    record["v(pd)"] = np.full_like(record["time"], VCCD)
    with pytest.raises(BenchError, match="PD never falls"):
        bench.wakeup_figures(record, FINAL1, FINAL2, VCCD)


# Settings

def test_corner_needs_every_setting(tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                   "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_VDD": "1.5",
                   "SIGNOFF_VCCD": "1.6", "SIGNOFF_TEMP": "0"}
    corner = bench.Corner.from_environment(environment)
    assert (corner.vdd, corner.vccd, corner.temp) == (1.5, 1.6, 0.0)
    with pytest.raises(BenchError, match="not a number"):
        bench.Corner.from_environment(environment | {"SIGNOFF_VDD": "1.8V"})
    with pytest.raises(BenchError, match="SIGNOFF_TEMP is not set"):
        bench.Corner.from_environment({key: value for key, value in environment.items() if key != "SIGNOFF_TEMP"})


def test_codes_from_environment():
    assert bench.codes_from_environment((15, 15), {}) == (15, 15)
    assert bench.codes_from_environment((15, 15), {"SIGNOFF_TRIM1": "3.0"}) == (3, 15)
    assert bench.codes_from_environment((8, 8), {"SIGNOFF_TRIM2": "0", "SIGNOFF_TRIM1": "12"}) == (12, 0)
    with pytest.raises(BenchError, match="outside"):
        bench.codes_from_environment((8, 8), {"SIGNOFF_TRIM1": "16"})
    with pytest.raises(BenchError, match="outside"):
        bench.codes_from_environment((8, 8), {"SIGNOFF_TRIM2": "2.5"})
    with pytest.raises(BenchError, match="not a number"):
        bench.codes_from_environment((8, 8), {"SIGNOFF_TRIM1": "high"})


# Room point after a search

def write_room(folder, code1, code2, current=5e-9, vref1=0.28):
    columns = {"v(vref1)": [vref1], "v(vref2)": [0.56], "i(vdd)": [-current]}
    write_table(Path(folder) / "room.txt", columns | trim_columns(code1, code2, 1))


def test_room_point_reads_live_point(tmp_path):
    write_room(tmp_path, 5, 9)
    values = bench.room_point(tmp_path, VCCD, (5, 9))
    assert values["v(vref1)"][0] == pytest.approx(0.28)


def test_room_point_rejects_other_codes(tmp_path):
    write_room(tmp_path, 9, 5)
    with pytest.raises(BenchError, match="codes"):
        bench.room_point(tmp_path, VCCD, (5, 9))


def test_room_point_rejects_zero_current_state(tmp_path):
    write_room(tmp_path, 5, 9, current=0.05e-9, vref1=0.01)
    with pytest.raises(BenchError, match="zero-current"):
        bench.room_point(tmp_path, VCCD, (5, 9))


def test_room_point_missing_file_fails(tmp_path):
    with pytest.raises(BenchError):
        bench.room_point(tmp_path, VCCD, (5, 9))


def test_search_reads_falling_sweeps(tmp_path):
    write_search(tmp_path, 1, lambda code: 40 * (code - 6), bench.DEFAULT_CODE)
    for code in (5, 7):
        path = tmp_path / bench.sweep_file(1, code)
        lines = path.read_text().splitlines()
        path.write_text("\n".join([lines[0], *reversed(lines[1:])]) + "\n")
    found = bench.read_search(tmp_path, 1, "vref1", VCCD, bench.DEFAULT_CODE)
    assert found.code == 6
    assert found.tc_ppm[7] == pytest.approx(found.tc_ppm[5], rel=1e-6)


def test_search_control_points():
    lines = [line.strip() for line in bench.search_control(VCCD).splitlines()]
    assert lines.count("dc temp 0 70 70") == 32
    assert lines.count("dc temp 25 25 1") == 32
    assert lines.count("dc temp 0 70 5") == 2
    assert lines.count(f"while const.rank < {bench.CANDIDATES}") == 2


def mock_search_deck(best1, best2):
    """A deck whose outputs are sources with a TC linear in the code, for the search's control lines."""
    code = {array: "(" + " + ".join(f"{1 << bit}*v(t{array}_{bit})/{VCCD:g}" for bit in range(4)) + ")"
            for array in (1, 2)}
    lines = ["* mock trim search", f"vdd vdd 0 {VCCD:g}", "rload vdd 0 1e8",
             *bench.held_codes(VCCD),
             f"bv1 vref1 0 V = 0.28*(1 + ({code[1]} - {best1})*2e-5*(temper - 35) + 1e-7*(temper - 35)**2)",
             f"bv2 vref2 0 V = 0.58*(1 + ({code[2]} - {best2})*2e-5*(temper - 35) + 3e-6*{code[1]})",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             bench.search_control(VCCD), bench.room_control(), ".endc", ".end", ""]
    return "\n".join(lines)


@pytest.mark.parametrize("best1, best2", [(5.3, 10.6), (0.2, 14.9), (8.0, 7.6)])
def test_search_control_runs_in_ngspice(tmp_path, best1, best2):
    (tmp_path / "mock.sp").write_text(mock_search_deck(best1, best2))
    done = subprocess.run(["ngspice", "-b", "mock.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0
    printed = done.stdout + done.stderr
    assert not bench.NGSPICE_FAILURE.search(printed), printed
    first = bench.read_search(tmp_path, 1, "vref1", VCCD, bench.DEFAULT_CODE)
    second = bench.read_search(tmp_path, 2, "vref2", VCCD, first.code)
    assert first.code == round(best1)
    assert second.code == round(best2)
    bench.room_point(tmp_path, VCCD, (first.code, second.code))
