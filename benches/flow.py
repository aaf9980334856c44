"""Sequencer through the stock OpenROAD flow: worst slack at the slow and fast libraries, and routing violations."""

import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.common.culvet_bench import COMMON, ROOT, BenchError, logical_lines, report, source_text  # noqa: E402

FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
RUN_SCRIPT = FLOW / "run.sh"
CORNER_SCRIPT = FLOW / "corner_sta.tcl"
SDC = FLOW / "culvet_seq.sdc"
CORNERS = ("slow", "fast")

DESIGN = "culvet_seq"
STAGE_FOLDERS = {kind: Path("work") / kind / "sky130hd" / DESIGN / "base" for kind in ("results", "reports", "logs")}

# The testbench decks that place the sequencer and the macro, in deck order
DECK_INCLUDES = (COMMON / "macro.inc", COMMON / "sequencer.inc")
SEQUENCER = "culvet_seq_ana"

# RTL output ports and the pins of culvet_seq_ana that carry them
OUTPUT_PINS = {
    "vref_rdy": "vref_rdy",
    "replica_en": "replica_en",
    "boost_en": "boost_en",
    **{f"trim{array}_q[{bit}]": f"t{array}q_{bit}" for array in (1, 2) for bit in range(4)},
}


# Gate capacitance
# Oxide thickness and gate overlap per side at the kit's nominal oxide, from
# libs.tech/combined/continuous/models_fet.spice of sky130A: toxe (m) and
# cgso = cgdo (F/m) of each device's BSIM4 models, with epsrox = 3.9. The
# overlap to the bulk (cgbo, 1e-13 F/m of length) is left out. A gate counts
# at its full Cox W L, which is the most it reaches, in strong inversion.
EPSILON_OXIDE = 3.9 * 8.8541878128e-12


@dataclasses.dataclass(frozen=True)
class GateModel:
    toxe: float
    overlap: float

    @property
    def oxide_f_per_um2(self):
        return EPSILON_OXIDE / self.toxe * 1e-12

    @property
    def overlap_f_per_um(self):
        return 2 * self.overlap * 1e-6


GATES = {
    "sky130_fd_pr__nfet_01v8": GateModel(4.148e-9, 2.449068e-10),
    "sky130_fd_pr__pfet_01v8": GateModel(4.23e-9, 5.248925e-11),
    "sky130_fd_pr__nfet_g5v0d10v5": GateModel(1.16e-8, 2.754679e-10),
}

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise BenchError(f"{text!r} is not a number")
    value = float(match.group(1))
    if match.group(2):
        value *= SCALE[match.group(2).lower()]
    return value


# SPICE text

@dataclasses.dataclass
class Element:
    name: str
    nodes: list
    model: str
    params: dict


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list
    text: str


def split_element(words):
    """Nodes, model and parameters of an X line."""
    named = [index for index, word in enumerate(words) if "=" in word or word == "params:"]
    last = named[0] if named else len(words)
    if last < 3:
        raise BenchError(f"{words[0]}: no nodes and subcircuit")
    params = {}
    for word in words[last:]:
        if word == "params:":
            continue
        key, _, value = word.partition("=")
        if not value:
            raise BenchError(f"{words[0]}: parameter {word!r} has no value")
        params[key] = value
    return Element(words[0], words[1:last - 1], words[last - 1], params)


def parse_element(words):
    kind = words[0][0]
    if kind == "x":
        return split_element(words)
    if kind == "c":
        if len(words) < 4:
            raise BenchError(f"{words[0]}: a capacitor needs two nodes and a value")
        return Element(words[0], words[1:3], "", {"c": words[3]})
    # Other elements keep their first two nodes, which is enough to see what they touch.
    return Element(words[0], words[1:3], "", {})


