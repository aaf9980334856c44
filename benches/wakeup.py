"""Wake-up of the macro with the sequencer in d_cosim, at the best trim codes of the corner."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.common import culvet_bench as bench  # noqa: E402

PD_FALL = 20e-6
CLK_PERIOD = 30.518e-6
EDGE = 20e-9
SHORTEST_RUN = 1.0e-3
LONGEST_RUN = 1.5e-3
SLOW_CORNER_RUN = 4e-3
AFTER_READY = 150e-6

DC_COLUMNS = ["v(vref1)", "v(vref2)", bench.SUPPLY_CURRENT, *bench.TRIM_LEVELS, "v(ren)", "v(ben)", "v(xdut.vb)"]
WAVES = ["v(vref1)", "v(vref2)", "v(vref_rdy)", "v(pd)", "v(ben)", bench.SEQUENCER_T1Q3, "v(loop_ok)", "v(xdut.vb)"]

def operating_points(corner):
    """Control lines for the DC points at the corner supply, replica off and then joined."""
    columns = " ".join(DC_COLUMNS)
    return "\n".join([
        f"alter vdd dc={corner.vdd:g}",
        "op",
        f"wrdata alone.txt {columns}",
        f"alter vren dc={corner.vccd:g}",
        f"alter vben dc={corner.vccd:g}",
        "op",
        f"wrdata joined.txt {columns}",
    ])


def read_point(corner, name, codes, replica):
    path = corner.folder / name
    values = bench.table(path, DC_COLUMNS)
    found = (bench.trim_code(values, 1, corner.vccd), bench.trim_code(values, 2, corner.vccd))
    if found != codes:
        raise bench.BenchError(f"{path}: codes {found} are not the best codes {codes}")
    for pin in ("v(ren)", "v(ben)"):
        if (values[pin][0] > 0.5 * corner.vccd) != replica:
            raise bench.BenchError(f"{path}: {pin} is at {values[pin][0]:.3g} V")
    # The current ceiling holds for the core alone, not with the replica joined.
    bench.check_running(-values[bench.SUPPLY_CURRENT], values["v(vref1)"], bench.POINT_LEAST_CURRENT, path.name,
                        vref2=values["v(vref2)"], most_current=None if replica else bench.MOST_CORE_CURRENT)
    return values["v(vref1)"][0], values["v(vref2)"][0], values["v(xdut.vb)"][0]


def sources_and_macro(corner, codes):
    """Supplies, PD and CLK through 1 kOhm, the held trim pins, then the macro and the sequencer."""
    vvp = bench.ROOT / "build" / "rtl" / "culvet_seq.vvp"
    if not vvp.is_file():
        raise bench.BenchError(f"{vvp}: no such file (make rtl)")

    # sources
    high = corner.vccd
    lines = [
        f"vdd vdd 0 {corner.vdd:g}",
        f"vccd vccd 0 {corner.vccd:g}",
        f"vpd pd_drive 0 pwl(0 {high:g} {PD_FALL:g} {high:g} {PD_FALL + EDGE:g} 0)",
        "rpd pd_drive pd 1k",
        f"vclk clk_drive 0 pulse(0 {high:g} 10u {EDGE:g} {EDGE:g} {CLK_PERIOD / 2 - EDGE:g} {CLK_PERIOD:g})",
        "rclk clk_drive clk 1k",
    ]
    lines += bench.held_codes(high, *codes, prefix="trim")

    # The macro and its loads come first, as in the DC deck, so that both runs
    # draw the same mismatch for them.
    return lines + [bench.include("macro.inc"), bench.include("sequencer.inc")]


def transient(corner, codes, longest=LONGEST_RUN):
    lines = sources_and_macro(corner, codes)
    high = corner.vccd

    # The run pauses when VREF_RDY rises, then goes on to 150 us after the rise
    # or to 1 ms, whichever is later. Without a rise it ends at 1.5 ms. A longer
    # record runs whole.
    if longest > LONGEST_RUN:
        steps = [f"tran 0.5u {longest:g}"]
    else:
        steps = [
            f"stop when v(vref_rdy) > {0.7 * high:g}",
            f"tran 0.5u {longest:g}",
            "let paused = time[length(time) - 1]",
            f"if paused < {longest:g}",
            "  delete all",
            f"  let finish = paused + {AFTER_READY:g}",
            f"  if finish < {SHORTEST_RUN:g}",
            f"    let finish = {SHORTEST_RUN:g}",
            "  end",
            "  stop when time > $&finish",
            "  resume",
            "end",
        ]
    control = "\n".join([f"save {' '.join(WAVES)}", *steps, f"wrdata wakeup.txt {' '.join(WAVES)}"])
    bench.run(corner, "wakeup_tran", bench.deck("Culvet wake-up with the sequencer", corner, "\n".join(lines), control))
    return bench.table(corner.folder / "wakeup.txt", ["time", *WAVES])


def search_codes(corner):
    first, second = bench.trim_search(corner, "wakeup_dc", "Culvet wake-up trim search and DC points",
                                      extra_control=operating_points(corner), keep=DC_COLUMNS)
    return first.code, second.code


def points_at(corner, codes):
    """The DC points alone, at codes that the run sets."""
    body = bench.dc_circuit(corner.vdd, corner.vccd, *codes)
    control = f"{bench.DC_OPTIONS}\nsave {' '.join(DC_COLUMNS)}\n" + operating_points(corner)
    bench.run(corner, "wakeup_dc", bench.deck("Culvet wake-up DC points at fixed codes", corner, body, control))


def measure(corner):
    # Rows at fixed codes skip the trim search.
    if bench.fixed_codes():
        codes = bench.codes_from_environment((None, None))
        points_at(corner, codes)
    else:
        codes = search_codes(corner)

    # replica against the core alone
    alone = read_point(corner, "alone.txt", codes, replica=False)
    joined = read_point(corner, "joined.txt", codes, replica=True)
    figures = {
        "boost_offset1_pct": bench.offset_pct(joined[0], alone[0]),
        "boost_offset2_pct": bench.offset_pct(joined[1], alone[1]),
        "vref1_final_mv": alone[0] * 1e3,
        "vref2_final_mv": alone[1] * 1e3,
    }

    # Where an output has not settled by the end of the usual record, the run
    # is repeated over 4 ms, so that the figure says how late it settles.
    waves = transient(corner, codes)
    try:
        return figures | bench.wakeup_figures(waves, alone[0], alone[1], corner.vccd) | handover(waves, alone, corner)
    except bench.BenchError as error:
        print(f"wakeup: {error}; running {SLOW_CORNER_RUN * 1e3:g} ms", file=sys.stderr)
    waves = transient(corner, codes, SLOW_CORNER_RUN)
    return figures | bench.wakeup_figures(waves, alone[0], alone[1], corner.vccd) | handover(waves, alone, corner)


def handover(waves, alone, corner):
    """VB and both outputs against their values without the replica, where BEN falls."""
    t = waves["time"]
    try:
        boost_end = [time for time, direction in
                     bench.edges(t, waves["v(ben)"], t[0], 0.3 * corner.vccd, 0.7 * corner.vccd) if direction < 0]
    except ValueError as error:
        raise bench.BenchError(str(error)) from None
    if not boost_end:
        raise bench.BenchError("BEN never falls")
    at = boost_end[0]
    return {
        "vb_handover_mv": (np.interp(at, t, waves["v(xdut.vb)"]) - alone[2]) * 1e3,
        "vref1_handover_pct": bench.offset_pct(np.interp(at, t, waves["v(vref1)"]), alone[0]),
        "vref2_handover_pct": bench.offset_pct(np.interp(at, t, waves["v(vref2)"]), alone[1]),
    }


if __name__ == "__main__":
    bench.main(measure)
