"""Datasheet plots, written by make plots from the runs' tables."""

import argparse
import csv
import datetime
import math
import os
import re
import sys
import tomllib

from nitrow import trim_table

GENERATOR = "make plots (python/nitrow/plots.py)"
LIMITS = "signoff/nitrow.limits.toml"
MODEL_FOLDER = "build/model"
VALUES = "build/signoff/nitrow/spec/values.csv"
ENERGY = "build/energy/figures.txt"
CODES = trim_table.CODES
ACCESS_CORNER = "ss"
ACCESS_TEMPERATURES = (-40, 27, 105)
PLOTS = ("sae_delay", "access_temperature", "split_offset", "read_energy")

# Sample rows of the distribution plot: row, bench and figure
SPLIT = ("bitline_split", "sense", "split_mv")
OFFSET = ("sa_offset_sigma", "offset", "offset_mv")

# 6.4 in at 100 dpi gives 640 px, so the text stays readable at 600 px
WIDTH_IN = 6.4
DPI = 100
FONT_SIZE = 9
NOTE_SIZE = 7

# Blocks below this share one bar, so the chart keeps to the blocks that draw
SMALL_PJ = 0.01

# Each block is printed to four decimals, so the parts can miss the total by
# about 0.001 pJ
ENERGY_SUM_TOLERANCE_PJ = 0.01

BLOCK_LABELS = {
    "bitline_precharge": "Bitline precharge",
    "sense_amplifiers": "Sense amplifiers",
    "q_outputs": "Q outputs into 10 fF",
    "write_drivers": "Write drivers",
    "replica_precharge": "Replica precharge",
    "sae_driver": "SAE driver",
    "detector": "Detector",
    "replica_wordline": "Replica wordline",
    "row_decoder": "Row decoder and wordlines",
    "timing_wlen": "Timing control, WLEN and RWLEN",
    "timing_pch": "Timing control, PCH_B",
    "timing_rpch": "Timing control, RPCH_B",
    "timing_other": "Timing control, the rest",
    "front_end": "Front end latches",
    "array": "Array",
    "column_mux": "Column mux",
    "replica_cells": "Replica cells",
    "trim_units": "Trim units",
    "rest": "Shared supply",
}


class PlotInputError(ValueError):
    pass


# Table readers

def number(text, where):
    """A finite float, or an error that names the file and line."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise PlotInputError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotInputError(f"{where}: {text!r} is not a finite number")
    return value


def read_rows(path, columns):
    """Rows of a CSV table as dictionaries, with the line number of each."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            missing = [column for column in columns if column not in (reader.fieldnames or [])]
            if missing:
                raise PlotInputError(f"{path}: no column {', '.join(missing)}")
            rows = []
            for row in reader:
                if None in row or any(row[column] is None for column in columns):
                    raise PlotInputError(f"{path}:{reader.line_num}: wrong number of fields")
                rows.append((f"{path}:{reader.line_num}", row))
    except FileNotFoundError:
        raise PlotInputError(f"{path}: no such file") from None
    return rows


def read_limits(path=LIMITS):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise PlotInputError(f"{path}: no such file") from None


def corners(limits):
    """Corner entries of the limits file by name, in the file's order."""
    found = {entry["name"]: entry for entry in limits.get("corner", [])}
    if not found:
        raise PlotInputError("the limits file has no corners")
    return found


def spec_row(limits, name):
    for entry in limits.get("spec", []):
        if entry.get("name") == name:
            return entry
    raise PlotInputError(f"the limits file has no row {name}")


def read_sae_delays(path, corner_entries):
    """SAE delay (ps) at codes 0 to 7 for each corner at its own temperature."""
    delays = {name: {} for name in corner_entries}
    for where, row in read_rows(path, ("corner", "temp_c", "code", "sae_delay_ns")):
        corner = row["corner"]
        if corner not in corner_entries:
            raise PlotInputError(f"{where}: unknown corner {corner!r}")
        if number(row["temp_c"], where) != corner_entries[corner]["temp"]:
            continue
        code = number(row["code"], where)
        if code not in CODES:
            raise PlotInputError(f"{where}: trim code {row['code']!r} is outside 0 to 7")
        if int(code) in delays[corner]:
            raise PlotInputError(f"{where}: {corner} code {int(code)} is given twice")
        delays[corner][int(code)] = number(row["sae_delay_ns"], where) * 1e3
    for corner, by_code in delays.items():
        missing = [str(code) for code in CODES if code not in by_code]
        if missing:
            raise PlotInputError(f"{path}: {corner} at {corner_entries[corner]['temp']} C "
                                 f"has no code {', '.join(missing)}")
    return {corner: [by_code[code] for code in CODES] for corner, by_code in delays.items()}


