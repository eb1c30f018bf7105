"""Production trim search."""

import argparse
import os
import re
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor

from nitrow import trim_table

CONFIG = "signoff/nitrow.toml"
LIMITS = "signoff/nitrow.limits.toml"
BENCH = "trim_search"
VDD = 1.62
TABLE = "trim/codes.spice"
RUNS = "build/trim"
RECORD = os.path.join(RUNS, "record.csv")
CODES = trim_table.CODES


class TrimError(RuntimeError):
    pass


def corners_of(path=LIMITS):
    """Corner names of the limits file in corner_index order."""
    with open(path, "rb") as handle:
        entries = tomllib.load(handle).get("corner", [])
    indexed = {}
    for entry in entries:
        index = entry.get("params", {}).get("corner_index")
        if not isinstance(index, int) or index in indexed:
            raise TrimError(f"{path}: corner {entry.get('name')} has no own corner_index")
        indexed[index] = entry["name"]
    if sorted(indexed) != list(range(len(indexed))) or not indexed:
        raise TrimError(f"{path}: corner_index values {sorted(indexed)} are not 0 to {len(indexed) - 1}")
    return [indexed[index] for index in range(len(indexed))]


def search(corner, runner, log):
    """Step up from code 0 and return the first code with no bit error plus one."""
    for code in CODES:
        record = runner(corner, code)
        log(record)
        if record["bit_errors"] == 0:
            if code == CODES[-1]:
                raise TrimError(f"{corner}: the first passing code is 7, so there is no code "
                                "left for the guard step")
            return code + 1
    raise TrimError(f"{corner}: no code from 0 to 7 passes the march")


def figures_of(output, corner):
    """bit_errors and cpu_s from signoff's summary line of the run."""
    for line in output.splitlines():
        if not line.startswith(f"{BENCH} {corner} "):
            continue
        errors = re.search(r"\bbit_errors=(\d+)(,|$)", line)
        cpu = re.search(r"\bcpu_s=([0-9.eE+]+)(,|$)", line)
        if errors and cpu:
            return int(errors.group(1)), float(cpu.group(1))
    raise TrimError(f"{corner}: no bit_errors and cpu_s in the output of signoff sim")


def command(corner, code):
    return ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--samples", "0", "-j", "1",
            "--at", f"vdd={VDD}", "--at", f"code={code}",
            "--out", os.path.join(RUNS, corner, f"code_{code}")]


def signoff_runner(corner, code):
    """One march through signoff sim, echoing its output."""
    print(f"== {corner} code {code}: " + " ".join(command(corner, code)), flush=True)
    start = time.monotonic()
    output = []
    with subprocess.Popen(command(corner, code), stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            print(line, end="", flush=True)
            output.append(line)
    wall = time.monotonic() - start
    if process.returncode != 0:
        raise TrimError(f"{corner}: the march at code {code} failed (signoff sim exited "
                        f"with {process.returncode})")
    errors, cpu = figures_of("".join(output), corner)
    return {"corner": corner, "code": code, "vdd": VDD, "bit_errors": errors,
            "cpu_s": f"{cpu:.0f}", "wall_s": f"{wall:.0f}"}


class RecordFile:
    """CSV of every code tried, each line on disk as soon as its code ends."""

    def __init__(self, path, keep=False):
        self.path = path
        self.records = []
        self.lock = threading.Lock()
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        if keep and os.path.exists(path):
            self.records = load_records(path)
            return
        with open(path, "w") as handle:
            handle.write(",".join(trim_table.RECORD_FIELDS) + "\n")

    def __call__(self, record):
        with self.lock:
            if any(record is kept for kept in self.records):
                return
            self.records.append(record)
            with open(self.path, "a") as handle:
                handle.write(",".join(str(record[field]) for field in trim_table.RECORD_FIELDS)
                             + "\n")
                handle.flush()
                os.fsync(handle.fileno())
            print(f"record: {trim_table.record_line(record)[2:]}", flush=True)


def load_records(path):
    """Records of an earlier search, with code and bit errors as numbers."""
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    if not lines or lines[0] != ",".join(trim_table.RECORD_FIELDS):
        raise TrimError(f"{path}: no record heading")
    records = []
    for line in lines[1:]:
        values = line.split(",")
        if len(values) != len(trim_table.RECORD_FIELDS):
            raise TrimError(f"{path}: garbled record {line!r}")
        record = dict(zip(trim_table.RECORD_FIELDS, values))
        try:
            record["code"] = trim_table.check_code(record["corner"], int(record["code"]))
            record["bit_errors"] = int(record["bit_errors"])
        except ValueError:
            raise TrimError(f"{path}: garbled record {line!r}") from None
        records.append(record)
    return records


def trim(corners, runner, record_path=RECORD, table=TABLE, every_corner=None, jobs=1,
         resume=False):
    """Search the corners, up to jobs of them at once, and write the table once
    every corner has a code. With resume, a code already in the record is not
    run again."""
    log = RecordFile(record_path, keep=resume)
    done = {(record["corner"], record["code"]): record for record in log.records}

    def run(corner, code):
        if (corner, code) in done:
            print(f"== {corner} code {code}: taken from {record_path}", flush=True)
            return done[(corner, code)]
        return runner(corner, code)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        searches = {corner: pool.submit(search, corner, run, log) for corner in corners}
        codes = {}
        for corner in corners:
            codes[corner] = searches[corner].result()
            print(f"== {corner}: trimmed code {codes[corner]}", flush=True)
    order = {corner: index for index, corner in enumerate(corners)}
    log.records.sort(key=lambda record: (order.get(record["corner"], len(order)), record["code"]))

    if every_corner is not None and list(corners) != list(every_corner):
        print(f"only {', '.join(corners)} searched, so {table} is left as it is", flush=True)
        return codes
    trim_table.write(table, codes, corners, log.records)
    trim_table.read(table, corners)
    print(f"wrote {table}", flush=True)
    return codes


def main(argv, runner=signoff_runner):
    parser = argparse.ArgumentParser(prog="trim_search", description="production trim search")
    parser.add_argument("--corner", help="these corners only, with commas, and no table")
    parser.add_argument("--table", default=TABLE)
    parser.add_argument("--record", default=RECORD)
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--jobs", type=int, default=1, help="corners searched at once")
    parser.add_argument("--resume", action="store_true",
                        help="take the codes already in the record instead of running them again")
    options = parser.parse_args(argv[1:])
    try:
        every_corner = corners_of(options.limits)
        corners = every_corner
        if options.corner:
            corners = options.corner.split(",")
            unknown = [corner for corner in corners if corner not in every_corner]
            if unknown:
                raise TrimError(f"unknown corner {', '.join(unknown)}")
        if options.jobs < 1:
            raise TrimError("--jobs must be 1 or more")
        trim(corners, runner, options.record, options.table, every_corner, options.jobs,
             options.resume)
    except (TrimError, trim_table.TableError, OSError) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
