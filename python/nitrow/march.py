"""March read of the trim search."""

import os
import resource
import subprocess
import sys

from nitrow import bench
from nitrow import macro
from nitrow import stimulus as pins
from nitrow import trim_table
from nitrow import waveform

# Keep the 7.5 ns clock at which the shipped trim codes were searched
TIMING = pins.Timing()
DATA_FILE = "march.txt"
DECK_FILE = "march.sp"
LOG_FILE = "march.log"
ZEROS = 0
ONES = (1 << pins.BITS) - 1

# Levels above the leaf cells. The replica column is left out because the
# command bench gets its extracted netlist from signoff.
LEVELS = [
    "spice/array.spice",
    "spice/replica_wordline.spice",
    "spice/row_decoder.spice",
    "spice/column_periphery.spice",
    "spice/nitrow.spice",
    "build/frontend/nitrow_frontend.spice",
    "build/xschem/timing_control.spice",
]

PROBES = ["v(vdd)", "v(clk)"] + [f"v(q{bit})" for bit in range(pins.BITS)]


class MarchError(RuntimeError):
    pass


def sequence(words=pins.WORDS):
    """MATS+: up (w0), up (r0, w1), down (r1, w0)."""
    cycles = [pins.Cycle("write", address, ZEROS) for address in range(words)]
    for address in range(words):
        cycles += [pins.Cycle("read", address), pins.Cycle("write", address, ONES)]
    for address in reversed(range(words)):
        cycles += [pins.Cycle("read", address), pins.Cycle("write", address, ZEROS)]
    return cycles


def stimulus_lines():
    """Pins, transient and cell presets of the march.

    Every cell starts at 1, so the first element flips every cell.
    """
    cycles = sequence()
    lines = [pins.transient(TIMING.stop(len(cycles)), macro.MAX_STEP)]
    lines += pins.stimulus(cycles, TIMING)
    lines += pins.preset({address: ONES for address in range(pins.WORDS)})
    return lines


def deck_lines(header, netlist, root):
    """Whole deck of one march, with signoff's header and cells."""
    lines = ["Nitrow march read for the trim search", ""]
    lines += ["* corner, supply, code and cells from signoff",
              f".include {header}", f".include {netlist}", ""]
    lines += ["* macro levels"] + [f".include {os.path.join(root, level)}" for level in LEVELS]
    lines += ["", "* march"] + stimulus_lines() + [""]
    lines += [
        "* supply and trim pins at the searched code",
        ".param code_bit0={code - 2*floor(code/2)}",
        ".param code_bit1={floor(code/2) - 2*floor(code/4)}",
        ".param code_bit2={floor(code/4) - 2*floor(code/8)}",
        "vdd vdd 0 {vdd}",
    ]
    for bit in range(3):
        lines += [f"vtrim{bit} trim{bit}_drive 0 {{vdd*code_bit{bit}}}",
                  f"rtrim{bit} trim{bit}_drive TRIM{bit} {pins.SOURCE_OHMS}"]
    lines += [
        "",
        "xdut CLK EN WE A0 A1 A2 A3 A4",
        "+ D0 D1 D2 D3 D4 D5 D6 D7 TRIM0 TRIM1 TRIM2",
        "+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 vdd 0 nitrow",
        "",
        "* output loads",
    ]
    lines += [f"cq{bit} Q{bit} 0 10f" for bit in range(pins.BITS)]
    probes = " ".join(PROBES)
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {probes}",
        "run",
        f"wrdata {DATA_FILE} {probes}",
        ".endc",
        ".end",
    ]
    return lines


def code_of(text):
    """Trim code from signoff's parameter, which may come as 3.0."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise MarchError(f"trim code {text!r} is not a number") from None
    if not value.is_integer() or int(value) not in trim_table.CODES:
        raise MarchError(f"trim code {text} is outside 0 to 7")
    return int(value)


def bit_errors(waves):
    vdd = macro.vdd_of(waves)
    return macro.bit_errors(waves, sequence(), TIMING, 0, vdd)


def measure(folder):
    return bit_errors(waveform.load(os.path.join(folder, DATA_FILE)))


def simulate(folder):
    """Run ngspice in the folder and return its CPU seconds."""
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset num_threads=1\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(os.path.join(folder, LOG_FILE), "w") as log:
        result = subprocess.run(["ngspice", "-b", DECK_FILE], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if result.returncode != 0:
        raise MarchError(f"ngspice exited with {result.returncode}, see {folder}/{LOG_FILE}")
    return cpu


def run_command(environment, root):
    """The trim_search command: one march at signoff's corner and code."""
    folder = environment.get("SIGNOFF_DIR")
    header = environment.get("SIGNOFF_HEADER")
    netlist = environment.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        raise MarchError("run only as signoff's command bench (no SIGNOFF_DIR, _HEADER or _NETLIST)")
    code = code_of(environment.get("SIGNOFF_CODE"))
    corner = environment.get("SIGNOFF_CORNER", "?")
    vdd = environment.get("SIGNOFF_VDD", "?")

    # Write the deck
    with open(os.path.join(folder, DECK_FILE), "w") as handle:
        handle.write("\n".join(deck_lines(header, netlist, root)) + "\n")
    print(f"march at {corner}, {vdd} V, code {code}: {len(sequence())} cycles in {folder}", flush=True)

    # Simulate and count
    cpu = simulate(folder)
    errors = measure(folder)
    print(f"march at {corner}, code {code}: {errors} bit errors, {cpu:.0f} s of CPU", flush=True)
    return {"bit_errors": errors, "cpu_s": cpu}


def main(argv):
    if len(argv) == 2 and argv[1] == "run":
        try:
            figures = run_command(os.environ, os.getcwd())
        except (MarchError, OSError, ValueError) as error:
            print(f"march failed: {error}", file=sys.stderr)
            return 1
        for name, value in figures.items():
            print(bench.figure_line(name, value))
        return 0
    return bench.run(argv, "march", stimulus_lines, lambda folder: {"bit_errors": measure(folder)})


if __name__ == "__main__":
    sys.exit(main(sys.argv))
