"""Power-down current of the whole macro from VDD and VCCD, the sequencer on the kit's cells, and by leaf."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.common import culvet_bench as bench  # noqa: E402

# Host codes at the sequencer's pins, unless the run sets others. In reset the
# sequencer hands the default code to both trim arrays whatever these are.
CODES = (15, 15)
SEQUENCER_CELLS = bench.ROOT / "build" / "seq" / "culvet_seq_cells.spice"

STATE = ["v(xdut.pdh)", "v(xdut.g)", "v(vref1)", "v(vref2)", "v(vref_rdy)"]
TOTAL = ["i(vdd)", "i(vccd)", "i(vseq)"]
NAMES = {"xpd": "pd", "xcore": "core", "xstart": "startup", "xboost": "boost", "xstartr": "startup_replica"}

# The leaves must add up to the analog blocks' VDD current within 1 % or 1 fA.
AGREEMENT = 0.01
FLOOR = 1e-15


def circuit(corner, codes, macro):
    """The macro and the sequencer on the kit's cells, PD high and CLK stopped."""
    if not SEQUENCER_CELLS.is_file():
        raise bench.BenchError(f"{SEQUENCER_CELLS}: no such file (make seq-cells)")
    lines = [f"vdd vdd 0 {corner.vdd:g}", f"vccd vccd 0 {corner.vccd:g}", "vseq vccd vccd_seq 0",
             bench.held_input("pd", corner.vccd), bench.held_input("clk", 0),
             *bench.held_codes(corner.vccd, *codes, prefix="trim")]
    return "\n".join(lines + [macro, bench.include("sequencer_cells.inc")])


def operating_point(corner, name, title, macro, columns, extra=""):
    body = circuit(corner, bench.codes_from_environment(CODES), macro)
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
    vref1, vref2, ready = values["v(vref1)"], values["v(vref2)"], values["v(vref_rdy)"]
    if pdh < 0.9 * vdd or gate < 0.9 * vdd or vref1 > 5e-3 or vref2 > 5e-3 or ready > 5e-3:
        raise bench.BenchError(f"{where}: not in the power-down state (PDH {pdh:.3g} V, G {gate:.3g} V, "
                               f"VREF1 {vref1 * 1e3:.3g} mV, VREF2 {vref2 * 1e3:.3g} mV, "
                               f"VREF_RDY {ready * 1e3:.3g} mV)")


def measure(corner):
    # whole macro
    whole = operating_point(corner, "pd", "Culvet power-down current", bench.include("macro.inc"), STATE + TOTAL)
    check_power_down(whole, corner.vdd, "pd")
    analog = -whole["i(vdd)"]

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
    if abs(leaf_sum - analog) > AGREEMENT * abs(analog) + FLOOR:
        raise bench.BenchError(f"the leaves draw {leaf_sum * 1e9:.4g} nA together and the analog blocks "
                               f"{analog * 1e9:.4g} nA, so the split is not the same circuit")

    # VCCD feeds the sequencer through vseq and the analog blocks' level shifters directly.
    print("host codes {}/{}".format(*bench.codes_from_environment(CODES)), file=sys.stderr)
    vccd = -whole["i(vccd)"]
    figures = {
        "ipd_na": (analog + vccd) * 1e9,
        "ipd_vdd_na": analog * 1e9,
        "ipd_vccd_na": vccd * 1e9,
        "iseq_na": whole["i(vseq)"] * 1e9,
    }
    for leaf, current in zip(leaves, currents):
        figures[f"ipd_{NAMES.get(leaf, leaf[1:])}_na"] = split[current] * 1e9
    return figures


if __name__ == "__main__":
    bench.main(measure)
