"""Deck writing, ngspice runs and the trim search of the Culvet command benches."""

import dataclasses
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.settle import edges, first_rise, settle_time
from measure.tc import box_tc_ppm
from measure.trim import DEFAULT_CODE, best_code
from measure.waveform import load_table

ROOT = Path(__file__).resolve().parents[2]
COMMON = ROOT / "benches" / "common"
ANALOG = ROOT / "cells" / "culvet_analog.spice"

TEMPERATURES = np.arange(0.0, 71.0, 5.0)
SEARCH_VDD = 1.8
CODES = range(16)

# The code scan reads every code at the two ends of the range and at the
# temperature of the datasheet's trim table; the codes with the least change
# from end to end get the whole sweep.
SCAN_TEMPERATURES = (TEMPERATURES[0], TEMPERATURES[-1])
TABLE_TEMPERATURE = 25.0
CANDIDATES = 3

# Codes nearest the default come first, as best_code breaks ties.
SEARCH_ORDER = sorted(CODES, key=lambda code: (abs(code - DEFAULT_CODE), code))

# operating point checks
# Besides the zero-current state, DC analyses of the loop have been seen to
# land on a high-current solution with VREF1 at 0.7 to 1 V, hence the ceiling.
LEAST_VREF1 = 0.15
MOST_VREF1 = 0.45
SWEEP_LEAST_CURRENT = 0.1e-9

# The live loop draws 0.76 nA at ss, 0 C with codes 0/0.
POINT_LEAST_CURRENT = 0.3e-9

# A DC state with the kick latched on keeps VREF1 inside its window but lifts
# VREF2 to 0.62 to 0.96 V and the supply to 0.26 to 1.8 uA. The live loop
# stays below 0.65 V and 0.29 uA at every corner and code (ff, 70 C, 1.95 V,
# codes 15/15 is the top), so both ceilings sit just above it. The current
# ceiling holds for the core alone, not with the 32x replica joined.
MOST_VREF2 = 0.70
MOST_CORE_CURRENT = 0.4e-6

# A dead state with VREF2 near 0.05 V and VREF1 at 0.21 V was seen in sizings
# with L = 2 um diodes. The live VREF2 is 0.42 V at the lowest, ss, 0 C, 0/0.
LEAST_VREF2 = 0.3

TRIM_PINS = {array: [f"t{array}_{bit}" for bit in range(4)] for array in (1, 2)}
TRIM_LEVELS = [f"v({pin})" for array in (1, 2) for pin in TRIM_PINS[array]]
SUPPLY_CURRENT = "i(vdd)"

# Lines that void an ngspice run. A failed operating point turns into a
# transient one without an error, so that note counts as a failure too.
NGSPICE_FAILURE = re.compile(
    r"error|abort|fatal|timestep too small|singular|transient op|not available"
    r"|no such vector|unknown|unable|could not|can't|cannot|not found",
    re.IGNORECASE)


class BenchError(Exception):
    """A simulation or a measurement that gives no figure."""


@dataclasses.dataclass
class Corner:
    folder: Path
    header: Path
    netlist: Path
    vdd: float
    vccd: float
    temp: float

    @classmethod
    def from_environment(cls, environment=os.environ):
        def text(name):
            value = environment.get(f"SIGNOFF_{name}", "")
            if not value:
                raise BenchError(f"SIGNOFF_{name} is not set")
            return value

        def number(name):
            try:
                return float(text(name))
            except ValueError:
                raise BenchError(f"SIGNOFF_{name} = {text(name)!r} is not a number") from None

        corner = cls(Path(text("DIR")), Path(text("HEADER")), Path(text("NETLIST")),
                     number("VDD"), number("VCCD"), number("TEMP"))
        for path in (corner.header, corner.netlist):
            if not path.is_file():
                raise BenchError(f"{path}: no such file")
        return corner


def codes_from_environment(default, environment=os.environ):
    """Trim codes that a run sets with --at trim1=N --at trim2=N, else the bench's own."""
    codes = []
    for array, code in zip((1, 2), default):
        text = environment.get(f"SIGNOFF_TRIM{array}", "")
        if text:
            try:
                code = float(text)
            except ValueError:
                raise BenchError(f"SIGNOFF_TRIM{array} = {text!r} is not a number") from None
            code_bits(code)
        codes.append(int(code))
    return tuple(codes)