def read_spice(path, subcircuits, top, seen=None):
    """Subcircuits and top-level elements of a SPICE file, following its includes."""
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if path in seen:
        return
    seen.add(path)
    text = source_text(path).replace("$ROOT", str(ROOT))
    current = None
    for line in logical_lines(text):
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.split()[0].lower() in (".include", ".inc"):
            words = line.split()
            if len(words) != 2:
                raise BenchError(f"{path}: {line!r} names no single file")
            read_spice(path.parent / words[1].strip("'\""), subcircuits, top, seen)
            continue
        line = line.lower()
        words = line.split()
        keyword = words[0]
        if keyword == ".subckt":
            if current is not None:
                raise BenchError(f"{path}: {words[1]} is defined inside {current.name}")
            ports = []
            for word in words[2:]:
                if "=" in word or word == "params:":
                    break
                ports.append(word)
            current = Subcircuit(words[1], ports, [], "")
            lines = [line]
        elif keyword == ".ends":
            if current is None:
                raise BenchError(f"{path}: .ends outside a subcircuit")
            current.text = "\n".join(lines + [".ends"])
            known = subcircuits.get(current.name)
            if known is not None and known.text != current.text:
                raise BenchError(f"{path}: {current.name} is defined twice, differently")
            subcircuits[current.name] = current
            current = None
        elif keyword.startswith("."):
            continue
        else:
            element = parse_element(words)
            if current is None:
                top.append(element)
            else:
                current.elements.append(element)
                lines.append(line)
    if current is not None:
        raise BenchError(f"{path}: {current.name} has no .ends")


# Loads

@dataclasses.dataclass
class Load:
    gate_f: float = 0.0
    wire_f: float = 0.0
    gates: int = 0

    @property
    def total_f(self):
        return self.gate_f + self.wire_f


def device_count(element):
    """Parallel copies of an instance: m, where the kit's mult only scales mismatch."""
    text = element.params.get("m", "1")
    try:
        count = float(text)
    except ValueError:
        raise BenchError(f"{element.name}: m = {text!r} is not a plain number") from None
    if count < 1 or count != int(count):
        raise BenchError(f"{element.name}: m = {text!r} is not a whole count")
    return int(count)


def gate_capacitance(element):
    """Gate capacitance of one kit MOSFET instance with its copies, in F."""
    model = GATES[element.model]
    size = {}
    for key in ("w", "l"):
        text = element.params.get(key)
        if text is None:
            raise BenchError(f"{element.name}: no {key}")
        try:
            size[key] = float(text)
        except ValueError:
            raise BenchError(f"{element.name}: {key} = {text!r} is not a plain number in um") from None
        if not size[key] > 0:
            raise BenchError(f"{element.name}: {key} = {text} is not positive")
    if float(element.params.get("nf", "1")) != 1:
        raise BenchError(f"{element.name}: fingers (nf) are not handled")
    width, length = size["w"], size["l"]
    return device_count(element) * (model.oxide_f_per_um2 * width * length + model.overlap_f_per_um * width)


def trace(subcircuits, elements, nets, where, load, skip=()):
    """Add the gates and capacitors on NETS, within ELEMENTS and every level below, to LOAD."""
    for element in elements:
        if element.name in skip:
            continue
        touched = [index for index, node in enumerate(element.nodes) if node in nets]
        if not touched:
            continue
        place = f"{where}.{element.name}" if where else element.name
        kind = element.name[0]
        if kind == "c":
            if all(node in nets for node in element.nodes):
                continue
            value = spice_number(element.params["c"])
            if value < 0:
                raise BenchError(f"{place}: negative capacitance")
            load.wire_f += value
        elif kind == "x" and element.model in GATES:
            if len(element.nodes) != 4:
                raise BenchError(f"{place}: a MOSFET needs four nodes")
            if touched != [1]:
                terminals = ", ".join("dgsb"[index] for index in touched)
                raise BenchError(f"{place}: the net reaches terminal {terminals}, not only the gate, "
                                 "and junction capacitance is not counted")
            load.gate_f += gate_capacitance(element)
            load.gates += device_count(element)
        elif kind == "x" and element.model in subcircuits:
            child = subcircuits[element.model]
            if len(element.nodes) != len(child.ports):
                raise BenchError(f"{place}: {len(element.nodes)} nodes for the {len(child.ports)} ports of {child.name}")
            if element.params.get("m", "1") != "1":
                raise BenchError(f"{place}: copies of a subcircuit (m) are not handled")
            inner = {child.ports[index] for index in touched}
            trace(subcircuits, child.elements, inner, place, load)
        else:
            raise BenchError(f"{place}: the net reaches {element.model or element.name}, whose load is not known")


