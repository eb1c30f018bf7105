"""Model bench: block measurements, parameter files and the model in Icarus."""

import os
import subprocess

import numpy as np
import pytest

from nitrow import access
from nitrow import model
from nitrow import stimulus as pins
from nitrow import waveform

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.8
STEP = 2e-12
EDGE = 20e-12
TIMING = model.TIMING

# Parameters of a made-up corner
KNOWN = {
    "replica_wordline_ns": 0.8, "wordline_ns": 0.79, "decoder_ns": 0.33,
    **{f"sae_code{code}_ns": 0.4 + 0.075 * code for code in model.CODES},
    "split_slope_mv_per_ns": 3000.0, "develop_ns": 0.03, "offset_budget_mv": 60.0,
    "sense_rise_ns": 0.38, "sense_fall_ns": 0.36,
    "idle_fall_ns": 0.47, "idle_read_ns": 0.14, "idle_write_ns": 0.28, "write_ns": 0.17,
    "wordline_end_ns": 0.2,
}


def grid(stop):
    return np.arange(0.0, stop + STEP, STEP)


def levels(time, first, changes):
    """Logic levels with straight edges of EDGE centred on each change time."""
    value = np.full_like(time, VDD * first)
    level = first
    for at, new in sorted(changes):
        share = np.clip((time - (at - EDGE / 2)) / EDGE, 0.0, 1.0)
        value = np.where(time >= at - EDGE / 2, VDD * (level + (new - level) * share), value)
        level = new
    return value


def save(folder, name, waves):
    names = ["time"] + [key for key in waves if key != "time"]
    table = np.column_stack([waves[key] for key in names])
    path = os.path.join(folder, name)
    np.savetxt(path, table, header=" ".join(names), comments="")
    return path


# Wordline deck

def wordline_waves(idle_falls=(0.47e-9, 0.50e-9), slowest=0.2e-9, idle_rises=None):
    """A read then a write of word 31, with known delays from each CLK rise."""
    time = grid(TIMING.stop(2))
    rise0, fall0, rise1, fall1 = TIMING.rise(0), TIMING.fall(0), TIMING.rise(1), TIMING.fall(1)
    sae = rise0 + 0.8e-9 + 0.48e-9
    waves = {"time": time, "v(vdd)": np.full_like(time, VDD)}
    waves["v(clk)"] = levels(time, 0, [(rise0, 1), (fall0, 0), (rise1, 1), (fall1, 0)])
    waves["v(rwl)"] = levels(time, 0, [(rise0 + 0.8e-9, 1), (sae + 0.1e-9, 0)])
    waves["v(wl15)"] = levels(time, 0, [(rise0 + 0.79e-9, 1), (sae + 0.2e-9, 0),
                                        (rise1 + 0.78e-9, 1), (fall1 + 0.3e-9, 0)])
    waves["v(wlen)"] = levels(time, 0, [(rise0 + 0.45e-9, 1), (sae + 0.05e-9, 0),
                                        (rise1 + 0.44e-9, 1), (fall1 + 0.1e-9, 0)])
    waves["v(sae)"] = levels(time, 0, [(sae, 1), (fall0 + 0.1e-9, 0)])
    read_end, write_end = idle_rises or (sae + 0.14e-9, fall1 + 0.28e-9)
    waves["v(idle)"] = levels(time, 1, [(rise0 + idle_falls[0], 0), (read_end, 1),
                                        (rise1 + idle_falls[1], 0), (write_end, 1)])
    for bit in range(pins.BITS):
        delay = slowest if bit == 5 else 0.15e-9
        waves[model.cell_probe(bit)] = levels(time, 0, [(rise1 + 0.78e-9 + delay, 1)])
    return waves


def test_wordline_figures_have_their_known_answers():
    figures = model.wordline_figures(wordline_waves())
    expected = {"replica_wordline_ns": 0.8, "wordline_ns": 0.79, "decoder_ns": 0.34,
                "idle_fall_ns": 0.47, "idle_read_ns": 0.14, "idle_write_ns": 0.28,
                "sae_in_core_ns": 0.48, "wordline_end_ns": 0.68}
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1e-3), name


