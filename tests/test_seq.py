"""Unit tests of the wake-up sequencer RTL in Icarus."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "culvet_seq.sv"
BENCH = ROOT / "tests" / "cases" / "seq_tb.sv"

END_LINE = re.compile(
    r"^END seq_tb KICK=(\d+) BOOST=(\d+) TAIL=(\d+) SLOW_BOOST=(\d+) SLOW_CODES=(\d+) checks=(\d+) failures=(\d+)$",
    re.MULTILINE,
)


def compile_sources(output, top, sources, overrides=()):
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(output)]
    command += [f"-P{top}.{name}={value}" for name, value in overrides]
    command += [str(source) for source in sources]
    return subprocess.run(command, capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize(
    "kick, boost, tail, slow_boost, slow_codes",
    [(3, 8, 1, 10, 3), (2, 6, 4, 6, 0), (3, 1, 2, 4, 16), (2, 2, 1, 3, 1)],
    ids=["default", "first-split", "short-boost", "short-tail"],
)
def test_directed_bench(tmp_path, kick, boost, tail, slow_boost, slow_codes):
    image = tmp_path / "seq_tb.vvp"
    overrides = [("KICK_CYCLES", kick), ("BOOST_CYCLES", boost), ("TAIL_CYCLES", tail),
                 ("SLOW_BOOST_CYCLES", slow_boost), ("SLOW_TRIM1_CODES", slow_codes)]
    built = compile_sources(image, "seq_tb", [RTL, BENCH], overrides)
    assert built.returncode == 0, built.stdout + built.stderr

    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output

    failures = [line for line in output.splitlines() if line.startswith("FAIL")]
    assert not failures, "\n".join(failures[:40])

    # The bench must reach its last line with the parameters we asked for.
    end = END_LINE.search(output)
    assert end, "bench did not reach its end:\n" + output[-2000:]
    assert tuple(int(value) for value in end.groups()[:5]) == (kick, boost, tail, slow_boost, slow_codes)
    assert int(end.group(7)) == 0
    assert int(end.group(6)) > 500


def test_cosim_wrapper_builds(tmp_path):
    image = tmp_path / "culvet_seq.vvp"
    built = compile_sources(image, "culvet_seq_cosim", [RTL])
    assert built.returncode == 0, built.stdout + built.stderr

    # ivlng derives its tick from the time precision, which must not stay at 1 s.
    header = image.read_text()
    assert ":vpi_time_precision - 12;" in header


def test_short_kick_rejected(tmp_path):
    image = tmp_path / "seq_tb.vvp"
    built = compile_sources(image, "seq_tb", [RTL, BENCH], [("KICK_CYCLES", 1)])
    assert built.returncode != 0
    assert "KICK_CYCLES >= 2" in built.stdout + built.stderr
