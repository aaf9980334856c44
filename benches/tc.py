"""VREF1 and VREF2 temperature coefficients at the best trim codes of the corner."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.common import culvet_bench as bench  # noqa: E402

ROOM = 27.0


def measure(corner):
    # room temperature point at both best codes
    columns = ["v(vref1)", "v(vref2)", bench.SUPPLY_CURRENT, *bench.TRIM_LEVELS]
    room = f"dc temp {ROOM:g} {ROOM:g} 1\nwrdata room.txt {' '.join(columns)}"

    first, second = bench.trim_search(corner, "tc", "Culvet TC trim search", extra_control=room)

    path = corner.folder / "room.txt"
    values = bench.table(path, columns)
    codes = (bench.trim_code(values, 1, corner.vccd), bench.trim_code(values, 2, corner.vccd))
    if codes != (first.code, second.code):
        raise bench.BenchError(f"{path}: codes {codes} are not the best codes {first.code} and {second.code}")
    bench.check_running(-values[bench.SUPPLY_CURRENT], values["v(vref1)"], bench.POINT_LEAST_CURRENT, path.name)

    return {
        "vref1_tc_ppm": first.tc_ppm[first.code],
        "vref2_tc_ppm": second.tc_ppm[second.code],
        "trim1_code": first.code,
        "trim2_code": second.code,
        "vref1_mv": values["v(vref1)"][0] * 1e3,
        "vref2_mv": values["v(vref2)"][0] * 1e3,
    }


if __name__ == "__main__":
    bench.main(measure)
