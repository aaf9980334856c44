"""SPICE netlist of the synthesised sequencer on the kit's sky130_fd_sc_hd transistor netlists.

Usage: seq_netlist.py NETLIST.json CELLS.spice OUT.spice

NETLIST.json is the Yosys JSON of the flow's gate-level netlist. The output
holds the kit's definition of every cell that the netlist uses, copied from
CELLS.spice, then the subcircuit culvet_seq_cells with the ports
VPWR VGND and the module's ports bit by bit (trim1[0] becomes trim1_0), in
the order of PORTS.
"""

import json
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.common.culvet_bench import logical_lines  # noqa: E402

TOP = "culvet_seq"
SUBCIRCUIT = "culvet_seq_cells"

# Ports of culvet_seq in the order of its declaration, which the testbench
# includes follow; the synthesised netlist may list them in another.
PORTS = ("pd", "clk", "loop_ok", "trim1", "trim2", "vref_rdy", "replica_en", "boost_en", "trim1_q", "trim2_q")

# Supply pins of the kit's cells, and the port they take. The n-well and the
# p-substrate ties follow the rails, as the library's tap cells do.
SUPPLIES = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}


class NetlistError(Exception):
    pass


def kit_cells(text):
    """Port lists and full text of each .subckt of the kit's SPICE file, + continuations joined."""
    cells, current, lines = {}, None, []
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{words[1]} starts inside {current}")
            current, ports, lines = words[1], words[2:], [line]
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends outside a subcircuit")
            cells[current] = (ports, "\n".join(lines + [line]))
            current = None
        elif current is not None:
            lines.append(line)
    if current is not None:
        raise NetlistError(f"{current} has no .ends")
    return cells


def bit_names(module):
    """Net name of every bit that a port carries, and the ports in the order of PORTS."""
    if set(module["ports"]) != set(PORTS):
        raise NetlistError(f"{TOP} has the ports {', '.join(module['ports'])}, not {', '.join(PORTS)}")
    names, ports = {}, []
    for port in PORTS:
        info = module["ports"][port]
        if info["direction"] not in ("input", "output"):
            raise NetlistError(f"port {port} is {info['direction']}")
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if not isinstance(bit, int):
                raise NetlistError(f"port {port} carries the constant {bit!r}")
            name = port if len(bits) == 1 else f"{port}_{index}"
            if bit in names:
                raise NetlistError(f"bit {bit} is on both {names[bit]} and {name}")
            names[bit] = name
            ports.append(name)
    return names, ports


def instance_name(name, used):
    base = "X" + re.sub(r"[^A-Za-z0-9_]", "_", name)
    name, count = base, 1
    while name.lower() in used:
        count += 1
        name = f"{base}_{count}"
    used.add(name.lower())
    return name


def spice(netlist, cells):
    modules = netlist.get("modules", {})
    if TOP not in modules:
        raise NetlistError(f"no module {TOP} in the netlist")
    module = modules[TOP]
    names, ports = bit_names(module)

    def net(bit):
        if bit == "0":
            return "VGND"
        if bit == "1":
            return "VPWR"
        if not isinstance(bit, int):
            raise NetlistError(f"an undriven constant {bit!r} in the netlist")
        return names.get(bit, f"n{bit}")

    lines, used, types = [], set(), []
    for name, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in cells:
            raise NetlistError(f"{name}: the kit has no SPICE cell {kind}")
        if kind not in types:
            types.append(kind)
        instance = instance_name(name, used)
        connections = cell["connections"]
        unknown = set(connections) - set(cells[kind][0])
        if unknown:
            raise NetlistError(f"{name}: {kind} has no pin {', '.join(sorted(unknown))}")
        nodes = []
        for pin in cells[kind][0]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in connections:
                bits = connections[pin]
                if len(bits) != 1:
                    raise NetlistError(f"{name}: pin {pin} carries {len(bits)} bits")
                nodes.append(net(bits[0]))
            else:
                nodes.append(f"nc_{instance[1:]}_{pin}")
        lines.append(" ".join([instance, *nodes, kind]))
    if not lines:
        raise NetlistError(f"{TOP} has no cells")

    text = [f"* Written by scripts/seq_netlist.py: {TOP} on the kit's cells, {len(lines)} instances"]
    text += [cells[kind][1] for kind in sorted(types)]
    text += [" ".join([".subckt", SUBCIRCUIT, "VPWR", "VGND", *ports]), *lines, f".ends {SUBCIRCUIT}", ""]
    return "\n".join(text)


def main(arguments):
    if len(arguments) != 3:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    netlist_path, cells_path, out_path = map(Path, arguments)
    try:
        netlist = json.loads(netlist_path.read_text())
        cells = kit_cells(cells_path.read_text())
        Path(out_path).write_text(spice(netlist, cells))
    except (OSError, ValueError, KeyError, NetlistError) as error:
        print(f"seq_netlist: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