def fixed_codes(environment=os.environ):
    """True when the run sets both trim codes, False when it sets neither."""
    given = [bool(environment.get(f"SIGNOFF_TRIM{array}", "")) for array in (1, 2)]
    if any(given) and not all(given):
        raise BenchError("the run sets one trim code only")
    return all(given)


# Deck text

def code_bits(code):
    """Bits of a trim code, bit 0 first."""
    if code != int(code) or code not in CODES:
        raise BenchError(f"trim code {code!r} is outside 0 to 15")
    return [(int(code) >> bit) & 1 for bit in range(4)]


def held_input(node, level):
    """A fixed input behind the 1 kohm source impedance."""
    return f"v{node} {node}_drive 0 {level:g}\nr{node} {node}_drive {node} 1k"


def source_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None


def include(name):
    """An include file of benches/common as deck text, with $ROOT filled in as signoff does."""
    return source_text(COMMON / name).replace("$ROOT", str(ROOT))


def held_codes(vccd, trim1=DEFAULT_CODE, trim2=DEFAULT_CODE, prefix="t"):
    """Both trim codes held at VCCD levels on the analog pins t1_0 to t2_3, or with prefix "trim" on the
    sequencer's host pins trim1_0 to trim2_3."""
    return [held_input(f"{prefix}{array}_{bit}", level * vccd)
            for array, code in ((1, trim1), (2, trim2))
            for bit, level in enumerate(code_bits(code))]


def dc_circuit(vdd, vccd, trim1=DEFAULT_CODE, trim2=DEFAULT_CODE):
    """The macro with fixed inputs and the replica off, for DC analyses."""
    lines = [f"vdd vdd 0 {vdd:g}", f"vccd vccd 0 {vccd:g}", held_input("pd", 0)]
    lines += [held_input(node, 0) for node in ("ren", "ben")]
    lines += held_codes(vccd, trim1, trim2)
    return "\n".join(lines + [include("macro.inc")])


# Supply current by leaf
# ngspice's .probe reaches the pins of top-level instances only, so the leaves'
# supply pins of culvet_analog are brought out as ports of a derived copy, made
# from the cell file at run time.

def logical_lines(text):
    """SPICE lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def split_supply(text, cell, supply):
    """A copy of subcircuit CELL, named CELL_split, whose leaves draw SUPPLY through ports of their own.

    Every X line that has SUPPLY among its nodes gets SUPPLY_INSTANCE there, and
    these nets follow the cell's ports in the order of the instances. Returns the
    subcircuit text and the instance names.
    """
    body, leaves, inside = [], [], False
    header = None
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            if inside or header:
                raise BenchError(f"{cell} is defined twice or nested")
            inside, header = True, words
            continue
        if not inside:
            continue
        if keyword == ".ends":
            inside = False
            continue
        if keyword == ".subckt":
            raise BenchError(f"{cell} holds a subcircuit definition of its own")
        if keyword.startswith("x"):
            named = [index for index, word in enumerate(words) if "=" in word or word.lower() == "params:"]
            last = (named[0] if named else len(words)) - 1
            nodes = [index for index in range(1, last) if words[index].lower() == supply.lower()]
            if nodes:
                net = f"{supply}_{words[0]}".upper()
                for index in nodes:
                    words[index] = net
                leaves.append(words[0].lower())
        body.append(" ".join(words))
    if header is None:
        raise BenchError(f"no subcircuit {cell}")
    if inside:
        raise BenchError(f"{cell} has no .ends")
    if not leaves:
        raise BenchError(f"no instance of {cell} connects to {supply}")
    ports = header[2:] + [f"{supply}_{leaf}".upper() for leaf in leaves]
    lines = [" ".join([".subckt", f"{cell}_split", *ports]), *body, f".ends {cell}_split"]
    return "\n".join(lines), leaves


def split_instance(text, instance, cell, nets):
    """Deck text with the instance of CELL renamed to CELL_split and NETS added after its nodes."""
    lines = logical_lines(text)
    found = [index for index, line in enumerate(lines)
             if line.split() and line.split()[0].lower() == instance.lower()]
    if len(found) != 1:
        raise BenchError(f"{len(found)} lines instantiate {instance}, not 1")
    words = lines[found[0]].split()
    if words[-1].lower() != cell.lower():
        raise BenchError(f"{instance} is not an instance of {cell}")
    lines[found[0]] = " ".join(words[:-1] + list(nets) + [f"{cell}_split"])
    return "\n".join(lines)


def deck(title, corner, body, control):
    """A whole deck around the corner's header and netlist."""
    return "\n".join([
        f"* {title}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".temp {corner.temp:g}",
        body,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        control,
        ".endc",
        ".end",
        "",
    ])


