"""Supply split of the macro netlist and the energy of each supply."""

import os
import re

import numpy as np
import pytest

from nitrow import energy
from nitrow import waveform

ROOT = os.path.join(os.path.dirname(__file__), "..")

NETLIST = """
.subckt leaf IN OUT VDD VSS
XMP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1
+ nf=1
XMN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5
.ends
.subckt middle IN OUT VDD VSS
xa IN MID VDD VSS leaf
xb MID OUT VDD VSS leaf
c1 MID VSS 1f
.ends
.subckt top IN OUT VDD VSS
xm IN OUT VDD VSS middle
xl IN SPARE VDD VSS leaf
.ends
"""

GROUPS = [
    ("top", r"xl", "loose"),
    ("middle", r"xb", "second"),
    ("leaf", r"XMP", "pull_up"),
]


def split_lines():
    text, held = energy.split(energy.parse(NETLIST), GROUPS)
    return {line.split()[0]: line for line in text.splitlines() if line and not
            line.startswith(".ends")}, held, text


def test_split_gives_each_group_its_supply():
    lines, held, _ = split_lines()
    assert held["leaf"] == ["pull_up"]
    assert held["middle"] == ["pull_up", "second"]
    assert held["top"] == ["loose", "pull_up", "second"]
    assert lines["XMP"].split()[1:5] == ["OUT", "IN", "VDD_pull_up", "VDD_pull_up"]
    assert lines["XMN"].split()[1:5] == ["OUT", "IN", "VSS", "VSS"]
    assert lines["xa"].split() == ["xa", "IN", "MID", "VDD", "VSS", "VDD_pull_up", "leaf_split"]
    assert lines["xb"].split() == ["xb", "MID", "OUT", "VDD_second", "VSS", "VDD_pull_up",
                                   "leaf_split"]
    assert lines["xl"].split()[3] == "VDD_loose"


def test_split_renames_and_extends_ports():
    _, _, text = split_lines()
    assert ".subckt top_split IN OUT VDD VSS VDD_loose VDD_pull_up VDD_second" in text
    assert ".subckt leaf_split IN OUT VDD VSS VDD_pull_up" in text
    assert "nf=1" in text
    assert " c1 MID VSS 1f" not in text and "c1 MID VSS 1f" in text


def test_grouped_instance_without_supply_fails():
    groups = [("leaf", r"XMN", "pull_down")]
    with pytest.raises(energy.NetlistError, match="no VDD"):
        energy.split(energy.parse(NETLIST), groups)


@pytest.mark.parametrize("text", [
    ".subckt a X\nr1 X 0 1\n",
    ".ends\n",
    ".subckt a X\n.subckt b Y\n.ends\n.ends\n",
    "+ X 0 1\n",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(energy.NetlistError):
        energy.parse(text)


def waves_for(currents, vdd=1.8, step=10e-12):
    """Constant supply currents, drawn only inside the energy read cycle."""
    timing = energy.access.TIMING
    cycle = energy.access.ENERGY_CYCLE
    time = np.arange(0.0, timing.rise(cycle + 2), step)
    inside = (time >= timing.rise(cycle)) & (time <= timing.rise(cycle + 1))
    waves = {"time": time, "v(vdd)": np.full_like(time, vdd)}
    for name, amps in currents.items():
        waves[f"i(v{name})"] = np.where(inside, -amps, -5 * amps)
    return waves


def test_energy_of_each_supply():
    period = energy.access.TIMING.period
    result = energy.energies(waves_for({"rest": 1e-3, "array": 2e-3}), names=["rest", "array"])
    assert result["rest"] == pytest.approx(1.8 * 1e-3 * period, rel=1e-3)
    assert result["array"] == pytest.approx(1.8 * 2e-3 * period, rel=1e-3)
    swapped = energy.energies(waves_for({"rest": 2e-3, "array": 1e-3}), names=["rest", "array"])
    assert swapped["rest"] == pytest.approx(result["array"], rel=1e-6)
    assert swapped["array"] == pytest.approx(result["rest"], rel=1e-6)


def test_energy_sign_follows_the_source_current():
    result = energy.energies(waves_for({"rest": -1e-3}), names=["rest"])
    assert result["rest"] < 0


def test_missing_supply_fails():
    with pytest.raises(waveform.WaveformError):
        energy.energies(waves_for({"rest": 1e-3}), names=["rest", "array"])


def test_measure_sums_every_supply(tmp_path):
    names = energy.supply_names()
    waves = waves_for({name: 1e-4 for name in names})
    header = ["time", "v(vdd)"] + [f"i(v{name})" for name in names]
    rows = np.column_stack([waves[name] for name in header])
    with open(tmp_path / energy.DATA_FILE, "w") as handle:
        handle.write(" ".join(header) + "\n")
        np.savetxt(handle, rows)
    figures = energy.measure(str(tmp_path))
    parts = [value for name, value in figures.items() if name != "read_energy_pj"]
    assert len(parts) == len(names)
    assert figures["read_energy_pj"] == pytest.approx(sum(parts))
    assert figures["read_energy_pj"] == pytest.approx(
        len(names) * 1.8 * 1e-4 * energy.access.TIMING.period * 1e12, rel=1e-3)


def test_deck_saves_every_supply_of_the_macro():
    sources = [os.path.join(ROOT, "spice", name) for name in (
        "array.spice", "replica_wordline.spice", "row_decoder.spice",
        "column_periphery.spice", "replica_column.spice", "nitrow.spice")]
    leaves = os.path.join(ROOT, "build", "xschem")
    frontend = os.path.join(ROOT, "build", "frontend", "nitrow_frontend.spice")
    if not os.path.isdir(leaves) or not os.path.isfile(frontend):
        pytest.fail("build/xschem or the front end netlist is missing: run make first")
    sources += [os.path.join(leaves, name) for name in sorted(os.listdir(leaves))]
    sources.append(frontend)
    text = "\n".join(open(source).read() for source in sources)
    split_text, held = energy.split(energy.parse(text))
    assert [energy.REST] + held["nitrow"] == energy.supply_names()
    assert held["nitrow_frontend"] == []
    frontend_line = next(line for line in split_text.splitlines() if line.startswith("xfrontend "))
    assert frontend_line.split()[-3:-1] == ["VDD_front_end", "VSS"]
    assert frontend_line.split()[-1] == "nitrow_frontend_split"
    deck = open(os.path.join(ROOT, "benches", "energy.sp")).read()
    saved = re.search(r"^wrdata energy.txt v\(vdd\) (.*)$", deck, re.M).group(1).split()
    assert saved == [f"i(v{name})" for name in energy.supply_names()]
