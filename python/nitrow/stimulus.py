"""Pin stimulus for the macro benches."""

from dataclasses import dataclass

ROWS = 16
COLUMNS = 16
WORDS = 32
BITS = 8
SOURCE_OHMS = 500
HIGH = "{vdd}"
LOW = "0"


@dataclass(frozen=True)
class Timing:
    period: float = 7.5e-9
    high: float = 4.5e-9
    start: float = 2e-9
    edge: float = 100e-12
    change: float = 1.5e-9

    def rise(self, cycle):
        return self.start + cycle * self.period

    def fall(self, cycle):
        return self.rise(cycle) + self.high

    def inputs(self, cycle):
        """Time at which the inputs of a cycle start to change."""
        return 0.0 if cycle == 0 else self.fall(cycle - 1) + self.change

    def stop(self, cycles):
        return self.rise(cycles) + self.edge


@dataclass(frozen=True)
class Cycle:
    op: str
    address: int = 0
    data: int = 0

    def __post_init__(self):
        if self.op not in ("read", "write", "idle"):
            raise ValueError(f"unknown operation {self.op}")
        if not 0 <= self.address < WORDS:
            raise ValueError(f"address {self.address} out of range")
        if not 0 <= self.data < 1 << BITS:
            raise ValueError(f"data {self.data} out of range")


def row_of(address):
    return address >> 1


def column_of(address, bit):
    return 2 * bit + (address & 1)


def checkerboard(address, pattern):
    """Word that puts a checkerboard (pattern 0) or its inverse on the array."""
    row = row_of(address)
    word = 0
    for bit in range(BITS):
        if (row + column_of(address, bit) + pattern) % 2:
            word |= 1 << bit
    return word


def pin_levels(cycles):
    """Logic level of every input pin in every cycle, as 0 or 1."""
    levels = {"EN": [], "WE": []}
    levels.update({f"A{bit}": [] for bit in range(5)})
    levels.update({f"D{bit}": [] for bit in range(BITS)})
    previous = {name: 0 for name in levels}
    for cycle in cycles:
        now = dict(previous)
        now["EN"] = int(cycle.op != "idle")
        now["WE"] = int(cycle.op == "write")
        if cycle.op != "idle":
            for bit in range(5):
                now[f"A{bit}"] = (cycle.address >> bit) & 1
        if cycle.op == "write":
            for bit in range(BITS):
                now[f"D{bit}"] = (cycle.data >> bit) & 1
        for name in levels:
            levels[name].append(now[name])
        previous = now
    return levels


def transient(stop, max_step=None):
    """Transient line of a macro bench.

    The run starts from the cell presets with every other node at 0 V (uic),
    because the operating point of the whole macro, with its many latches and
    isolated trim plates, can need minutes of gmin stepping or fail. The
    bitlines and latches settle during the first precharge, before the first
    CLK rise. Without max_step ngspice caps its step at the 50 ps print step.
    """
    if max_step is None:
        return f".tran 50p {stop:.6e} uic"
    return f".tran 50p {stop:.6e} 0 {max_step:.6e} uic"


def pin_source(name, points):
    """PWL source and its series resistor, six points to a line."""
    node = name.lower()
    pairs = [f"{time:.6e} {value}" for time, value in points]
    lines = [f"v{node} {node}_drive 0 pwl("]
    for first in range(0, len(pairs), 6):
        lines.append("+ " + " ".join(pairs[first:first + 6]))
    lines[-1] += ")"
    lines.append(f"r{node} {node}_drive {name} {SOURCE_OHMS}")
    return lines


def clock_points(timing, count):
    half = timing.edge / 2
    points = [(0.0, LOW)]
    for cycle in range(count):
        points += [(timing.rise(cycle) - half, LOW), (timing.rise(cycle) + half, HIGH),
                   (timing.fall(cycle) - half, HIGH), (timing.fall(cycle) + half, LOW)]
    return points


def input_points(timing, values, level):
    points = [(0.0, level(values[0]))]
    for cycle in range(1, len(values)):
        if values[cycle] != values[cycle - 1]:
            begin = timing.inputs(cycle)
            points += [(begin, level(values[cycle - 1])),
                       (begin + timing.edge, level(values[cycle]))]
    return points


def plain_level(value):
    return HIGH if value else LOW


def stimulus(cycles, timing, level=plain_level):
    """SPICE lines that drive CLK, EN, WE, A and D through their source impedance."""
    lines = ["* pins"]
    lines += pin_source("CLK", clock_points(timing, len(cycles)))
    for name, values in pin_levels(cycles).items():
        pick = level if name.startswith("D") else plain_level
        lines += pin_source(name, input_points(timing, values, pick))
    return lines


def cell_node(row, column, node):
    return f"xdut.xarray.xr{row}.xc{column}.{node}"


def preset(words, level=plain_level):
    """Initial conditions that store each given word in its cells."""
    lines = ["* cell presets"]
    for address, word in sorted(words.items()):
        for bit in range(BITS):
            value = (word >> bit) & 1
            row, column = row_of(address), column_of(address, bit)
            lines.append(f".ic v({cell_node(row, column, 'q')})={level(value)} "
                         f"v({cell_node(row, column, 'qb')})={level(1 - value)}")
    return lines