def set_trim(array, code, vccd):
    return [f"alter vt{array}_{bit} dc={level * vccd:g}" for bit, level in enumerate(code_bits(code))]


def sweep_file(array, code):
    """The whole temperature sweep of a candidate code."""
    return f"trim{array}_{code:02d}.txt"


def scan_file(array, code):
    """The code scan's points at 0 and 70 C."""
    return f"trim{array}_{code:02d}_ends.txt"


def table_file(array, code):
    """The code scan's point at the trim table's temperature."""
    return f"trim{array}_{code:02d}_table.txt"


def temperature_sweep(grid, rising):
    """A DC temperature sweep over an evenly spaced grid, upwards or downwards."""
    low, high, step = grid[0], grid[-1], grid[1] - grid[0]
    return f"dc temp {low:g} {high:g} {step:g}" if rising else f"dc temp {high:g} {low:g} {-step:g}"


# The trim search and the wakeup bench's DC points set a shunt of 1 fS from
# every node to ground, the size of gmin. Without it the gmin stepping of a
# fresh operating point got down to 1e-15 S and then failed at the last step
# to none, and some points at ss_cold went on to ngspice's transient fallback;
# with it that step is the one that converged. It moved VREF1 by 7 uV at ss,
# 0 C, less than two paths of the solver differ by.
DC_OPTIONS = "option rshunt=1e15"


def search_control(vccd, arrays=(1, 2), keep=()):
    """Control lines of the trim search: a scan of every code, then whole sweeps of the candidates.

    TRIM1 is searched with TRIM2 at the default code, then TRIM2 at the best
    TRIM1 code. The signoff runs put ngspice in HSPICE mode, where every point
    of a DC sweep is a new operating point from the junction voltages up, so
    the search pays by the point. The scan takes each code at 0 and 70 C and
    at the trim table's temperature; the CANDIDATES codes with the least
    change of the output from 0 to 70 C are then swept over the whole range
    in 5 C steps, and the one with the least spread over its mean wins. In 50
    searches of one array with sweeps of all 16 codes, the code that they chose
    was always first or second by that change.
    The run can't wait for Python in between, so ngspice ranks the codes
    itself and leaves each array at its winner. Every analysis records the
    code that it ran with, and read_search holds the carried code to its own
    reading of the files.
    """
    columns = " ".join(["v(vref1)", "v(vref2)", SUPPLY_CURRENT, *TRIM_LEVELS])
    lines = [DC_OPTIONS, f"save {' '.join(dict.fromkeys(columns.split() + list(keep)))}"]
    low, high = SCAN_TEMPERATURES
    for array, output in zip(arrays, ("vref1", "vref2")):
        # scan: the change from 0 to 70 C of every code, relative to its mean
        lines += ["setplot const", f"let change{array} = vector({len(CODES)})"]
        for code in CODES:
            lines += ["", *set_trim(array, code, vccd),
                      f"dc temp {low:g} {high:g} {high - low:g}",
                      f"wrdata {scan_file(array, code)} {columns}",
                      f"let const.change{array}[{code}] = abs(v({output})[1] - v({output})[0]) / mean(v({output}))",
                      f"dc temp {TABLE_TEMPERATURE:g} {TABLE_TEMPERATURE:g} 1",
                      f"wrdata {table_file(array, code)} {columns}"]

        # candidates in order of their change, lower code first on a tie
        lines += ["", "setplot const", f"let spread{array} = 1e30",
                  *(f"let pick{array}_{bit} = 0" for bit in range(4)),
                  *(f"let level{bit} = 0" for bit in range(4)),
                  "let rank = 0", "let least = 0", "let code = 0", "let at = 0",
                  f"while const.rank < {CANDIDATES}",
                  "  let const.least = 1e30",
                  "  let const.code = 0",
                  f"  while const.code < {len(CODES)}",
                  f"    if const.change{array}[const.code] < const.least",
                  f"      let const.least = const.change{array}[const.code]",
                  "      let const.at = const.code",
                  "    end",
                  "    let const.code = const.code + 1",
                  "  end",
                  f"  let const.change{array}[const.at] = 1e30",
                  *(f"  let const.level{bit} = {vccd:g} * (floor(const.at / {1 << bit}) - 2 * floor(const.at / {2 << bit}))"
                    for bit in range(4)),
                  *(f"  alter vt{array}_{bit} dc=$&const.level{bit}" for bit in range(4)),
                  "  set code = \"$&const.at\"",
                  "  set pad = \"\"",
                  "  if const.at < 10",
                  "    set pad = \"0\"",
                  "  end",
                  f"  {temperature_sweep(TEMPERATURES, True)}",
                  f"  wrdata trim{array}_{{$pad}}{{$code}}.txt {columns}",
                  f"  let spread = (vecmax(v({output})) - vecmin(v({output}))) / mean(v({output}))",
                  f"  if spread < const.spread{array}",
                  f"    let const.spread{array} = spread",
                  *(f"    let const.pick{array}_{bit} = const.level{bit}" for bit in range(4)),
                  "  end",
                  "  let const.rank = const.rank + 1",
                  "end"]
        lines += [""] + [f"alter vt{array}_{bit} dc=$&const.pick{array}_{bit}" for bit in range(4)]
    return "\n".join(lines)