def sequencer_loads(netlist, includes=DECK_INCLUDES):
    """Gate and wire capacitance that each sequencer output drives in the testbench, by RTL port."""
    subcircuits, top = {}, []
    read_spice(netlist, subcircuits, top)
    for path in includes:
        read_spice(path, subcircuits, top)

    drivers = [element for element in top if element.name[0] == "x" and element.model == SEQUENCER]
    if len(drivers) != 1:
        raise BenchError(f"{len(drivers)} instances of {SEQUENCER} in the testbench, not 1")
    driver = drivers[0]
    ports = subcircuits[SEQUENCER].ports
    if len(driver.nodes) != len(ports):
        raise BenchError(f"{driver.name}: {len(driver.nodes)} nodes for the {len(ports)} ports of {SEQUENCER}")
    nets = dict(zip(ports, driver.nodes))

    loads = {}
    for port, pin in OUTPUT_PINS.items():
        if pin not in nets:
            raise BenchError(f"{SEQUENCER} has no pin {pin}")
        load = Load()
        trace(subcircuits, top, {nets[pin]}, "", load, skip={driver.name})
        if not load.total_f > 0:
            raise BenchError(f"{port} ({nets[pin]}) drives nothing in the testbench")
        loads[port] = load
    return loads


def load_sdc(loads, netlist):
    """SDC lines with the output loads in pF, the library's unit."""
    lines = [f"# Written by benches/flow.py from {netlist}: gate (Cox W L and overlap) and wire capacitance"]
    for port, load in loads.items():
        lines.append(f"# {port}: {load.gates} gates {load.gate_f * 1e15:.2f} fF, wire {load.wire_f * 1e15:.2f} fF")
        lines.append(f"set_load {load.total_f * 1e12:.6f} [get_ports {{{port}}}]")
    return "\n".join(lines) + "\n"


# Reports

SLACK_LINE = re.compile(r"^culvet_slack (setup|hold) (\S+)$")
LARGEST_SLACK_NS = 1e6


def corner_slack(text, where):
    """Worst setup and hold slack, in ns, from the log of corner_sta.tcl."""
    for line in text.splitlines():
        if line.startswith("Warning: There ") or re.match(r"^(Error|\[ERROR)", line):
            raise BenchError(f"{where}: {line.strip()}")
    unannotated = re.findall(r"^culvet_unannotated (\d+)$", text, re.MULTILINE)
    if len(unannotated) != 1:
        raise BenchError(f"{where}: no count of drivers without parasitics")
    if int(unannotated[0]):
        raise BenchError(f"{where}: {unannotated[0]} drivers of loaded nets have no parasitics")
    found = {}
    for line in text.splitlines():
        match = SLACK_LINE.match(line.strip())
        if not match:
            continue
        check, value = match.groups()
        if check in found:
            raise BenchError(f"{where}: {check} slack printed twice")
        try:
            slack = float(value)
        except ValueError:
            raise BenchError(f"{where}: {check} slack {value!r} is not a number") from None
        if not math.isfinite(slack) or abs(slack) >= LARGEST_SLACK_NS:
            raise BenchError(f"{where}: {check} slack {value} means no constrained path")
        found[check] = slack
    for check in ("setup", "hold"):
        if check not in found:
            raise BenchError(f"{where}: no {check} slack")
    return found


def worst_slack(corners):
    """Least setup and hold slack over the corners, each with the corner it came from."""
    if not corners:
        raise BenchError("no corner was timed")
    worst = {}
    for check in ("setup", "hold"):
        corner = min(corners, key=lambda name: corners[name][check])
        worst[check] = (corners[corner][check], corner)
    return worst