def read_access_temperature(path, corner=ACCESS_CORNER, temperatures=ACCESS_TEMPERATURES):
    """Model and transistor access (ns) at each temperature of the corner.
    A blank transistor cell gives None."""
    points = {}
    columns = ("corner", "temp_c", "model_access_ns", "transistor_access_ns")
    for where, row in read_rows(path, columns):
        if row["corner"] != corner:
            continue
        temperature = number(row["temp_c"], where)
        if temperature in points:
            raise PlotInputError(f"{where}: {corner} at {row['temp_c']} C is given twice")
        transistor = row["transistor_access_ns"].strip()
        points[temperature] = (number(row["model_access_ns"], where),
                               number(transistor, where) if transistor else None)
    missing = [str(temperature) for temperature in temperatures if temperature not in points]
    if missing:
        raise PlotInputError(f"{path}: {corner} has no run at {', '.join(missing)} C")
    return [(temperature, *points[temperature]) for temperature in sorted(points)]


def figure_in_log(path, figure):
    """The one value that a run printed under the figure's name."""
    pattern = re.compile(rf"^\s*{re.escape(figure)}\s*=\s*(\S+)")
    try:
        with open(path, errors="replace") as handle:
            found = [(index, match.group(1)) for index, line in enumerate(handle, 1)
                     if (match := pattern.match(line))]
    except FileNotFoundError:
        raise PlotInputError(f"{path}: no such file") from None
    if len(found) != 1:
        raise PlotInputError(f"{path}: {figure} is printed {len(found)} times, not once")
    line, text = found[0]
    return number(text, f"{path}:{line}")


def read_samples(values_path, limits, row_name, bench, figure):
    """Result, netlist and sample figures of a mismatch row at each corner.

    values.csv holds one result for each row and corner, so the samples are
    read from the run log that each sample left beside it
    (BENCH/CORNER_sample_N/run.log). The count is the one that the result
    names, else the row's own in the limits file.
    """
    row = spec_row(limits, row_name)
    wanted = row.get("corners", ["tt"])
    results = {}
    for where, entry in read_rows(values_path, ("row", "where", "value", "unit", "netlist")):
        if entry["row"] != row_name:
            continue
        corner = re.split(r"[ ,]", entry["where"].strip(), maxsplit=1)[0]
        if corner in results:
            raise PlotInputError(f"{where}: {row_name} at {corner} is given twice")
        stated = re.search(r"\bof (\d+) samples\b", entry["where"])
        count = int(stated.group(1)) if stated else row.get("samples")
        if not count:
            raise PlotInputError(f"{where}: no sample count for {row_name}")
        results[corner] = {"result": number(entry["value"], where), "unit": entry["unit"],
                           "netlist": entry["netlist"], "count": count}
    missing = [corner for corner in wanted if corner not in results]
    if missing:
        raise PlotInputError(f"{values_path}: no {row_name} at {', '.join(missing)}")

    folder = os.path.join(os.path.dirname(values_path), bench)
    for corner, result in results.items():
        result["samples"] = [
            figure_in_log(os.path.join(folder, f"{corner}_sample_{index}", "run.log"), figure)
            for index in range(1, result["count"] + 1)]
    return {corner: results[corner] for corner in wanted + sorted(set(results) - set(wanted))}


def read_energy(path):
    """Corner, energy of each block (pJ) and the total from the printed figures."""
    pattern = re.compile(r"^energy (\S+?)(?: [^:]*)?: (.*)$")
    try:
        with open(path) as handle:
            found = [(index, match) for index, line in enumerate(handle, 1)
                     if (match := pattern.match(line.rstrip("\n")))]
    except FileNotFoundError:
        raise PlotInputError(f"{path}: no such file") from None
    if len(found) != 1:
        raise PlotInputError(f"{path}: {len(found)} lines of energy figures, not one")
    line, match = found[0]
    where = f"{path}:{line}"
    parts, total = {}, None
    for item in match.group(2).split(", "):
        name, equals, text = item.partition("=")
        if not equals:
            raise PlotInputError(f"{where}: garbled figure {item!r}")
        value = number(text, where)
        if name == "read_energy_pj":
            total = value
        elif name.startswith("energy_") and name.endswith("_pj"):
            parts[name[len("energy_"):-len("_pj")]] = value
    if total is None or not parts:
        raise PlotInputError(f"{where}: no read_energy_pj or no energy of a block")
    if abs(sum(parts.values()) - total) > ENERGY_SUM_TOLERANCE_PJ:
        raise PlotInputError(f"{where}: the blocks add up to {sum(parts.values()):.4f} pJ, "
                             f"not the total of {total:.4f} pJ")
    return match.group(1), parts, total


