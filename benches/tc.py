"""VREF1 and VREF2 temperature coefficients at the best trim codes of the corner."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.common import culvet_bench as bench  # noqa: E402


def measure(corner):
    first, second = bench.trim_search(corner, "tc", "Culvet TC trim search", extra_control=bench.room_control())
    values = bench.room_point(corner.folder, corner.vccd, (first.code, second.code))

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
