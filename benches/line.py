"""VREF1 and VREF2 line sensitivity at the best TRIM1 code of the corner."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.common import culvet_bench as bench  # noqa: E402
from measure.tc import line_sensitivity_pct_per_v  # noqa: E402

SUPPLIES = np.arange(1.5, 1.96, 0.05)


def measure(corner):
    # supply sweep at the corner temperature, after the search
    columns = ["v-sweep", "v(vref1)", "v(vref2)", bench.SUPPLY_CURRENT, *bench.TRIM_LEVELS]
    sweep = (f"dc vdd {SUPPLIES[0]:g} {SUPPLIES[-1]:g} {SUPPLIES[1] - SUPPLIES[0]:g}\n"
             f"wrdata line.txt {' '.join(columns[1:])}")

    first, _ = bench.trim_search(corner, "line", "Culvet line sensitivity", extra_control=sweep, arrays=(1,))

    path = corner.folder / "line.txt"
    values = bench.table(path, columns)
    if len(values["v-sweep"]) != len(SUPPLIES) or not np.allclose(values["v-sweep"], SUPPLIES):
        raise bench.BenchError(f"{path}: the sweep does not cover 1.5 to 1.95 V in 0.05 V steps")
    codes = (bench.trim_code(values, 1, corner.vccd), bench.trim_code(values, 2, corner.vccd))
    if codes != (first.code, bench.DEFAULT_CODE):
        raise bench.BenchError(f"{path}: codes {codes} are not {first.code} and {bench.DEFAULT_CODE}")
    bench.check_running(-values[bench.SUPPLY_CURRENT], values["v(vref1)"], bench.POINT_LEAST_CURRENT, path.name,
                        vref2=values["v(vref2)"], most_current=bench.MOST_CORE_CURRENT)

    try:
        return {
            "vref1_ls_pct_per_v": line_sensitivity_pct_per_v(values["v-sweep"], values["v(vref1)"]),
            "trim1_code": first.code,
            "vref2_ls_pct_per_v": line_sensitivity_pct_per_v(values["v-sweep"], values["v(vref2)"]),
        }
    except ValueError as error:
        raise bench.BenchError(f"{path}: {error}") from None


if __name__ == "__main__":
    bench.main(measure)