# ngspice

def run(corner, name, text):
    """Run one deck in the corner's folder and return its log."""
    path = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    path.write_text(text)
    with log.open("w") as output:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=corner.folder,
                              stdout=output, stderr=subprocess.STDOUT)
    printed = log.read_text(errors="replace")
    if done.returncode:
        raise BenchError(f"{log}: ngspice exited with {done.returncode}")
    for line in printed.splitlines():
        if NGSPICE_FAILURE.search(line):
            raise BenchError(f"{log}: {line.strip()}")
    return printed


def table(path, names):
    try:
        return load_table(path, names)
    except ValueError as error:
        raise BenchError(str(error)) from None


# Checks on results

def trim_code(columns, array, vccd):
    """The code that an array's pins held in every row of a table."""
    levels = np.array([columns[f"v({pin})"] for pin in TRIM_PINS[array]])
    if np.any((levels > 0.3 * vccd) & (levels < 0.7 * vccd)):
        raise BenchError(f"TRIM{array} pins sit between logic levels")
    codes = ((levels >= 0.7 * vccd).astype(int) * (1 << np.arange(4))[:, None]).sum(axis=0)
    if np.any(codes != codes[0]):
        raise BenchError(f"TRIM{array} code changed within one analysis")
    return int(codes[0])


def check_running(current, vref1, least_current, where, vref2=None, most_current=None):
    """Fail unless every point sits at the working operating point of the loop.

    VREF2, where given, is held between LEAST_VREF2 and MOST_VREF2, and the
    supply current below most_current, where given (MOST_CORE_CURRENT with the
    replica off).
    """
    current = np.atleast_1d(np.asarray(current, dtype=float))
    vref1 = np.atleast_1d(np.asarray(vref1, dtype=float))
    if np.any(current <= least_current) or np.any(vref1 <= LEAST_VREF1):
        raise BenchError(f"{where}: the loop is in its zero-current state (supply current down to "
                         f"{current.min() * 1e9:.3g} nA, VREF1 down to {vref1.min() * 1e3:.1f} mV)")
    if np.any(vref1 >= MOST_VREF1):
        raise BenchError(f"{where}: the loop is in its high-current state (VREF1 up to "
                         f"{vref1.max() * 1e3:.1f} mV, supply current up to {current.max() * 1e6:.3g} uA)")
    if vref2 is not None:
        vref2 = np.atleast_1d(np.asarray(vref2, dtype=float))
        if np.any(vref2 <= LEAST_VREF2):
            raise BenchError(f"{where}: VREF2 is dead (down to {vref2.min() * 1e3:.1f} mV, "
                             f"VREF1 down to {vref1.min() * 1e3:.1f} mV)")
        if np.any(vref2 >= MOST_VREF2):
            raise BenchError(f"{where}: the kick is latched on (VREF2 up to {vref2.max() * 1e3:.1f} mV, "
                             f"supply current up to {current.max() * 1e6:.3g} uA)")
    if most_current is not None and np.any(current >= most_current):
        raise BenchError(f"{where}: the kick is latched on (supply current up to {current.max() * 1e6:.3g} uA)")


