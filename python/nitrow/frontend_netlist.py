"""Routed front end as a SPICE subcircuit of kit cells."""

import os
import re
import sys

from nitrow import flow

TOP = "nitrow_frontend"
CELL_PREFIX = "sky130_fd_sc_hd__"
PORTS = (["CLK", "IDLE", "EN", "WE"] + [f"A{bit}" for bit in range(5)]
         + [f"D{bit}" for bit in range(8)] + ["EN_L", "WE_L"]
         + [f"A_L{bit}" for bit in range(5)] + [f"D_L{bit}" for bit in range(8)])
SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}

# Cells with no devices, and decap cells, which only hold charge between the
# rails that every bench drives from an ideal source
DROPPED = re.compile(r"sky130_(fd|ef)_sc_hd__(tap\w*|fill_\d+|decap_\w+)$")

CAP_UNITS = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6}
DEFAULT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                             "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

TOKEN = re.compile(r"\\\S+|[A-Za-z_][\w$]*|\d+'[bBhHdD][0-9a-fA-FxXzZ_]+|\d+|[()\[\]:,.=]")


class NetlistError(ValueError):
    pass


def tokens(text):
    """Verilog tokens without comments; escaped names lose their backslash."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    result = []
    for statement in text.split(";"):
        words = []
        position = 0
        for match in TOKEN.finditer(statement):
            if statement[position:match.start()].strip():
                raise NetlistError(f"unreadable text near {statement[position:match.start()].strip()!r}")
            word = match.group(0)
            words.append(word[1:] if word.startswith("\\") else word)
            position = match.end()
        if statement[position:].strip():
            raise NetlistError(f"unreadable text near {statement[position:].strip()!r}")
        if words:
            result.append(words)
    return result


def bus_bits(words):
    """Names declared by input, output or wire words, bit by bit."""
    if len(words) >= 6 and words[1] == "[":
        high, low = int(words[2]), int(words[4])
        names = [word for word in words[6:] if word != ","]
        step = 1 if high >= low else -1
        return [f"{name}[{bit}]" for name in names for bit in range(low, high + step, step)]
    return [word for word in words[1:] if word != ","]


def net_name(words, start):
    """Net at words[start], with an optional bit select, and the next index."""
    name = words[start]
    if start + 3 < len(words) and words[start + 1] == "[" and words[start + 3] == "]":
        return f"{name}[{words[start + 2]}]", start + 4
    return name, start + 1


def parse_verilog(text):
    """Ports, nets and instances (cell, name, {pin: net}) of one module."""
    statements = tokens(text)
    if not statements or statements[0][0] != "module":
        raise NetlistError("no module at the start of the netlist")
    module = statements[0][1]
    ports, nets, instances = {}, set(), []
    for words in statements[1:]:
        keyword = words[0]
        if keyword == "endmodule":
            return module, ports, nets, instances
        if keyword in ("input", "output"):
            for name in bus_bits(words):
                ports[name] = keyword
                nets.add(name)
        elif keyword == "wire":
            nets.update(bus_bits(words))
        elif keyword == "assign":
            raise NetlistError("assign statements are not supported: " + " ".join(words))
        else:
            instances.append(parse_instance(words))
    raise NetlistError("the netlist has no endmodule")


def parse_instance(words):
    if len(words) < 4 or words[2] != "(" or words[-1] != ")":
        raise NetlistError("unreadable instance: " + " ".join(words))
    cell, name, pins = words[0], words[1], {}
    index = 3
    while index < len(words) - 1:
        if words[index] == ",":
            index += 1
            continue
        if words[index] != "." or words[index + 2] != "(":
            raise NetlistError(f"unreadable connection in {name}")
        pin = words[index + 1]
        if words[index + 3] == ")":
            pins[pin] = None
            index += 4
            continue
        net, index = net_name(words, index + 3)
        if words[index] != ")":
            raise NetlistError(f"unreadable connection of {name}.{pin}")
        pins[pin] = net
        index += 1
    return cell, name, pins


def cell_ports(text):
    """Port order of every subcircuit in a SPICE library."""
    ports = {}
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1]] = [word for word in words[2:] if "=" not in word]
    return ports


def parse_spef(text):
    """Total capacitance of every net in farads, by net name."""
    unit = None
    names = {}
    caps = {}
    section = None
    for raw in text.splitlines():
        words = raw.split()
        if not words:
            continue
        if words[0] == "*C_UNIT":
            if len(words) != 3 or words[2].upper() not in CAP_UNITS:
                raise NetlistError(f"unreadable capacitance unit: {raw.strip()}")
            unit = float(words[1]) * CAP_UNITS[words[2].upper()]
        elif words[0] == "*NAME_MAP":
            section = "names"
        elif words[0] == "*D_NET":
            section = None
            if unit is None:
                raise NetlistError("a net comes before the capacitance unit")
            if len(words) != 3:
                raise NetlistError(f"unreadable net line: {raw.strip()}")
            name = names.get(words[1], words[1]).replace("\\", "")
            try:
                caps[name] = float(words[2]) * unit
            except ValueError:
                raise NetlistError(f"unreadable capacitance: {raw.strip()}") from None
        elif section == "names" and words[0].startswith("*") and len(words) == 2:
            names[words[0]] = words[1]
        elif words[0].startswith("*") and words[0] not in ("*CONN", "*CAP", "*RES", "*END", "*P", "*I"):
            section = None
    if unit is None:
        raise NetlistError("the parasitics have no capacitance unit")
    if not caps:
        raise NetlistError("the parasitics hold no net")
    return caps


def label(name):
    return re.sub(r"\W", "_", name)


def node_of(net, ports):
    """SPICE node of a Verilog net: pins lose their brackets, other nets are prefixed."""
    plain = re.sub(r"\[(\d+)\]$", r"\1", net)
    if net in ports:
        return plain
    return "n_" + label(plain)


def convert(verilog, spef, library):
    """SPICE lines of the routed front end, with one lumped capacitor per net."""
    module, ports, nets, instances = parse_verilog(verilog)
    if module != TOP:
        raise NetlistError(f"module {module} is not {TOP}")
    expected = set(PORTS)
    found = {node_of(port, ports) for port in ports}
    if found != expected:
        raise NetlistError("ports differ: " + " ".join(sorted(found ^ expected)))
    cells = cell_ports(library)
    caps = parse_spef(spef)

    nodes = {net: node_of(net, ports) for net in nets}
    if len(set(nodes.values())) != len(nodes):
        raise NetlistError("two nets map to one node")
    connections = {net: 1 if net in ports else 0 for net in nets}
    lines = [f".subckt {TOP} " + " ".join(PORTS + ["VDD", "VSS"])]
    kept = 0
    for cell, name, pins in instances:
        if DROPPED.match(cell):
            continue
        if not cell.startswith(CELL_PREFIX) or cell not in cells:
            raise NetlistError(f"{name} is of cell {cell}, which the library lacks")
        order = []
        for pin in cells[cell]:
            if pin in SUPPLIES:
                order.append(SUPPLIES[pin])
                continue
            if pin not in pins:
                raise NetlistError(f"{name} leaves pin {pin} out")
            net = pins[pin]
            if net is None:
                order.append(f"n_{label(name)}_{pin}_open")
                continue
            if net not in nodes:
                raise NetlistError(f"{name}.{pin} is on undeclared net {net}")
            connections[net] += 1
            order.append(nodes[net])
        extra = set(pins) - set(cells[cell])
        if extra:
            raise NetlistError(f"{name} has pins that {cell} lacks: {' '.join(sorted(extra))}")
        lines.append(" ".join(["x" + label(name)] + order + [cell]))
        kept += 1
    if kept == 0:
        raise NetlistError("the netlist has no cell")

    lines.append("")
    lines.append("* Routed wire capacitance, lumped on each net")
    unknown = set(caps) - set(nets)
    if unknown:
        raise NetlistError("parasitics of unknown nets: " + " ".join(sorted(unknown)))
    for net in sorted(nets, key=lambda item: nodes[item]):
        if net not in caps:
            if connections[net] >= 2:
                raise NetlistError(f"net {net} has no parasitics")
            continue
        lines.append(f"cwire_{nodes[net]} {nodes[net]} VSS {caps[net] * 1e15:.4f}f")
    lines.append(f".ends {TOP}")
    return lines


def read(path):
    if not os.path.isfile(path):
        raise NetlistError(f"missing file {path}")
    with open(path) as handle:
        return handle.read()


def write(work, output, library=DEFAULT_CELLS):
    results = flow.results_dir(work)
    lines = convert(read(os.path.join(results, "6_final.v")),
                    read(os.path.join(results, "6_final.spef")), read(library))
    header = [f"* Generated by python/nitrow/frontend_netlist.py from the routed front end in {work}; do not edit",
              "* Tap and fill cells have no devices and are left out, and so are decap cells.", ""]
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    with open(output, "w") as handle:
        handle.write("\n".join(header + lines) + "\n")
    cells = sum(1 for line in lines if line.startswith("x"))
    caps = sum(1 for line in lines if line.startswith("cwire_"))
    print(f"wrote {output}: {cells} cells, {caps} wire capacitors")


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: frontend_netlist.py WORK OUTPUT [CELL_LIBRARY]", file=sys.stderr)
        return 2
    try:
        write(*argv[1:])
    except NetlistError as error:
        print(f"frontend_netlist: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
