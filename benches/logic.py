"""Sequencer bench around the real-number model, and the sequencer's reset test, in Icarus.

failures counts the failing cases of the model bench plus the reset trials
that left a known output away from its reset value. reset_unknowns counts the
output bits left unknown after PD, once per trial.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.common import culvet_bench as bench  # noqa: E402

LOGIC = bench.ROOT / "benches" / "logic"
MODEL = bench.ROOT / "model"
SEQUENCER = bench.ROOT / "rtl" / "culvet_seq.sv"
MODEL_BENCH = LOGIC / "culvet_seq_tb.sv"
RESET_BENCH = LOGIC / "reset_tb.sv"

# The first trial of each run starts from Icarus's unknown state, so two runs
# give one such trial with unknown inputs and one with random inputs.
RESET_RUNS = [(1, "unknown"), (2, "random")]

CASE_LINE = re.compile(r"(PASS|FAIL) ([a-z0-9_]+)(?:: (.+))?")
TRIAL_LINE = re.compile(r"(FAIL|UNKNOWN) (reset_trial_\d+) \(state (?:unknown|random), inputs (?:unknown|random)\): (.+)")
UNKNOWN_BITS = re.compile(r"(\d+) output bits, first .+")
FIGURE_LINE = re.compile(r"(logic_[a-z_]+) = (\d+)")


# Output of the testbenches

def figure_lines(lines, names, where):
    """The figure lines NAMES, each exactly once, as integers."""
    found = {}
    for line in lines:
        match = FIGURE_LINE.fullmatch(line)
        if match:
            name, value = match.groups()
            if name not in names:
                raise bench.BenchError(f"{where}: unexpected figure {name}")
            if name in found:
                raise bench.BenchError(f"{where}: {name} printed twice")
            found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise bench.BenchError(f"{where}: no {', '.join(missing)} line")
    return found


def last_line(lines, name, where):
    if not lines or not lines[-1].startswith(f"{name} = "):
        raise bench.BenchError(f"{where}: the output does not end with {name}")


def parse_bench(text):
    """Cases of the model bench: (number of cases, failing case lines)."""
    where = "culvet_seq_tb"
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    last_line(lines, "logic_failures", where)
    figures = figure_lines(lines, ["logic_cases", "logic_failures"], where)

    names, failing = set(), []
    for line in lines:
        if FIGURE_LINE.fullmatch(line):
            continue
        match = CASE_LINE.fullmatch(line)
        if not match:
            raise bench.BenchError(f"{where}: unparsed line {line!r}")
        verdict, name, message = match.groups()
        if name in names:
            raise bench.BenchError(f"{where}: case {name} reported twice")
        if (verdict == "FAIL") != (message is not None):
            raise bench.BenchError(f"{where}: unparsed line {line!r}")
        names.add(name)
        if verdict == "FAIL":
            failing.append(line)

    if not names:
        raise bench.BenchError(f"{where}: no case ran")
    if figures["logic_cases"] != len(names):
        raise bench.BenchError(f"{where}: {len(names)} cases reported, logic_cases is {figures['logic_cases']}")
    if figures["logic_failures"] != len(failing):
        raise bench.BenchError(f"{where}: {len(failing)} failing cases, logic_failures is {figures['logic_failures']}")
    return len(names), failing


def parse_reset(text):
    """Trials of the reset test: (trials, unknown bits, failing trials, listed lines)."""
    where = "reset_tb"
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    last_line(lines, "logic_reset_unknowns", where)
    figures = figure_lines(lines, ["logic_reset_trials", "logic_reset_failures", "logic_reset_unknowns"], where)

    failing, unknown, listed = 0, 0, []
    for line in lines:
        if FIGURE_LINE.fullmatch(line):
            continue
        match = TRIAL_LINE.fullmatch(line)
        if not match:
            raise bench.BenchError(f"{where}: unparsed line {line!r}")
        kind, _, message = match.groups()
        if kind == "FAIL":
            failing += 1
        else:
            bits = UNKNOWN_BITS.fullmatch(message)
            if not bits or int(bits.group(1)) == 0:
                raise bench.BenchError(f"{where}: unparsed line {line!r}")
            unknown += int(bits.group(1))
        listed.append(line)

    if figures["logic_reset_trials"] == 0:
        raise bench.BenchError(f"{where}: no trial ran")
    if figures["logic_reset_failures"] != failing:
        raise bench.BenchError(f"{where}: {failing} failing trials, logic_reset_failures is "
                               f"{figures['logic_reset_failures']}")
    if figures["logic_reset_unknowns"] != unknown:
        raise bench.BenchError(f"{where}: {unknown} unknown bits listed, logic_reset_unknowns is "
                               f"{figures['logic_reset_unknowns']}")
    return figures["logic_reset_trials"], unknown, failing, listed


# Icarus

def run_logged(command, log, what):
    with log.open("w") as output:
        done = subprocess.run([str(word) for word in command], cwd=log.parent,
                              stdout=output, stderr=subprocess.STDOUT)
    printed = log.read_text(errors="replace")
    if done.returncode:
        raise bench.BenchError(f"{log}: {what} exited with {done.returncode}: {printed.strip()[-2000:]}")
    return printed


def build(folder, top, sources, options=()):
    image = folder / f"{top}.vvp"
    run_logged(["iverilog", "-g2012", *options, "-s", top, "-o", image, *sources],
               folder / f"{top}.build.log", "iverilog")
    return image


def simulate(image, name, plusargs):
    return run_logged(["vvp", "-n", image, *plusargs], image.parent / f"{name}.log", "vvp")


def corner_name(environment):
    name = environment.get("SIGNOFF_CORNER", "")
    if not re.fullmatch(r"[a-z0-9_]+", name):
        raise bench.BenchError(f"SIGNOFF_CORNER = {name!r} is not a corner name")
    return name


def measure(corner, environment=os.environ):
    try:
        from benches.model import fit_corner
    except ImportError as error:
        raise bench.BenchError(f"the model's fit cannot be loaded: {error}") from None

    name = corner_name(environment)
    folder = corner.folder.resolve()

    # model parameters from the transistor runs of this corner
    params = Path(fit_corner(str(folder))).resolve()
    if not params.is_file() or params.parent != folder:
        raise bench.BenchError(f"{params}: the model's parameters are not in the run folder {folder}")

    model_image = build(folder, "culvet_seq_tb", [MODEL / "culvet_model.sv", SEQUENCER, MODEL_BENCH],
                        ["-I", folder, "-I", MODEL, f'-DCULVET_CORNER="{name}"'])
    cases, failing = parse_bench(simulate(model_image, "culvet_seq_tb",
                                          [f"+vdd={corner.vdd:g}", f"+temp={corner.temp:g}"]))

    reset_image = build(folder, "reset_tb", [SEQUENCER, RESET_BENCH])
    trials = unknowns = reset_failures = 0
    listed = []
    for seed, start in RESET_RUNS:
        output = simulate(reset_image, f"reset_tb_{start}", [f"+seed={seed}", f"+start_inputs={start}"])
        run_trials, run_unknowns, run_failures, run_listed = parse_reset(output)
        trials += run_trials
        unknowns += run_unknowns
        reset_failures += run_failures
        listed += run_listed

    for line in failing + listed:
        print(f"logic: {line}", file=sys.stderr)
    return {
        "failures": len(failing) + reset_failures,
        "reset_unknowns": unknowns,
        "cases": cases,
        "reset_trials": trials,
    }


if __name__ == "__main__":
    bench.main(measure)
