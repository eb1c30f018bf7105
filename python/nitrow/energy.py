"""Read energy by block: the macro netlist with one supply per block."""

import os
import re
import sys

from nitrow import access
from nitrow import bench
from nitrow import waveform

DATA_FILE = "energy.txt"
SUFFIX = "_split"
REST = "rest"

# Supply group of each instance, by parent subcircuit and instance name
GROUPS = [
    ("nitrow", r"xfrontend", "front_end"),
    ("nitrow", r"xarray", "array"),
    ("nitrow", r"xrows", "row_decoder"),
    ("row_decoder", r"xreplica", "replica_wordline"),
    ("column_periphery", r"xprecharge\d+", "bitline_precharge"),
    ("column_periphery", r"xmux\d+", "column_mux"),
    ("column_periphery", r"xwrite\d+", "write_drivers"),
    ("column_periphery", r"xsense\d+", "sense_amplifiers"),
    ("sense_amp", r"XMBP", "q_outputs"),
    ("replica_column", r"xpch", "replica_precharge"),
    ("replica_column", r"xsae", "sae_driver"),
    ("sae_driver", r"XMDP", "detector"),
    ("replica_column", r"x(rep|dum)\d+", "replica_cells"),
    ("replica_column", r"xt[lr]\d+", "trim_units"),
    ("timing_control", r"xwlenend|xrwlenend", "timing_wlen"),
    ("timing_control", r"xpch|xpchbuf", "timing_pch"),
    ("timing_control", r"xrpch|xrpchbuf", "timing_rpch"),
    ("nitrow", r"xtiming", "timing_other"),
]


class NetlistError(ValueError):
    pass


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation with no line before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse(text):
    """Subcircuits as {name: (ports, body lines)}, in the order given."""
    subckts = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {words[1]} inside {current}")
            current = words[1]
            subckts[current] = ([w for w in words[2:] if "=" not in w], [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends with no subcircuit")
            current = None
        elif current is not None:
            subckts[current][1].append(line)
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return subckts


def instance(line):
    """Name, nodes, model and parameters of an X line."""
    words = line.split()
    plain = [index for index, word in enumerate(words) if "=" not in word]
    model_index = plain[-1]
    if model_index < 2:
        raise NetlistError(f"instance with no nodes: {line}")
    return words[0], words[1:model_index], words[model_index], words[model_index + 1:]


def group_of(parent, name, groups=GROUPS):
    for subckt, pattern, group in groups:
        if subckt == parent and re.fullmatch(pattern, name):
            return group
    return None


def inner_groups(subckts, groups=GROUPS):
    """Every supply group that each subcircuit holds, itself or below."""
    found = {}

    def visit(name, trail):
        if name in found:
            return found[name]
        if name in trail:
            raise NetlistError(f"subcircuit {name} contains itself")
        held = set()
        for line in subckts[name][1]:
            if line[0] not in "xX":
                continue
            label, nodes, model, _ = instance(line)
            group = group_of(name, label, groups)
            if group is not None and "VDD" in nodes:
                held.add(group)
            if model in subckts:
                held |= visit(model, trail + [name])
        found[name] = held
        return held

    for name in subckts:
        visit(name, [])
    return {name: sorted(held) for name, held in found.items()}


def supply(group):
    return f"VDD_{group}"


def split(subckts, groups=GROUPS):
    """Netlist text in which every grouped instance takes VDD from its own
    supply port, and every subcircuit passes the supplies of those below."""
    held = inner_groups(subckts, groups)
    text = []
    for name, (ports, body) in subckts.items():
        extra = [supply(group) for group in held[name]]
        text.append(f".subckt {name}{SUFFIX} " + " ".join(ports + extra))
        for line in body:
            if line[0] not in "xX":
                text.append(line)
                continue
            label, nodes, model, parameters = instance(line)
            group = group_of(name, label, groups)
            if group is not None:
                if "VDD" not in nodes:
                    raise NetlistError(f"{name}.{label} has no VDD node")
                nodes = [supply(group) if node == "VDD" else node for node in nodes]
            if model in subckts:
                nodes = nodes + [supply(inner) for inner in held[model]]
                model = model + SUFFIX
            text.append(" ".join([label] + nodes + [model] + parameters))
        text.append(f".ends {name}{SUFFIX}")
        text.append("")
    return "\n".join(text), held


def top_lines(held, top="nitrow"):
    """Supplies and the macro instance for the bench deck."""
    groups = held[top]
    lines = ["* supplies, one per block", f"v{REST} vdd 0 {{vdd}}"]
    lines += [f"v{group} {supply(group)} 0 {{vdd}}" for group in groups]
    ports = ("CLK EN WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 TRIM0 TRIM1 TRIM2 "
             "Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 vdd 0")
    lines.append(f"xdut {ports} " + " ".join(supply(group) for group in groups)
                 + f" {top}{SUFFIX}")
    return lines


def write_netlist(sources, path):
    text = "\n".join(open(source).read() for source in sources)
    netlist, held = split(parse(text))
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w") as handle:
        handle.write("* Generated by python/nitrow/energy.py; do not edit\n\n")
        handle.write(netlist + "\n")
        handle.write("\n".join(top_lines(held)) + "\n")
    return held


def supply_names(groups=GROUPS):
    """Every supply of the split netlist: the rest, then the groups in order."""
    return [REST] + sorted({group for _, _, group in groups})


def energies(waves, timing=access.TIMING, cycle=access.ENERGY_CYCLE, names=None):
    """Energy drawn from each supply over one read cycle, CLK rise to CLK rise."""
    time = waveform.column(waves, "time")
    vdd = waveform.column(waves, "v(vdd)")
    start, stop = timing.rise(cycle), timing.rise(cycle + 1)
    result = {}
    for name in names or supply_names():
        current = waveform.column(waves, f"i(v{name})")
        result[name] = -waveform.integral(time, vdd * current, start, stop)
    return result


def measure(folder):
    waves = waveform.load(os.path.join(folder, DATA_FILE))
    parts = energies(waves)
    figures = {f"energy_{name}_pj": value * 1e12 for name, value in sorted(parts.items())}
    figures["read_energy_pj"] = sum(parts.values()) * 1e12
    return figures


def main(argv):
    if len(argv) >= 3 and argv[1] == "netlist":
        held = write_netlist(argv[3:], argv[2])
        print(f"wrote {argv[2]} with supplies {', '.join(held['nitrow'])}")
        return 0
    if len(argv) in (2, 3) and argv[1] == "measure":
        return bench.run(argv, "energy", lambda: [], measure)
    print("usage: energy.py netlist OUTPUT NETLIST... | measure [FOLDER]", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
