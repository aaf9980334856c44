"""Power-down current of the macro, in total and by leaf."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.common import culvet_bench as bench  # noqa: E402

# The codes that leak most, unless the run sets others. A closed TRIM2 switch ties its off mirror segment to
# the grounded VREF2, so that segment sees the whole supply.
CODES = (15, 15)

STATE = ["v(xdut.pdh)", "v(xdut.g)", "v(vref1)", "v(vref2)"]
TOTAL = ["i(vdd)", "i(vccd)"]
NAMES = {"xpd": "pd", "xcore": "core", "xstart": "startup", "xboost": "boost", "xstartr": "startup_replica"}

# The leaves must add up to the macro's total within 1 % or 1 fA.
AGREEMENT = 0.01
FLOOR = 1e-15


def operating_point(corner, name, title, macro, columns, extra=""):
    codes = bench.codes_from_environment(CODES)
    body = bench.dc_circuit(corner.vdd, corner.vccd, *codes, pd=1, macro=macro)
    if extra:
        body += "\n" + extra
    control = "\n".join([
        # A failed operating point must stop the run, not fall back to a short transient.
        "optran 1 1 1 0 10u 0",
        f"save {' '.join(columns)}",
        "op",
        f"wrdata {name}.txt {' '.join(columns)}",
    ])
    bench.run(corner, name, bench.deck(title, corner, body, control))
    values = bench.table(corner.folder / f"{name}.txt", columns)
    return {column: values[column][0] for column in columns}


def check_power_down(values, vdd, where):
    pdh, gate = values["v(xdut.pdh)"], values["v(xdut.g)"]
    vref1, vref2 = values["v(vref1)"], values["v(vref2)"]
    if pdh < 0.9 * vdd or gate < 0.9 * vdd or vref1 > 5e-3 or vref2 > 5e-3:
        raise bench.BenchError(f"{where}: not in the power-down state (PDH {pdh:.3g} V, G {gate:.3g} V, "
                               f"VREF1 {vref1 * 1e3:.3g} mV, VREF2 {vref2 * 1e3:.3g} mV)")


def measure(corner):
    # whole macro
    whole = operating_point(corner, "pd", "Culvet power-down current", None, STATE + TOTAL)
    check_power_down(whole, corner.vdd, "pd")
    total = -whole["i(vdd)"]

    # same circuit with a supply source for each leaf
    cell, leaves = bench.split_supply(bench.source_text(bench.ANALOG), "culvet_analog", "VDD")
    nets = [f"vdd_{leaf}" for leaf in leaves]
    macro = bench.split_instance(bench.include("macro.inc"), "xdut", "culvet_analog", nets)
    sources = "\n".join(f"vleaf_{leaf} vdd vdd_{leaf} 0" for leaf in leaves)
    currents = [f"i(vleaf_{leaf})" for leaf in leaves]
    split = operating_point(corner, "pd_split", "Culvet power-down current by leaf",
                            cell + "\n" + macro, STATE + currents, extra=sources)
    check_power_down(split, corner.vdd, "pd_split")

    leaf_sum = sum(split[current] for current in currents)
    if abs(leaf_sum - total) > AGREEMENT * abs(total) + FLOOR:
        raise bench.BenchError(f"the leaves draw {leaf_sum * 1e9:.4g} nA together and the macro "
                               f"{total * 1e9:.4g} nA, so the split is not the same circuit")

    print("codes {}/{}".format(*bench.codes_from_environment(CODES)), file=sys.stderr)
    figures = {"ipd_na": total * 1e9, "iccd_na": -whole["i(vccd)"] * 1e9}
    for leaf, current in zip(leaves, currents):
        figures[f"ipd_{NAMES.get(leaf, leaf[1:])}_na"] = split[current] * 1e9
    return figures


if __name__ == "__main__":
    bench.main(measure)
