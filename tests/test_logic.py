"""Tests of the logic bench's reading of the testbench output, and of the reset test in Icarus."""

import subprocess
import sys
import types
from pathlib import Path

import pytest

from benches import logic
from benches.common import culvet_bench as bench
from benches.common.culvet_bench import BenchError

CASES = Path(__file__).parent / "cases"


def case_text(name):
    return (CASES / name).read_text()


# Model bench output

def test_bench_output_counts_failing_cases():
    cases, failing = logic.parse_bench(case_text("logic_bench_good.txt"))
    assert cases == 4
    assert failing == ["FAIL pd_in_tail: VREF_RDY rose after 3 kick, 7 boost and 1 tail periods, "
                       "at 4440.308 us (2 failed checks)"]


def test_bench_output_all_passing():
    text = "PASS power_on\nPASS wake_up\nlogic_cases = 2\nlogic_failures = 0\n"
    assert logic.parse_bench(text) == (2, [])


@pytest.mark.parametrize("name, message", [
    ("logic_bench_truncated.txt", "does not end with logic_failures"),
    ("logic_bench_garbled.txt", "unparsed line"),
    ("logic_bench_miscount.txt", "2 failing cases, logic_failures is 1"),
])
def test_bench_output_rejected(name, message):
    with pytest.raises(BenchError, match=message):
        logic.parse_bench(case_text(name))


def test_bench_output_without_figure_is_no_zero():
    text = "PASS power_on\nPASS wake_up\nlogic_cases = 2\n"
    with pytest.raises(BenchError, match="logic_failures"):
        logic.parse_bench(text)
    with pytest.raises(BenchError):
        logic.parse_bench("")


def test_bench_output_rejects_repeats_and_strays():
    with pytest.raises(BenchError, match="reported twice"):
        logic.parse_bench("PASS wake_up\nPASS wake_up\nlogic_cases = 2\nlogic_failures = 0\n")
    with pytest.raises(BenchError, match="printed twice"):
        logic.parse_bench("PASS wake_up\nlogic_failures = 0\nlogic_cases = 1\nlogic_failures = 0\n")
    with pytest.raises(BenchError, match="unparsed line"):
        logic.parse_bench("PASS wake_up\nVCD info: dumpfile\nlogic_cases = 1\nlogic_failures = 0\n")
    with pytest.raises(BenchError, match="1 cases reported"):
        logic.parse_bench("PASS wake_up\nlogic_cases = 25\nlogic_failures = 0\n")


# Reset test output

def test_reset_output_sums_unknown_bits():
    trials, unknowns, failures, listed = logic.parse_reset(case_text("logic_reset_good.txt"))
    assert (trials, unknowns, failures) == (16, 9, 2)
    assert len(listed) == 4


@pytest.mark.parametrize("name, message", [
    ("logic_reset_truncated.txt", "does not end with logic_reset_unknowns"),
    ("logic_reset_miscount.txt", "9 unknown bits listed, logic_reset_unknowns is 0"),
    ("logic_reset_garbled.txt", "logic_reset_unknowns"),
])
def test_reset_output_rejected(name, message):
    with pytest.raises(BenchError, match=message):
        logic.parse_reset(case_text(name))


# The command, with Icarus and the model fit stood in for

def fake_runs(monkeypatch, tmp_path, bench_text, reset_texts, params_folder=None):
    model = types.ModuleType("benches.model")
    params = (params_folder or tmp_path) / "culvet_model_params.svh"

    def fit_corner(folder):
        params.write_text("// fitted\n")
        return str(params)

    model.fit_corner = fit_corner
    monkeypatch.setitem(sys.modules, "benches.model", model)
    monkeypatch.setattr(logic, "build", lambda folder, top, sources, options=(): Path(folder) / f"{top}.vvp")
    outputs = {"culvet_seq_tb": bench_text, "reset_tb_unknown": reset_texts[0], "reset_tb_random": reset_texts[1]}
    monkeypatch.setattr(logic, "simulate", lambda image, name, plusargs: outputs[name])
    return bench.Corner(tmp_path, None, None, 1.8, 1.8, 27.0)


def reset_output(failures, unknown_bits):
    lines = [f"FAIL reset_trial_{number} (state random, inputs random): just after PD: outputs 1, reset values 0"
             for number in range(1, failures + 1)]
    if unknown_bits:
        lines.append(f"UNKNOWN reset_trial_0 (state unknown, inputs unknown): {unknown_bits} output bits, first x")
    lines += ["logic_reset_trials = 16", f"logic_reset_failures = {failures}", f"logic_reset_unknowns = {unknown_bits}"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("first, second", [((2, 0), (0, 3)), ((0, 3), (2, 0))])
def test_figures_add_both_reset_runs(monkeypatch, tmp_path, first, second):
    corner = fake_runs(monkeypatch, tmp_path, case_text("logic_bench_good.txt"),
                       [reset_output(*first), reset_output(*second)])
    figures = logic.measure(corner, {"SIGNOFF_CORNER": "tt"})
    assert figures == {"failures": 3, "reset_unknowns": 3, "cases": 4, "reset_trials": 32}


def test_parameters_outside_the_run_folder_rejected(monkeypatch, tmp_path):
    corner = fake_runs(monkeypatch, tmp_path / "run", case_text("logic_bench_good.txt"),
                       [reset_output(0, 0), reset_output(0, 0)], params_folder=tmp_path)
    corner.folder.mkdir()
    with pytest.raises(BenchError, match="not in the run folder"):
        logic.measure(corner, {"SIGNOFF_CORNER": "tt"})


def test_corner_name_required(monkeypatch, tmp_path):
    corner = fake_runs(monkeypatch, tmp_path, "", ["", ""])
    with pytest.raises(BenchError, match="SIGNOFF_CORNER"):
        logic.measure(corner, {})


# Reset test in Icarus

def run_reset_test(tmp_path, sequencer):
    image = logic.build(tmp_path, "reset_tb", [sequencer, logic.RESET_BENCH])
    return [logic.parse_reset(logic.simulate(image, f"reset_tb_{start}", [f"+seed={seed}", f"+start_inputs={start}"]))
            for seed, start in logic.RESET_RUNS]


def test_reset_test_on_the_sequencer(tmp_path):
    for trials, unknowns, failures, listed in run_reset_test(tmp_path, logic.SEQUENCER):
        assert (trials, unknowns, failures, listed) == (16, 0, 0, [])


def test_reset_test_finds_a_flop_without_reset(tmp_path):
    # boost_en without its reset stays unknown in the trial from time 0 and
    # keeps a random one through PD in the others.
    text = logic.SEQUENCER.read_text()
    cut = text.replace("            boost_en   <= 1'b0;\n        end else begin", "        end else begin")
    assert cut != text
    sequencer = tmp_path / "culvet_seq.sv"
    sequencer.write_text(cut)
    runs = run_reset_test(tmp_path, sequencer)
    assert [run[1] for run in runs] == [1, 1]
    assert all(run[2] > 0 for run in runs)


def test_reset_test_needs_its_arguments(tmp_path):
    image = logic.build(tmp_path, "reset_tb", [logic.SEQUENCER, logic.RESET_BENCH])
    with pytest.raises(BenchError, match="vvp exited"):
        logic.simulate(image, "reset_tb", [])
    done = subprocess.run(["vvp", "-n", str(image), "+seed=1", "+start_inputs=maybe"], capture_output=True, text=True)
    assert done.returncode != 0