@dataclasses.dataclass
class Search:
    code: int
    tc_ppm: dict
    change: dict


# Two changes closer than this count as equal when the candidates are checked.
CHANGE_TOLERANCE = 1e-6


def search_table(folder, name, array, vccd, codes, temperatures):
    """One table of the search, sorted by temperature and checked to cover the given temperatures,
    to hold the given codes and to sit at the live operating point."""
    path = Path(folder) / name
    columns = table(path, ["temp-sweep", "v(vref1)", "v(vref2)", SUPPLY_CURRENT, *TRIM_LEVELS])
    order = np.argsort(columns["temp-sweep"], kind="stable")
    columns = {key: values[order] for key, values in columns.items()}
    if len(columns["temp-sweep"]) != len(temperatures) or not np.allclose(columns["temp-sweep"], temperatures):
        span = (f"{temperatures[0]:g} to {temperatures[-1]:g} C in {temperatures[1] - temperatures[0]:g} C steps"
                if len(temperatures) > 2 else " and ".join(f"{t:g} C" for t in temperatures))
        raise BenchError(f"{path}: the analysis does not cover {span}")
    for held, code in zip((array, 3 - array), codes):
        if trim_code(columns, held, vccd) != code:
            raise BenchError(f"{path}: TRIM{held} is {trim_code(columns, held, vccd)}, not {code}")
    check_running(-columns[SUPPLY_CURRENT], columns["v(vref1)"], SWEEP_LEAST_CURRENT, path.name,
                  vref2=columns["v(vref2)"], most_current=MOST_CORE_CURRENT)
    return columns


def read_search(folder, array, output, vccd, other_code):
    """The scan of one array, the box-method TC of its candidates, and the best code.

    The candidates are the codes whose whole sweep the run wrote; they must be
    the CANDIDATES codes with the least change from 0 to 70 C in the scan.
    """
    change = {}
    for code in CODES:
        ends = search_table(folder, scan_file(array, code), array, vccd, (code, other_code), SCAN_TEMPERATURES)
        search_table(folder, table_file(array, code), array, vccd, (code, other_code), (TABLE_TEMPERATURE,))
        values = ends[f"v({output})"]
        change[code] = abs(values[-1] - values[0]) / np.mean(values)

    candidates = [code for code in CODES if (Path(folder) / sweep_file(array, code)).is_file()]
    if len(candidates) != CANDIDATES:
        raise BenchError(f"{folder}: {len(candidates)} whole sweeps of TRIM{array}, not {CANDIDATES}")
    largest = max(change[code] for code in candidates)
    passed = [code for code in CODES if code not in candidates and change[code] < largest * (1 - CHANGE_TOLERANCE)]
    if passed:
        raise BenchError(f"{folder}: TRIM{array} code {passed[0]} changes less from 0 to 70 C than the swept "
                         f"codes {candidates}")

    figures = {}
    for code in candidates:
        columns = search_table(folder, sweep_file(array, code), array, vccd, (code, other_code), TEMPERATURES)
        try:
            figures[code] = box_tc_ppm(columns["temp-sweep"], columns[f"v({output})"])
        except ValueError as error:
            raise BenchError(f"{Path(folder) / sweep_file(array, code)}: {error}") from None
    return Search(best_code(figures), figures, change)


ROOM = 27.0
ROOM_COLUMNS = ["v(vref1)", "v(vref2)", SUPPLY_CURRENT, *TRIM_LEVELS]


def room_control():
    """Control lines of the 27 C point that follows a search, at the codes it left."""
    return f"dc temp {ROOM:g} {ROOM:g} 1\nwrdata room.txt {' '.join(ROOM_COLUMNS)}"