def test_write_time_is_the_slowest_cell_at_ninety_percent():
    figures = model.wordline_figures(wordline_waves(slowest=0.2e-9))
    # The edge is EDGE long, so 90 % comes 0.4 EDGE after its middle
    assert figures["write_ns"] == pytest.approx(0.2 + 0.4 * EDGE * 1e9, abs=1e-3)


@pytest.mark.parametrize("falls", [(0.47e-9, 0.52e-9), (0.52e-9, 0.47e-9)])
def test_idle_fall_is_the_earlier_of_read_and_write(falls):
    assert model.wordline_figures(wordline_waves(idle_falls=falls))["idle_fall_ns"] == \
        pytest.approx(0.47, abs=1e-3)


def test_idle_that_rises_only_after_clk_falls_on_a_read_fails():
    late = TIMING.fall(0) + 0.2e-9
    with pytest.raises(waveform.WaveformError, match="v\\(idle\\)"):
        model.wordline_figures(wordline_waves(idle_rises=(late, TIMING.fall(1) + 0.28e-9)))


def test_wordline_that_falls_instead_of_rising_fails():
    waves = wordline_waves()
    waves["v(wl15)"] = VDD - waves["v(wl15)"]
    with pytest.raises(waveform.WaveformError, match="wl15"):
        model.wordline_figures(waves)


def test_wordline_run_that_ends_early_fails():
    waves = wordline_waves()
    keep = waves["time"] < TIMING.fall(1)
    with pytest.raises(waveform.WaveformError, match="ends"):
        model.wordline_figures({name: value[keep] for name, value in waves.items()})


def test_wordline_table_without_a_probe_fails(tmp_path):
    waves = wordline_waves()
    del waves["v(sae)"]
    with pytest.raises(waveform.WaveformError, match="sae"):
        model.wordline_figures(waveform.load(save(tmp_path, "model_wordline.txt", waves)))


# SAE deck

def sae_waves(delay, stop=model.SAE_STOP, sae_edge=1):
    time = grid(stop)
    replica = 1.35e-9
    return {"time": time, "v(vdd)": np.full_like(time, VDD),
            "v(rwl)": levels(time, 0, [(replica, 1), (replica + delay + 0.1e-9, 0)]),
            "v(sae)": levels(time, 1 - sae_edge, [(replica + delay, sae_edge)])}


@pytest.mark.parametrize("delay", [0.3e-9, 0.6e-9])
def test_sae_delay_has_its_known_answer(delay):
    assert model.sae_delay(sae_waves(delay)) == pytest.approx(delay * 1e9, abs=1e-3)


def test_sae_that_falls_has_no_delay():
    with pytest.raises(waveform.WaveformError, match="sae"):
        model.sae_delay(sae_waves(0.4e-9, sae_edge=0))


def test_sae_run_that_stops_early_fails():
    with pytest.raises(waveform.WaveformError, match="ends"):
        model.sae_delay(sae_waves(0.4e-9, stop=3e-9))


def test_garbled_sae_table_fails(tmp_path):
    path = os.path.join(tmp_path, "model_sae_1.txt")
    with open(path, "w") as handle:
        handle.write("time v(vdd) v(rwl) v(sae)\n0 1.8 0 0\n1e-12 1.8 zero 0\n")
    with pytest.raises(waveform.WaveformError):
        model.sae_delay(waveform.load(path))


# Sense deck

def sense_waves(rise=0.38e-9, fall=0.36e-9, slopes=(3.0e9, 2.0e9), starts=(0.02e-9, 0.05e-9),
                flip_split=False):
    """Three reads: Q to 0, to 1, to 0. slopes (V/s) and starts (after WL) of
    the split in the second and third reads."""
    time = grid(model.SENSE_START + 3 * model.SENSE_PERIOD)
    waves = {"time": time, "v(vdd)": np.full_like(time, VDD)}
    wordline, replica, sae, q = [], [], [], []
    dl = np.full_like(time, VDD)
    dlb = np.full_like(time, VDD)
    for index, word in enumerate(model.SENSE_WORDS):
        begin = model.SENSE_START + index * model.SENSE_PERIOD
        wl_at, rwl_at, sae_at = begin + 0.79e-9, begin + 0.8e-9, begin + 1.27e-9
        wordline += [(wl_at, 1), (sae_at + 0.2e-9, 0)]
        replica += [(rwl_at, 1), (rwl_at + 0.35e-9, 0)]
        sae += [(sae_at, 1), (begin + 2.6e-9, 0)]
        q.append((sae_at + (rise if word else fall), word))
        slope, start = (slopes + slopes)[index], (starts + starts)[index]
        window = (time > wl_at + start) & (time < begin + 2.6e-9)
        drop = np.clip(slope * (time - wl_at - start), 0.0, VDD)
        side = dlb if word != flip_split else dl
        side[window] = VDD - drop[window]
    waves["v(wl)"] = levels(time, 0, wordline)
    waves["v(rwl)"] = levels(time, 0, replica)
    waves["v(sae)"] = levels(time, 0, sae)
    waves["v(q)"] = levels(time, 0, q)
    waves["v(dl)"], waves["v(dlb)"] = dl, dlb
    return waves