# Plots

def source_note(path):
    """Footnote that names the generator and the table with its date."""
    stamp = datetime.datetime.fromtimestamp(os.path.getmtime(path), datetime.timezone.utc)
    return f"{GENERATOR}, from {path} of {stamp.date().isoformat()}"


def pyplot():
    """matplotlib on its file backend, imported only where a plot is drawn."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot as module
    return module


def new_figure(height_in, columns=1):
    pyplot().rcParams.update({"font.size": FONT_SIZE})
    return pyplot().subplots(1, columns, figsize=(WIDTH_IN, height_in), dpi=DPI)


def save(figure, path, note):
    figure.text(0.01, 0.01, note, fontsize=NOTE_SIZE, color="0.4")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    pyplot().close(figure)
    print(f"wrote {path} ({os.path.getsize(path) / 1024:.0f} kB)", flush=True)


def corner_label(name, entry):
    return f"{name}, {entry['vdd']:g} V, {entry['temp']:g} C"


def plot_sae_delay(delays, corner_entries, path, note):
    figure, axes = new_figure(4.0)
    for corner, values in delays.items():
        axes.plot(list(CODES), values, marker="o", markersize=4,
                  label=corner_label(corner, corner_entries[corner]))
    axes.set_title("SAE delay against trim code, model block runs")
    axes.set_xlabel("Trim code")
    axes.set_ylabel("SAE delay, RWL to SAE (ps)")
    axes.set_xticks(list(CODES))
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, path, note)


def plot_access_temperature(points, corner_entry, path, note):
    figure, axes = new_figure(3.6)
    temperatures = [point[0] for point in points]
    axes.plot(temperatures, [point[1] for point in points], marker="o", markersize=4,
              label="Model")
    measured = [(point[0], point[2]) for point in points if point[2] is not None]
    if measured:
        axes.plot(*zip(*measured), linestyle="none", marker="x", markersize=7,
                  color="black", label="Transistors")
    axes.set_title(f"Read access at {corner_entry['name']}, {corner_entry['vdd']:g} V")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Read access, CLK to Q (ns)")
    axes.set_xticks(temperatures)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, path, note)


def strip(axes, rows, color):
    """Samples of each corner spread across its slot, in sample order."""
    for slot, row in enumerate(rows.values()):
        count = len(row["samples"])
        offsets = [0.0] if count == 1 else [-0.3 + 0.6 * k / (count - 1) for k in range(count)]
        axes.plot([slot + offset for offset in offsets], row["samples"], linestyle="none",
                  marker="o", markersize=3, color=color, alpha=0.7,
                  label="Samples" if slot == 0 else None)
    axes.set_xticks(range(len(rows)), list(rows))
    axes.set_xlim(-0.6, len(rows) - 0.4)
    axes.set_xlabel("Corner")
    axes.grid(axis="y", alpha=0.3)


def sample_title(name, rows):
    counts = sorted({len(row["samples"]) for row in rows.values()})
    each = f"{counts[0]} samples" if len(counts) == 1 else f"{counts[0]} to {counts[-1]} samples"
    return f"{name}\n{each} at each corner"


def plot_split_offset(split, offset, split_floor, offset_limit, path, note):
    figure, (left, right) = new_figure(3.8, columns=2)

    # Split samples and the floor
    strip(left, split, "tab:blue")
    left.axhline(split_floor, color="tab:red", linestyle="--", label=f"Floor, {split_floor:g} mV")
    left.set_ylim(0, 1.1 * max(max(row["samples"]) for row in split.values()))
    left.set_ylabel("DL - DLB at SAE (mV)")
    left.set_title(sample_title("Bitline split at SAE", split))
    left.legend(fontsize=7, loc="lower right")

    # Offset samples, their sigma and the limit of sigma
    strip(right, offset, "tab:green")
    for slot, row in enumerate(offset.values()):
        for sign in (1, -1):
            right.plot([slot - 0.35, slot + 0.35], [sign * row["result"]] * 2, color="black",
                       label="Sigma of the samples" if slot == 0 and sign == 1 else None)
    for sign in (1, -1):
        right.axhline(sign * offset_limit, color="tab:red", linestyle="--",
                      label=f"Sigma limit, {offset_limit:g} mV" if sign == 1 else None)
    reach = max(max(abs(value) for value in row["samples"]) for row in offset.values())
    right.set_ylim(-1.25 * max(reach, offset_limit), 1.25 * max(reach, offset_limit))
    right.set_ylabel("Input offset (mV)")
    right.set_title(sample_title("Amplifier input offset", offset))
    right.legend(fontsize=7, loc="lower right")
    save(figure, path, note)


def energy_bars(parts):
    """Labels and energies, smallest first, with the small blocks in one bar."""
    bars, small = [], 0.0
    for name, value in parts.items():
        if abs(value) < SMALL_PJ:
            small += value
        else:
            bars.append((BLOCK_LABELS.get(name, name.replace("_", " ").capitalize()), value))
    bars.sort(key=lambda bar: bar[1])
    if len(bars) < len(parts):
        bars.insert(0, (f"Other blocks, each under {SMALL_PJ:g} pJ", small))
    return bars


def plot_read_energy(corner, parts, total, path, note):
    bars = energy_bars(parts)
    figure, axes = new_figure(0.6 + 0.25 * len(bars))
    labels, values = zip(*bars)
    axes.barh(range(len(bars)), values, color="tab:blue")
    axes.set_yticks(range(len(bars)), labels)
    for slot, value in enumerate(values):
        axes.text(value, slot, f" {value:.3f}", va="center", fontsize=8)
    axes.set_xlim(0, 1.15 * max(values))
    axes.set_title(f"Read energy by block at {corner}, {total:.2f} pJ in all")
    axes.set_xlabel("Energy of one read (pJ)")
    axes.grid(axis="x", alpha=0.3)
    save(figure, path, note)


# Command line

def make(name, options, limits):
    output = os.path.join(options.output, f"{name}.png")
    if name == "sae_delay":
        table = os.path.join(options.model, "sae_delay.csv")
        entries = corners(limits)
        plot_sae_delay(read_sae_delays(table, entries), entries, output, source_note(table))
    elif name == "access_temperature":
        table = os.path.join(options.model, "access_temperature.csv")
        entry = corners(limits).get(ACCESS_CORNER)
        if entry is None:
            raise PlotInputError(f"the limits file has no corner {ACCESS_CORNER}")
        plot_access_temperature(read_access_temperature(table), entry, output, source_note(table))
    elif name == "split_offset":
        split = read_samples(options.values, limits, *SPLIT)
        offset = read_samples(options.values, limits, *OFFSET)
        netlists = sorted({row["netlist"] for row in (*split.values(), *offset.values())})
        note = f"{source_note(options.values)}, {' and '.join(netlists)}"
        plot_split_offset(split, offset, spec_row(limits, SPLIT[0])["min"],
                          spec_row(limits, OFFSET[0])["max"], output, note)
    else:
        corner, parts, total = read_energy(options.energy)
        plot_read_energy(corner, parts, total, output, source_note(options.energy))


def main(argv):
    parser = argparse.ArgumentParser(prog="plots", description="datasheet plots from the runs' tables")
    parser.add_argument("--model", default=MODEL_FOLDER, help="tables of make model-sweep")
    parser.add_argument("--values", default=VALUES, help="spec/values.csv of a signoff run")
    parser.add_argument("--energy", default=ENERGY, help="figures printed by make energy")
    parser.add_argument("--limits", default=LIMITS, help="limits file with the corners and rows")
    parser.add_argument("--only", help="these plots only, with commas")
    parser.add_argument("output", help="folder for the PNG files")
    options = parser.parse_args(argv)
    names = options.only.split(",") if options.only else list(PLOTS)
    unknown = [name for name in names if name not in PLOTS]
    if unknown:
        parser.error(f"unknown plot {', '.join(unknown)}; plots are {', '.join(PLOTS)}")

    # Make every plot whose tables are there, then fail on the others
    os.makedirs(options.output, exist_ok=True)
    failures = []
    for name in names:
        print(f"plots: {name}", flush=True)
        try:
            make(name, options, read_limits(options.limits))
        except PlotInputError as error:
            failures.append(f"{name} not made: {error}")
            print(f"plots: {failures[-1]}", file=sys.stderr, flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