VIOLATIONS_LINE = re.compile(r"Number of violations = (\d+)\.")


def route_violations(report_text, log_text, where):
    """Violations in the detailed router's DRC report, checked against its log's last count."""
    counts = VIOLATIONS_LINE.findall(log_text)
    if "Complete detail routing" not in log_text or not counts:
        raise BenchError(f"{where}: the router's log has no final violation count")
    entries = 0
    for line in report_text.splitlines():
        if line.startswith("violation type:"):
            entries += 1
        elif line.strip() and not line.startswith(("\tsrcs:", "\tbbox", "\tcomment:", "  ")):
            raise BenchError(f"{where}: unexpected line {line.strip()!r} in the DRC report")
    if entries != int(counts[-1]):
        raise BenchError(f"{where}: {entries} violations in the report, {counts[-1]} in the log")
    return entries


# Runs

def environment_path(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set")
    return Path(value)


def run(command, log, folder, environment=None):
    with log.open("w") as output:
        done = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                              env=environment or os.environ)
    if done.returncode:
        raise BenchError(f"{' '.join(map(str, command))} exited with {done.returncode}, see {log}")
    return log.read_text(errors="replace")


def flow_liberty(folder):
    """The Liberty files that the flow reads for each corner, as its Makefile expands them."""
    flow_home = environment_path("FLOW_HOME")
    names = [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    printed = run(["make", "--no-print-directory", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}",
                   f"WORK_HOME={folder / 'work'}", *(f"print-{name}" for name in names)],
                  folder / "liberty.log", folder)
    found = {}
    for corner, name in zip(CORNERS, names):
        match = re.search(rf"^{name}: (\S+)\s*$", printed, re.MULTILINE)
        if not match or not Path(match.group(1)).is_file():
            raise BenchError(f"the flow names no single Liberty file for {corner}")
        found[corner] = Path(match.group(1))
    return found


def measure(folder, netlist):
    loads = sequencer_loads(netlist)
    shutil.rmtree(folder / "work", ignore_errors=True)
    (folder / "loads.sdc").write_text(load_sdc(loads, netlist))

    run(["sh", str(RUN_SCRIPT), str(folder)], folder / "run.log", folder)

    results = folder / STAGE_FOLDERS["results"]
    reports = folder / STAGE_FOLDERS["reports"]
    logs = folder / STAGE_FOLDERS["logs"]
    for path in (results / "6_final.odb", results / "6_final.spef", reports / "6_finish.rpt",
                 reports / "5_route_drc.rpt", logs / "5_2_route.log"):
        if not path.is_file():
            raise BenchError(f"{path}: the flow left no such file")

    corners = {}
    for corner, liberty in flow_liberty(folder).items():
        environment = dict(os.environ, CULVET_LIBERTY=str(liberty), CULVET_ODB=str(results / "6_final.odb"),
                           CULVET_SPEF=str(results / "6_final.spef"), CULVET_SDC=str(SDC),
                           CULVET_FLOW_LOADS=str(folder / "loads.sdc"))
        log = folder / f"sta_{corner}.log"
        text = run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(CORNER_SCRIPT)],
                   log, folder, environment)
        corners[corner] = corner_slack(text, log)
    worst = worst_slack(corners)

    violations = route_violations(source_text(reports / "5_route_drc.rpt"), source_text(logs / "5_2_route.log"),
                                  reports / "5_route_drc.rpt")
    for check, (slack, corner) in worst.items():
        print(f"flow: worst {check} slack {slack:.4f} ns at the {corner} library", file=sys.stderr)
    return {
        "setup_slack_ns": worst["setup"][0],
        "hold_slack_ns": worst["hold"][0],
        "route_violations": violations,
    }


def main():
    try:
        folder = environment_path("SIGNOFF_DIR").resolve()
        netlist = environment_path("SIGNOFF_NETLIST")
        if not netlist.is_file():
            raise BenchError(f"{netlist}: no such file")
        folder.mkdir(parents=True, exist_ok=True)
        report(measure(folder, netlist))
    except BenchError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