def test_sense_delays_have_their_known_answers():
    figures = model.sense_figures(sense_waves(rise=0.38e-9, fall=0.36e-9))
    assert figures["sense_rise_ns"] == pytest.approx(0.38, abs=1e-3)
    assert figures["sense_fall_ns"] == pytest.approx(0.36, abs=1e-3)
    assert figures["sae_trimmed_ns"] == pytest.approx(0.47, abs=1e-3)


@pytest.mark.parametrize("slopes, starts", [((3.0e9, 2.0e9), (0.02e-9, 0.05e-9)),
                                            ((2.0e9, 3.0e9), (0.05e-9, 0.02e-9))])
def test_split_takes_the_smaller_slope_and_the_later_start(slopes, starts):
    figures = model.sense_figures(sense_waves(slopes=slopes, starts=starts))
    assert figures["split_slope_mv_per_ns"] == pytest.approx(2000.0, rel=1e-3)
    assert figures["develop_from_wordline_ns"] == pytest.approx(0.05, abs=1e-3)


def test_split_of_the_wrong_sign_fails():
    with pytest.raises(waveform.WaveformError, match="split"):
        model.sense_figures(sense_waves(flip_split=True))


def test_q_that_never_rises_fails():
    waves = sense_waves()
    waves["v(q)"] = np.zeros_like(waves["time"])
    with pytest.raises(waveform.WaveformError, match="v\\(q\\)"):
        model.sense_figures(waves)


def test_development_line_of_a_known_ramp():
    time = grid(2e-9)
    split = np.clip(4.0e9 * (time - 1.0e-9), 0.0, 1.0)
    waves = {"time": time, "v(dl)": VDD - split, "v(dlb)": np.full_like(time, VDD)}
    slope, start = model.development(waves, -1, 0.0)
    assert slope == pytest.approx(4.0e9, rel=1e-3)
    assert start == pytest.approx(1.0e-9, abs=1e-12)


# Parameters

def test_parameters_count_the_development_start_from_rwl():
    wordline = {"replica_wordline_ns": 0.8, "wordline_ns": 0.79, "decoder_ns": 0.33,
                "idle_fall_ns": 0.47, "idle_read_ns": 0.14, "idle_write_ns": 0.28,
                "write_ns": 0.17, "sae_in_core_ns": 0.48, "wordline_end_ns": 0.2}
    sae = {code: 0.4 + 0.075 * code for code in model.CODES}
    sense = {"sense_rise_ns": 0.38, "sense_fall_ns": 0.36, "split_slope_mv_per_ns": 3000.0,
             "develop_from_wordline_ns": 0.05, "sae_trimmed_ns": 0.47}
    values = model.parameters(wordline, sae, sense)
    assert values["develop_ns"] == pytest.approx(0.05 + 0.79 - 0.8)
    assert values["offset_budget_mv"] == 60.0
    assert values["sae_code3_ns"] == pytest.approx(0.625)
    assert values["wordline_end_ns"] == pytest.approx(0.2)
    assert sorted(values) == sorted(model.PARAMETERS)


def test_parameters_need_every_code():
    with pytest.raises(model.ModelError, match="codes"):
        model.parameters({}, {0: 0.4}, {})