def room_point(folder, vccd, codes):
    """The 27 C point, checked to hold the given codes and the live operating point."""
    path = Path(folder) / "room.txt"
    values = table(path, ROOM_COLUMNS)
    found = (trim_code(values, 1, vccd), trim_code(values, 2, vccd))
    if found != tuple(codes):
        raise BenchError(f"{path}: codes {found} are not {codes[0]} and {codes[1]}")
    check_running(-values[SUPPLY_CURRENT], values["v(vref1)"], POINT_LEAST_CURRENT, path.name,
                  vref2=values["v(vref2)"], most_current=MOST_CORE_CURRENT)
    return values


def trim_search(corner, name, title, extra_control="", keep=(), arrays=(1, 2)):
    """Run the search at 1.8 V and any later analyses of the same deck, and read the search back."""
    body = dc_circuit(SEARCH_VDD, corner.vccd)
    control = search_control(corner.vccd, arrays, keep)
    if extra_control:
        control += "\n\n" + extra_control
    run(corner, name, deck(title, corner, body, control))

    first = read_search(corner.folder, 1, "vref1", corner.vccd, DEFAULT_CODE)
    second = read_search(corner.folder, 2, "vref2", corner.vccd, first.code) if 2 in arrays else None
    return first, second


# Wake-up

def offset_pct(joined, alone):
    """Change of an output when the replica is joined, in % of its value without."""
    if not alone > 0:
        raise BenchError(f"output {alone:g} V without the replica is not positive")
    return 100 * (joined / alone - 1)


# The sequencer's own T1Q_3, ahead of its isolation, and when to read it. The
# isolation holds the pin T1Q_3 high with PD high whether or not d_cosim runs.
SEQUENCER_T1Q3 = "v(seq_t1_3)"
RESET_CODE_CHECK = 5e-6


def check_sequencer_running(t, columns, pd_fall, vccd):
    """Fail unless the sequencer drives its reset code 5 us after PD falls.

    A d_cosim model that can't load its .vvp leaves every output at 0 without
    an error, while a running sequencer resets T1Q_3 high and keeps it so until
    its first kick, two CLK edges later at the soonest.
    """
    if np.interp(pd_fall + RESET_CODE_CHECK, t, columns[SEQUENCER_T1Q3]) < 0.7 * vccd:
        raise BenchError("the sequencer's T1Q_3 is low after PD falls, so the sequencer is not running")


def wakeup_figures(columns, final1, final2, vccd):
    """Wake-up figures of a transient with the sequencer, times in us."""
    t = columns["time"]
    low, high = 0.3 * vccd, 0.7 * vccd
    try:
        falls = [time for time, direction in edges(t, columns["v(pd)"], t[0], low, high) if direction < 0]
        if not falls:
            raise BenchError("PD never falls")
        pd_fall = falls[0]

        check_sequencer_running(t, columns, pd_fall, vccd)

        settled = []
        for name, final in (("v(vref1)", final1), ("v(vref2)", final2)):
            try:
                settled.append(settle_time(t, columns[name], pd_fall, 0.01, final))
            except ValueError as error:
                raise BenchError(f"{name} against the DC value {final * 1e3:.2f} mV: {error}") from None
        ready = first_rise(t, columns["v(vref_rdy)"], pd_fall, low, high)
        ready_edges = edges(t, columns["v(vref_rdy)"], pd_fall, low, high)
        boost = first_rise(t, columns["v(ben)"], pd_fall, low, high)
        loop_ok = first_rise(t, columns["v(loop_ok)"], pd_fall, low, high)
    except ValueError as error:
        raise BenchError(str(error)) from None

    return {
        "wakeup_us": (max(*settled, ready) - pd_fall) * 1e6,
        "rdy_margin_us": (ready - max(settled)) * 1e6,
        "rdy_edges": len(ready_edges),
        "vref1_at_boost_pct": 100 * np.interp(boost, t, columns["v(vref1)"]) / final1,
        "loop_ok_us": (loop_ok - pd_fall) * 1e6,
    }


# Output

def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(measure):
    """Run a bench's measure() and turn any failure into a message and exit status 1."""
    try:
        report(measure(Corner.from_environment()))
    except BenchError as error:
        print(f"{Path(sys.argv[0]).stem}: {error}", file=sys.stderr)
        sys.exit(1)
