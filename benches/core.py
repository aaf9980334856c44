"""VREF1 TC of culvet_core alone at the best TRIM1 code of the corner."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.common import culvet_bench as bench  # noqa: E402

DUT = ("xdut t1_0 t1_1 t1_2 t1_3 t2_0 t2_1 t2_2 t2_3 pdh kb g vddm vb vref1 mid vref2 vccd vdd 0"
       " culvet_core")

# The loop nodes are ports of the core, so the nodeset reaches them directly.
NODESET = ".nodeset v(vref1)=0.28 v(vref2)=0.58 v(g)=1.2 v(vb)=0.57 v(mid)=0.29 v(vddm)={vdd:g}"


def loads():
    """The output loads of the macro benches, taken from their shared include."""
    lines = [line for line in bench.include("macro.inc").splitlines() if line.startswith(("xcap", "xnext"))]
    if len(lines) != 4:
        raise bench.BenchError("macro.inc: expected four output load lines")
    return "\n".join(lines)


def circuit(corner):
    """The core with PD and the kick off, TRIM2 at the default code."""
    lines = [f"vdd vdd 0 {corner.vdd:g}", f"vccd vccd 0 {corner.vccd:g}",
             bench.held_input("pdh", 0), bench.held_input("kb", corner.vdd), *bench.held_codes(corner.vccd)]
    return "\n".join(lines + [DUT, loads(), NODESET.format(vdd=corner.vdd)])


def measure(corner):
    # search, then the room point at the best code
    control = bench.search_control(corner.vccd, arrays=(1,)) + "\n\n" + bench.room_control()
    bench.run(corner, "core", bench.deck("Culvet core TRIM1 search", corner, circuit(corner), control))
    search = bench.read_search(corner.folder, 1, "vref1", corner.vccd, bench.DEFAULT_CODE)
    values = bench.room_point(corner.folder, corner.vccd, (search.code, bench.DEFAULT_CODE))

    return {
        "vref1_tc_ppm": search.tc_ppm[search.code],
        "trim1_code": search.code,
        "vref1_mv": values["v(vref1)"][0] * 1e3,
        "vref2_mv": values["v(vref2)"][0] * 1e3,
        "current_na": -values[bench.SUPPLY_CURRENT][0] * 1e9,
    }


if __name__ == "__main__":
    bench.main(measure)
