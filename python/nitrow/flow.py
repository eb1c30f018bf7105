"""OpenROAD flow of the front end, timed at the slow and fast corners."""

import os
import re
import resource
import shutil
import subprocess
import sys
import time

from nitrow import bench

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
CONSTRAINTS = os.path.join(ROOT, "flow", "constraints.sdc")
PLATFORM = "sky130hd"
DESIGN = "nitrow_frontend"
CORES = 2
LIBERTY_DIR = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
LATE = 1.05
EARLY = 0.95
FLOW_FOLDERS = ("logs", "objects", "reports", "results")

TIMING_SCRIPT = """\
read_liberty {liberty}
read_db {odb}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
set_timing_derate -early -cell_delay {early}
set_timing_derate -early -net_delay {early}
set_timing_derate -late -cell_delay {late}
set_timing_derate -late -net_delay {late}
sta::redirect_file_begin {report}
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {{slew cap}}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {{slew cap}}
sta::redirect_file_end
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""

SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
ROUTER_COUNT = re.compile(r"Number of violations = (\d+)\.")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.M)


class FlowError(RuntimeError):
    pass


def results_dir(work):
    return os.path.join(work, "results", PLATFORM, DESIGN, "base")


def logs_dir(work):
    return os.path.join(work, "logs", PLATFORM, DESIGN, "base")


def reports_dir(work):
    return os.path.join(work, "reports", PLATFORM, DESIGN, "base")


def pdk_root():
    return os.environ.get("PDK_ROOT", "/opt/pdk")


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not os.path.isfile(os.path.join(home, "Makefile")):
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts")
    return home


def read(path):
    if not os.path.isfile(path):
        raise FlowError(f"missing file {path}")
    with open(path) as handle:
        return handle.read()


def corner_slacks(text):
    """Worst setup slack, worst hold slack and the worse of the two, in ns,
    from report_worst_slack."""
    found = {}
    for kind, value in SLACK.findall(text):
        if kind in found:
            raise FlowError(f"two worst {kind} slacks in one report")
        try:
            found[kind] = float(value)
        except ValueError:
            raise FlowError(f"worst {kind} slack {value!r} is not a number") from None
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"no worst {kind} slack in the timing report")
        if found[kind] != found[kind] or abs(found[kind]) > 1e6:
            raise FlowError(f"worst {kind} slack {found[kind]} is not a finite time")
    return found["max"], found["min"], min(found["max"], found["min"])


def route_violations(log_text, drc_text):
    """Violations left by the detailed router: its last count in the log,
    which must agree with the entries of its DRC report."""
    counts = ROUTER_COUNT.findall(log_text)
    if not counts:
        raise FlowError("the detailed router's log has no violation count")
    final = int(counts[-1])
    listed = len(DRC_ENTRY.findall(drc_text))
    if listed != final:
        raise FlowError(f"the router counts {final} violations but its report lists {listed}")
    return final


def kit_cells(verilog):
    """Instances of kit cells in the routed netlist, by cell."""
    cells = {}
    for cell in re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s", verilog, re.M):
        cells[cell] = cells.get(cell, 0) + 1
    return cells


def clean(work):
    for folder in FLOW_FOLDERS:
        shutil.rmtree(os.path.join(work, folder), ignore_errors=True)


def run_flow(work, cores=CORES):
    """Every stage of the stock flow, from synthesis to the final report."""
    makefile = os.path.join(flow_home(), "Makefile")
    os.makedirs(work, exist_ok=True)
    clean(work)
    log = os.path.join(work, "flow.log")
    command = ["make", "-f", makefile, f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={cores}", "finish"]
    environment = dict(os.environ, PDK_ROOT=pdk_root())
    print(f"== flow: {' '.join(command)} (log in {log})", flush=True)
    with open(log, "w") as handle:
        status = subprocess.run(command, cwd=work, env=environment, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise FlowError(f"the flow stopped with status {status}; see {log}")
    for name in ("6_final.odb", "6_final.spef", "6_final.v"):
        if not os.path.isfile(os.path.join(results_dir(work), name)):
            raise FlowError(f"the flow wrote no {name}")


def time_corner(work, corner):
    """Worst setup and hold slack of the routed design at one corner."""
    liberty = os.path.join(pdk_root(), LIBERTY_DIR, CORNERS[corner])
    results = results_dir(work)
    script = os.path.join(work, f"timing_{corner}.tcl")
    report = os.path.join(work, f"timing_{corner}.rpt")
    inputs = [liberty, CONSTRAINTS] + [os.path.join(results, name) for name in ("6_final.odb", "6_final.spef")]
    for path in inputs:
        if not os.path.isfile(path):
            raise FlowError(f"missing file {path}")
    with open(script, "w") as handle:
        handle.write(TIMING_SCRIPT.format(
            liberty=liberty, odb=os.path.join(results, "6_final.odb"), sdc=CONSTRAINTS,
            spef=os.path.join(results, "6_final.spef"), early=EARLY, late=LATE, report=report))
    result = subprocess.run(["openroad", "-no_init", "-exit", script], cwd=work,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(work, f"timing_{corner}.log"), "w") as handle:
        handle.write(output)
    if result.returncode != 0 or "[ERROR" in output:
        raise FlowError(f"timing at the {corner} corner failed; see {work}/timing_{corner}.log")
    return corner_slacks(output)


def run(work, build=True):
    start = time.time()
    work = os.path.abspath(work)
    if build:
        run_flow(work)
    figures = {}
    for corner in CORNERS:
        setup, hold, worst = time_corner(work, corner)
        print(f"{corner}: worst setup slack {setup:.4f} ns, worst hold slack {hold:.4f} ns "
              f"(paths in {work}/timing_{corner}.rpt)")
        figures[f"slack_{corner}_ns"] = worst
    figures["route_violations"] = route_violations(
        read(os.path.join(logs_dir(work), "5_2_route.log")),
        read(os.path.join(reports_dir(work), "5_route_drc.rpt")))
    cells = kit_cells(read(os.path.join(results_dir(work), "6_final.v")))
    listing = ", ".join(f"{count} {cell[len('sky130_fd_sc_hd__'):]}" for cell, count in sorted(cells.items()))
    print(f"routed front end: {sum(cells.values())} kit cells ({listing})")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow and timing took {time.time() - start:.0f} s wall and "
          f"{usage.ru_utime + usage.ru_stime:.0f} s CPU")
    for name, value in figures.items():
        print(bench.figure_line(name, value))


def main(argv):
    try:
        if len(argv) == 3 and argv[1] in ("run", "time"):
            run(argv[2], build=argv[1] == "run")
            return 0
        if len(argv) == 2 and argv[1] == "bench":
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise FlowError("SIGNOFF_DIR is not set")
            run(os.path.join(folder, "orfs"))
            return 0
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print("usage: flow.py run WORK | time WORK | bench", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