def test_access_equation_and_split_of_known_parameters():
    assert model.access_equation(KNOWN, 1, True) == pytest.approx(0.8 + 0.475 + 0.38)
    assert model.access_equation(KNOWN, 1, False) == pytest.approx(0.8 + 0.475 + 0.36)
    assert model.split_at_sae(KNOWN, 1) == pytest.approx(3000.0 * (0.2 - 0.03))


@pytest.mark.parametrize("end, stop", [(0.2, 0.2), (0.9, 0.475)])
def test_split_stops_at_the_earlier_of_wordline_end_and_sae(end, stop):
    values = dict(KNOWN, wordline_end_ns=end)
    assert model.split_at_sae(values, 1) == pytest.approx(3000.0 * (stop - 0.03))


def test_parameter_file_reads_back(tmp_path):
    path = os.path.join(tmp_path, "tt.params")
    model.write_parameters(path, KNOWN, model.GENERATOR, "tt, 1.8 V, 27 C")
    assert model.read_parameters(path) == pytest.approx(KNOWN, abs=1e-6)
    with open(path) as handle:
        assert handle.readline().startswith("# Generated by python/nitrow/model.py at tt")


def known_text(**changes):
    values = dict(KNOWN, **changes)
    return "\n".join(model.parameter_lines(values, "tests", "tt")) + "\n"


@pytest.mark.parametrize("text, message", [
    ("", "generator"),
    (known_text().replace("# Generated by", "# Written by"), "generator"),
    (known_text().replace("write_ns 0.170000\n", ""), "no write_ns"),
    (known_text().replace("write_ns 0.170000", "write_ns fast"), "garbled"),
    (known_text().replace("write_ns 0.170000", "write_ns 0.17 ns"), "garbled"),
    (known_text() + "write_ns 0.2\n", "twice"),
    (known_text() + "read_ns 0.2\n", "garbled"),
    (known_text().replace("decoder_ns 0.330000", "decoder_ns -0.33"), "usable"),
    (known_text().replace("decoder_ns 0.330000", "decoder_ns nan"), "usable"),
])
def test_bad_parameter_files_are_refused(text, message):
    with pytest.raises(model.ParameterError, match=message):
        model.parse_parameters(text)


def test_development_start_may_be_negative():
    assert model.parse_parameters(known_text(develop_ns=-0.01))["develop_ns"] == -0.01


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(OSError):
        model.read_parameters(os.path.join(tmp_path, "none.params"))


# The model in Icarus

def params_file(folder, name="tt.params", **changes):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(known_text(**changes))
    return path


def test_model_access_is_its_equation(tmp_path):
    access_s = model.run_model(str(tmp_path), ROOT, params_file(tmp_path), 1)
    assert access_s * 1e9 == pytest.approx(model.access_equation(KNOWN, 1, True), abs=2e-3)


def test_model_access_follows_the_trim_code(tmp_path):
    early = model.run_model(str(tmp_path), ROOT, params_file(tmp_path), 0)
    late = model.run_model(str(tmp_path), ROOT, params_file(tmp_path), 4)
    assert (late - early) * 1e9 == pytest.approx(4 * 0.075, abs=2e-3)


def test_model_access_takes_the_slower_edge(tmp_path):
    path = params_file(tmp_path, sense_rise_ns=0.30, sense_fall_ns=0.45)
    access_s = model.run_model(str(tmp_path), ROOT, path, 1)
    assert access_s * 1e9 == pytest.approx(0.8 + 0.475 + 0.45, abs=2e-3)


def test_split_below_the_offset_budget_leaves_q_unknown(tmp_path):
    # 100 mV/ns over 0.445 ns is 44.5 mV, under the 60 mV budget
    path = params_file(tmp_path, split_slope_mv_per_ns=100.0)
    with pytest.raises(model.ModelError, match="unknown"):
        model.run_model(str(tmp_path), ROOT, path, 1)


@pytest.mark.parametrize("change", [None, "drop", "garble", "first_line"])
def test_model_stops_on_a_missing_or_garbled_parameter_file(tmp_path, change):
    path = params_file(tmp_path)
    with open(path) as handle:
        text = handle.read()
    if change is None:
        os.remove(path)
    elif change == "drop":
        text = text.replace("sae_code7_ns 0.925000\n", "")
    elif change == "garble":
        text = text.replace("sense_rise_ns 0.380000", "sense_rise_ns 0.38.0")
    else:
        text = text.split("\n", 1)[1]
    if change is not None:
        with open(path, "w") as handle:
            handle.write(text)
    with pytest.raises(model.ModelError, match="vvp exited"):
        model.run_model(str(tmp_path), ROOT, path, 1)


