"""The sense bench's SAE load stands in for the amplifier's own SAE gates."""

import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def schematic_sizes(text, names):
    """(model, W, L) of each named device in an xschem schematic."""
    sizes = {}
    for match in re.finditer(r"^C \{sky130_fd_pr/(\w+)\.sym\}[^{]*\{name=(\w+)\s+(.*?)\}", text, re.M | re.S):
        model, name, body = match.groups()
        if name in names:
            width = re.search(r"^W=([\d.]+)", body, re.M)
            length = re.search(r"^L=([\d.]+)", body, re.M)
            if not width or not length:
                raise ValueError(f"{name} has no W or L")
            sizes[name] = (model, float(width.group(1)), float(length.group(1)))
    missing = set(names) - set(sizes)
    if missing:
        raise ValueError(f"no device {', '.join(sorted(missing))}")
    return sizes


def netlist_sizes(text, names):
    """(model, W, L) of each named device in a SPICE subcircuit."""
    sizes = {}
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        words = line.split()
        if words and words[0] in {f"X{name}" for name in names}:
            model = words[5].replace("sky130_fd_pr__", "")
            width = float(re.search(r"\bW=([\d.]+)", line).group(1))
            length = float(re.search(r"\bL=([\d.]+)", line).group(1))
            sizes[words[0][1:]] = (model, width, length)
    missing = set(names) - set(sizes)
    if missing:
        raise ValueError(f"no device {', '.join(sorted(missing))}")
    return sizes


def test_load_devices_match_the_amplifier():
    names = ("MT", "MRL", "MRR", "MISL", "MISR")
    amplifier = schematic_sizes((ROOT / "xschem/sense_amp.sch").read_text(), names)
    load = netlist_sizes((ROOT / "benches/sae_load.spice").read_text(), names)
    assert load == amplifier


def test_size_readers_find_known_answers_and_fail_on_missing_devices():
    schematic = "C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MT\nL=0.3\nW=2.0\nnf=1}\n"
    assert schematic_sizes(schematic, ("MT",)) == {"MT": ("nfet_01v8", 2.0, 0.3)}
    netlist = "XMT A B C D sky130_fd_pr__nfet_01v8 L=0.3 W=2.0 nf=1\n"
    assert netlist_sizes(netlist, ("MT",)) == {"MT": ("nfet_01v8", 2.0, 0.3)}
    with pytest.raises(ValueError):
        schematic_sizes(schematic, ("MT", "MRL"))
    with pytest.raises(ValueError):
        netlist_sizes(netlist, ("MRR",))
