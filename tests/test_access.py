"""Access bench figures on made-up waveforms with known answers."""

import os

import numpy as np
import pytest

from nitrow import access
from nitrow import stimulus as pins
from nitrow import waveform

VDD = 1.8
STEP = 10e-12
TIMING = access.TIMING


def ramp(time, start, stop, begin, end, width=50e-12):
    """begin before start, end after start + width, linear between."""
    share = np.clip((time - start) / width, 0.0, 1.0)
    value = begin + (end - begin) * share
    return np.where(time < stop, value, np.nan)


def make_waves(read_delay=None, write_delay=1.0e-9, restore=1.0e-9, current=1e-3):
    """Ideal macro: Q after read_delay[(cycle, bit)] (default 0.8 ns), cells written
    after write_delay, lines dip on each access and are back restore after CLK fall."""
    read_delay = read_delay or {}
    cycles = access.sequence()
    time = np.arange(0.0, TIMING.stop(len(cycles)) + STEP, STEP)
    waves = {name: np.full_like(time, VDD) for name in access.probes()}
    waves["time"] = time
    waves["i(vdd)"] = np.full_like(time, -current)
    clock = np.zeros_like(time)
    for index in range(len(cycles)):
        clock[(time >= TIMING.rise(index)) & (time < TIMING.fall(index))] = VDD
    waves["v(clk)"] = clock

    # Q bits
    memory = access.preset_words()
    held = 0
    for bit in range(pins.BITS):
        waves[f"v(q{bit})"] = np.zeros_like(time)
    row = pins.row_of(access.FAR_ADDRESS)
    for index, cycle in enumerate(cycles):
        rise = TIMING.rise(index)
        if cycle.op == "read":
            word = memory[cycle.address]
            for bit in range(pins.BITS):
                delay = read_delay.get((index, bit), 0.8e-9)
                level = VDD * ((word >> bit) & 1)
                waves[f"v(q{bit})"][time >= rise + delay] = level
            held = word
        else:
            memory[cycle.address] = cycle.data
            for bit in range(pins.BITS):
                node = f"v({pins.cell_node(row, pins.column_of(cycle.address, bit), 'q')})"
                level = VDD * ((cycle.data >> bit) & 1)
                waves[node][time >= rise + write_delay] = level

        # line dip and restore
        for name in ["v(xdut.rblm)", "v(xdut.bl15)", "v(xdut.blb3)"]:
            dip = (time >= rise + 0.3e-9) & (time < TIMING.fall(index) + restore)
            waves[name][dip] = VDD - 0.3
    preset = access.preset_words()
    for bit in range(pins.BITS):
        node = f"v({pins.cell_node(row, pins.column_of(access.FAR_ADDRESS, bit), 'q')})"
        first = time < TIMING.rise(2) + write_delay
        waves[node][first] = VDD * ((preset[access.FAR_ADDRESS] >> bit) & 1)
    return cycles, waves


def test_access_is_the_worst_bit_of_the_worst_read():
    cycles, waves = make_waves({(3, 3): 1.2e-9})
    assert access.access_time(waves, cycles, TIMING) == pytest.approx(1.2e-9, abs=20e-12)
    cycles, waves = make_waves({(5, 6): 1.4e-9, (1, 0): 1.1e-9})
    assert access.access_time(waves, cycles, TIMING) == pytest.approx(1.4e-9, abs=20e-12)
    cycles, waves = make_waves({(1, 0): 1.4e-9, (5, 6): 1.1e-9})
    assert access.access_time(waves, cycles, TIMING) == pytest.approx(1.4e-9, abs=20e-12)


def test_missing_q_edge_fails():
    cycles, waves = make_waves({(3, 2): 9e-9})
    with pytest.raises(waveform.WaveformError):
        access.access_time(waves, cycles, TIMING)


def test_cycle_time_adds_the_slower_phases():
    cycles, waves = make_waves({(3, 3): 1.2e-9}, write_delay=1.5e-9, restore=2.0e-9)
    assert access.write_time(waves, cycles, TIMING) == pytest.approx(1.5e-9, abs=20e-12)
    assert access.restore_time(waves, cycles, TIMING) == pytest.approx(2.0e-9, abs=20e-12)
    assert access.cycle_time(waves, cycles, TIMING) == pytest.approx(3.5e-9, abs=40e-12)
    cycles, waves = make_waves({(3, 3): 1.6e-9}, write_delay=1.0e-9, restore=0.5e-9)
    assert access.cycle_time(waves, cycles, TIMING) == pytest.approx(1.6e-9 + 1.5e-9, abs=40e-12)


def test_unrestored_line_fails():
    cycles, waves = make_waves(restore=TIMING.period)
    with pytest.raises(waveform.WaveformError):
        access.restore_time(waves, cycles, TIMING)


def test_unwritten_cell_fails():
    cycles, waves = make_waves(write_delay=TIMING.high + 0.5e-9)
    with pytest.raises(waveform.WaveformError):
        access.write_time(waves, cycles, TIMING)


def test_read_energy_of_a_known_current():
    cycles, waves = make_waves(current=1e-3)
    assert access.read_energy(waves, TIMING) == pytest.approx(1.8 * 1e-3 * TIMING.period, rel=1e-3)
    cycles, waves = make_waves(current=2e-3)
    assert access.read_energy(waves, TIMING) == pytest.approx(2 * 1.8 * 1e-3 * TIMING.period, rel=1e-3)


def test_missing_probe_fails():
    cycles, waves = make_waves()
    del waves["v(xdut.blb7)"]
    with pytest.raises(waveform.WaveformError):
        access.restore_time(waves, cycles, TIMING)


def test_deck_writes_the_probes_that_the_measurement_reads():
    deck = os.path.join(os.path.dirname(__file__), "..", "benches", "access.sp")
    with open(deck) as handle:
        lines = [line.split()[2:] for line in handle if line.startswith("wrdata")]
    assert lines == [access.probes()]