def test_model_without_a_parameter_file_stops(tmp_path):
    source = os.path.join(ROOT, model.MODEL_SOURCE)
    binary = os.path.join(tmp_path, "model.vvp")
    bench = os.path.join(tmp_path, "bench.sv")
    with open(bench, "w") as handle:
        handle.write("\n".join(model.testbench_lines(model.model_cycles(), TIMING, 1)) + "\n")
    subprocess.run(["iverilog", "-g2012", "-o", binary, source, bench], check=True)
    result = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True)
    assert result.returncode != 0
    assert "no parameter file" in result.stdout + result.stderr


def window_run(folder, late):
    """The window bench of tests/cases, with the address and data changing
    just after CLK falls (late=0) or after IDLE has risen (late=1)."""
    binary = os.path.join(folder, "window.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", binary, os.path.join(ROOT, model.MODEL_SOURCE),
                    os.path.join(CASES, "model_window_tb.sv")], check=True)
    result = subprocess.run(["vvp", "-n", binary, f"+params={params_file(folder)}",
                             f"+late={late}"], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)


def test_inputs_that_change_while_idle_is_low_spoil_the_other_word(tmp_path):
    words = window_run(str(tmp_path), 0)
    assert words["word5"] == "10101010"
    # 0x0f written over by 0x55 for too short a time: the bits that differ are unknown
    assert words["word3"] == "0x0xx1x1"


def test_inputs_that_change_after_idle_rises_leave_the_other_word(tmp_path):
    words = window_run(str(tmp_path), 1)
    assert words["word5"] == "10101010"
    assert words["word3"] == "00001111"


# Model output and decks

def test_model_access_time_of_made_up_output():
    cycles = model.model_cycles()
    lines = [f"clk {TIMING.rise(index) * 1e9:.4f}" for index in range(len(cycles))]
    changes = []
    for index, value, _ in access.changing_reads(cycles):
        delay = 1.7 if index == 5 else 1.6
        changes.append((TIMING.rise(index) * 1e9 + delay, format(value, "08b")))
    changes.insert(0, (TIMING.rise(2) * 1e9 + 1.6, "11111111"))
    lines += [f"q {time:.4f} {value}" for time, value in changes]
    assert model.model_access_time("\n".join(lines), cycles, TIMING) == pytest.approx(1.7e-9)


def test_model_output_with_unknown_q_fails():
    cycles = model.model_cycles()
    lines = [f"clk {TIMING.rise(index) * 1e9:.4f}" for index in range(len(cycles))]
    lines.append(f"q {TIMING.rise(3) * 1e9 + 1.6:.4f} xxxxxxxx")
    with pytest.raises(model.ModelError, match="unknown"):
        model.model_access_time("\n".join(lines), cycles, TIMING)


def test_model_output_without_every_clock_fails():
    with pytest.raises(model.ModelError, match="CLK rises"):
        model.model_access_time("clk 2.0000\n", model.model_cycles(), TIMING)


def test_garbled_model_output_fails():
    with pytest.raises(model.ModelError, match="garbled"):
        model.model_events("clk soon\n")


def test_testbench_drives_every_cycle_of_the_access_bench():
    cycles = model.model_cycles()
    lines = model.testbench_lines(cycles, TIMING, 1)
    text = "\n".join(lines)
    assert text.count("CLK = 1'b1;") == len(cycles)
    assert "logic [2:0] TRIM = 3'd1;" in text
    assert cycles[2:] == access.sequence()
    with pytest.raises(Exception):
        model.testbench_lines(cycles, TIMING, 8)


