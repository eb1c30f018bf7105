"""Logic bench: input latches and core model in Icarus."""

import os
import re
import subprocess
import sys

from nitrow import bench

FRONTEND = "rtl/nitrow_frontend.sv"
MODEL = "model/nitrow_model.sv"
TESTBENCH = "benches/logic/nitrow_tb.sv"
RESET_TESTBENCH = "benches/logic/nitrow_reset_tb.sv"
PARAMS = "model/params/tt.params"
RANDOM_ACCESSES = 2000
SEED = 1
TIMEOUT_S = 600

SUMMARY = re.compile(r"^(\w+) = (\S+)$")


class LogicError(RuntimeError):
    pass


def summary(text, names):
    """Integer figures printed by a testbench, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = SUMMARY.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise LogicError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise LogicError(f"{name} is not a count: {value}")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError(f"testbench printed no {', '.join(missing)}")
    return found


def simulate(sources, top, folder, plusargs=()):
    """Compile with Icarus and run, returning what the simulation printed."""
    for source in sources:
        if not os.path.isfile(source):
            raise LogicError(f"missing source {source}")
    binary = os.path.join(folder, f"{top}.vvp")
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-s", top, "-o", binary, *sources],
        capture_output=True, text=True, timeout=TIMEOUT_S)
    if compiled.returncode != 0:
        raise LogicError(f"iverilog failed on {top}:\n{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", binary, *plusargs],
                         capture_output=True, text=True, timeout=TIMEOUT_S)
    with open(os.path.join(folder, f"{top}.log"), "w") as log:
        log.write(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise LogicError(f"vvp failed on {top}:\n{ran.stdout}{ran.stderr}")
    return ran.stdout


def self_check(folder, params=PARAMS, accesses=RANDOM_ACCESSES, seed=SEED, march=True):
    """Failed checks of the random and march accesses against the reference memory."""
    if not os.path.isfile(params):
        raise LogicError(f"missing model parameters {params}")
    plusargs = [f"+params={params}", f"+random={accesses}", f"+seed={seed}"]
    if march:
        plusargs.append("+march")
    text = simulate([FRONTEND, MODEL, TESTBENCH], "nitrow_tb", folder, plusargs)
    figures = summary(text, ["checks", "failures"])
    if figures["checks"] == 0:
        raise LogicError("the logic bench checked no read")
    return figures


def reset_test(folder, params=PARAMS):
    """Unknown latch and IDLE outputs after the first low phase from power-up."""
    text = simulate([FRONTEND, MODEL, RESET_TESTBENCH], "nitrow_reset_tb", folder,
                    [f"+params={params}"])
    if "latch outputs differ from the pins" in text:
        raise LogicError("the latches do not follow the pins at power-up")
    return summary(text, ["unknown_outputs"])


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", "build/logic")
    os.makedirs(folder, exist_ok=True)
    print(f"logic bench: {RANDOM_ACCESSES} random accesses and March C- in Icarus", flush=True)
    checked = self_check(folder)
    print(f"logic bench: {checked['checks']} reads checked", flush=True)
    print("logic bench: power-up test", flush=True)
    reset = reset_test(folder)
    print(bench.figure_line("failures", checked["failures"]))
    print(bench.figure_line("unknown_outputs", reset["unknown_outputs"]))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (LogicError, OSError, subprocess.TimeoutExpired) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
