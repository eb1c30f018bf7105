"""Standby bench stimulus and measures."""

import os

import numpy as np
import pytest

from nitrow import energy
from nitrow import standby
from nitrow import waveform

VDD = 1.8
STEP = 0.01e-9
TIMING = standby.TIMING
IDLE = 0.5e-6
PULSE = 100e-6
PULSE_WIDTH = 0.5e-9
ROOT = os.path.join(os.path.dirname(__file__), "..")


def waves_for(idle=IDLE, pulse=PULSE, drift=0.0, stop_clock=True):
    """Supply drawing `idle` plus a square pulse after each CLK rise."""
    cycles = len(standby.sequence())
    stop = standby.stopped_window(TIMING)[1]
    time = np.arange(0.0, stop + STEP / 2, STEP)
    clock = np.zeros_like(time)
    current = np.full_like(time, idle)
    count = cycles if stop_clock else cycles + 200
    for cycle in range(count):
        clock[(time >= TIMING.rise(cycle)) & (time < TIMING.fall(cycle))] = VDD
        current[(time >= TIMING.rise(cycle)) & (time < TIMING.rise(cycle) + PULSE_WIDTH)] += pulse
    last = TIMING.rise(cycles)
    current += np.where(time > last, drift * (time - last) / (stop - last), 0.0)
    return {"time": time, "v(vdd)": np.full_like(time, VDD), "v(clk)": clock, "i(vdd)": -current}


def test_clocked_current_is_charge_per_cycle():
    waves = waves_for()
    standby.check_clock(waves, TIMING)
    clocked = standby.mean_current(waves, *standby.clocked_window(TIMING))
    assert clocked == pytest.approx(IDLE + PULSE * PULSE_WIDTH / TIMING.period, rel=2e-2)


def test_idle_current_is_taken_with_clock_stopped():
    waves = waves_for()
    assert standby.idle_current(waves, TIMING) == pytest.approx(IDLE, rel=1e-3)


def test_measure_prints_both_currents_and_cycle_energy(tmp_path):
    waves = waves_for()
    names = ["time", "v(vdd)", "i(vdd)", "v(clk)"]
    table = np.column_stack([waves[name] for name in names])
    np.savetxt(tmp_path / standby.DATA_FILE, table, header=" ".join(names), comments="")
    figures = standby.measure(str(tmp_path))
    clocked = IDLE + PULSE * PULSE_WIDTH / TIMING.period
    assert figures["idle_ua"] == pytest.approx(1e6 * IDLE, rel=1e-3)
    assert figures["clocked_ua"] == pytest.approx(1e6 * clocked, rel=2e-2)
    assert figures["clocked_pj"] == pytest.approx(1e12 * clocked * VDD * TIMING.period, rel=2e-2)


def test_windows_follow_the_sequence():
    cycles = standby.sequence()
    assert [cycle.op for cycle in cycles[-standby.CLOCKED_IDLE:]] == ["idle"] * standby.CLOCKED_IDLE
    start, stop = standby.clocked_window(TIMING)
    assert stop - start == pytest.approx(standby.CLOCKED_CYCLES * TIMING.period)
    begin, end = standby.stopped_window(TIMING)
    assert begin > TIMING.fall(len(cycles) - 1) + 10e-9
    assert end - begin == pytest.approx(standby.STOPPED - standby.STOPPED_SETTLE)


def test_writes_flip_their_cells():
    preset = standby.preset_words()
    writes = [cycle for cycle in standby.sequence() if cycle.op == "write"]
    assert writes
    for cycle in writes:
        assert preset[cycle.address] == cycle.data ^ 0xFF


def test_unsettled_idle_current_fails():
    waves = waves_for(drift=4 * IDLE)
    with pytest.raises(waveform.WaveformError):
        standby.idle_current(waves, TIMING)


def test_clock_that_keeps_running_fails():
    with pytest.raises(waveform.WaveformError):
        standby.check_clock(waves_for(stop_clock=False), TIMING)


def test_clock_missing_from_clocked_window_fails():
    waves = waves_for()
    waves["v(clk)"] = np.zeros_like(waves["time"])
    with pytest.raises(waveform.WaveformError):
        standby.check_clock(waves, TIMING)


def test_missing_current_and_file_fail(tmp_path):
    waves = waves_for()
    del waves["i(vdd)"]
    with pytest.raises(waveform.WaveformError):
        standby.idle_current(waves, TIMING)
    with pytest.raises(FileNotFoundError):
        standby.measure(str(tmp_path))


def split_waves(drift=0.0):
    """Every block's supply draws its own idle current and clock pulses."""
    names = energy.supply_names()
    base = waves_for()
    waves = {"time": base["time"], "v(vdd)": base["v(vdd)"], "v(clk)": base["v(clk)"]}
    for index, name in enumerate(names):
        share = (index + 1) / len(names)
        waves[f"i(v{name})"] = share * waves_for(drift=drift)["i(vdd)"]
    return waves, names


def test_split_currents_keep_each_block_apart():
    waves, names = split_waves()
    idle, clocked = standby.split_currents(waves, TIMING)
    total = sum((index + 1) / len(names) for index in range(len(names)))
    assert idle[names[-1]] == pytest.approx(IDLE, rel=1e-3)
    assert idle[names[0]] == pytest.approx(IDLE / len(names), rel=1e-3)
    assert sum(idle.values()) == pytest.approx(total * IDLE, rel=1e-3)
    assert clocked[names[-1]] == pytest.approx(IDLE + PULSE * PULSE_WIDTH / TIMING.period, rel=2e-2)


def test_split_fails_unsettled_or_missing_supply():
    waves, _ = split_waves(drift=4 * IDLE)
    with pytest.raises(waveform.WaveformError):
        standby.split_currents(waves, TIMING)
    waves, names = split_waves()
    del waves[f"i(v{names[3]})"]
    with pytest.raises(waveform.WaveformError):
        standby.split_currents(waves, TIMING)


def test_split_deck_saves_every_supply():
    with open(os.path.join(ROOT, "benches", "standby_split.sp")) as handle:
        deck = handle.read()
    for name in standby.split_probes():
        assert name in deck


def write_logs(folder, idle):
    for corner, value in zip(standby.CORNERS, idle):
        (folder / corner).mkdir()
        (folder / corner / "post.log").write_text(
            f"idle_ua = {value}\nclocked_ua = 18.1763\nclocked_pj = 0.2127\n")


def test_table_lists_every_corner_in_order(tmp_path):
    write_logs(tmp_path, [0.03, 0.009, 11.5, 0.008, 7.4])
    lines = standby.table(str(tmp_path))
    assert [line.split("|")[1].strip() for line in lines[2:]] == list(standby.CORNERS)
    assert "| ff | 11.5000 | 18.176 | 0.2127 |" in lines


def test_table_fails_on_a_missing_corner_or_figure(tmp_path):
    write_logs(tmp_path, [0.03, 0.009, 11.5, 0.008, 7.4])
    (tmp_path / "fs" / "post.log").write_text("idle_ua = 7.4\nclocked_ua = 28.5\n")
    with pytest.raises(ValueError):
        standby.table(str(tmp_path))
    (tmp_path / "fs" / "post.log").unlink()
    with pytest.raises(OSError):
        standby.table(str(tmp_path))
    assert standby.main(["standby.py", "table", str(tmp_path)]) == 1