def test_command_deck_takes_signoff_header_and_absolute_includes(tmp_path):
    text = ("Title of a deck\n.param corner_index=0\n.include spice/array.spice\n"
            ".include spice/replica_column.spice\nvdd vdd 0 {vdd}\n.end\n")
    deck = model.command_deck(text, "/run/header.spice", "/run/cells.spice", ROOT)
    assert deck[0] == "Title of a deck"
    assert ".include /run/header.spice" in deck and ".include /run/cells.spice" in deck
    assert f".include {os.path.join(ROOT, 'spice/array.spice')}" in deck
    assert not any("replica_column" in line or "corner_index" in line for line in deck)


@pytest.mark.parametrize("text, message", [
    ("* no title\n.end\n", "title"),
    ("Title\n.include spice/none.spice\n.end\n", "missing"),
])
def test_command_deck_refuses_a_broken_deck(text, message):
    with pytest.raises(model.ModelError, match=message):
        model.command_deck(text, "header", "cells", ROOT)


def test_trimmed_code_needs_signoff_corner_index():
    with pytest.raises(model.ModelError, match="corner_index"):
        model.trimmed_code({}, ROOT)
    assert model.trimmed_code({"SIGNOFF_CORNER_INDEX": "0"}, ROOT) in model.CODES


def test_command_refuses_to_run_outside_signoff():
    with pytest.raises(model.ModelError, match="signoff"):
        model.run_command({}, ROOT)


def run_folder(folder, name, text):
    where = os.path.join(folder, "runs", name, "spec", "model", "corner")
    os.makedirs(where)
    with open(os.path.join(where, "command.log"), "w") as handle:
        handle.write(text)
    return where


def test_sweep_takes_the_figures_that_the_bench_printed(tmp_path):
    where = run_folder(str(tmp_path), "ss_temp_27", "model at ss\naccess_error_pct = 1.5\n"
                       "access_error_signed_pct = -1.5\nmodel_access_ns = 2.1\n"
                       "transistor_access_ns = 2.132\ncpu_s = 180\n")
    figures, params = model.run_results(model.SweepRun("ss", 27), str(tmp_path))
    assert figures["access_error_signed_pct"] == -1.5 and figures["model_access_ns"] == 2.1
    assert params == os.path.join(where, "model.params")


def test_sweep_refuses_a_run_that_printed_no_figures(tmp_path):
    run_folder(str(tmp_path), "tt", "model failed: ngspice exited with 1\n")
    with pytest.raises(model.ModelError, match="printed no"):
        model.run_results(model.SweepRun("tt"), str(tmp_path))
    with pytest.raises(model.ModelError, match="not one"):
        model.run_results(model.SweepRun("ff"), str(tmp_path))


def test_sweep_runs_every_corner_and_ss_at_three_temperatures():
    names = [run.name for run in model.sweep_runs()]
    assert names == ["tt", "ss", "ff", "sf", "fs", "ss_temp_27", "ss_temp_105"]


def test_kit_cells_of_an_included_netlist_must_be_supplied(tmp_path):
    netlist = os.path.join(tmp_path, "front.spice")
    with open(netlist, "w") as handle:
        handle.write(".subckt front A Y VDD VSS\n"
                     "xlatch A VSS VSS VDD VDD Y sky130_fd_sc_hd__dlxtp_1\n.ends\n")
    cells = os.path.join(tmp_path, "cells.spice")
    with open(cells, "w") as handle:
        handle.write(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    deck = ["Title", f".include {cells}", f".include {netlist}", "xinv a 0 0 vdd vdd y sky130_fd_sc_hd__inv_1"]
    assert model.missing_kit_cells(deck) == ["sky130_fd_sc_hd__dlxtp_1"]
    with open(cells, "a") as handle:
        handle.write(".subckt sky130_fd_sc_hd__dlxtp_1 D GATE VGND VNB VPB VPWR Q\n.ends\n")
    assert model.missing_kit_cells(deck) == []


@pytest.mark.parametrize("corner", model.SWEEP_CORNERS)
def test_committed_parameters_come_from_the_sweep(corner):
    path = os.path.join(ROOT, model.PARAMS_FOLDER, f"{corner}.params")
    with open(path) as handle:
        assert handle.readline().startswith(f"# Generated by {model.SWEEP_GENERATOR} at {corner},")
    values = model.read_parameters(path)
    assert values["offset_budget_mv"] == 60.0
    assert all(values[f"sae_code{code + 1}_ns"] > values[f"sae_code{code}_ns"] for code in range(7))
