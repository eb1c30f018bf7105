"""Read-change bench stimulus and measures."""

import os

import numpy as np
import pytest

from nitrow import read_change
from nitrow import stimulus as pins
from nitrow import waveform

VDD = 1.8
STEP = 0.01e-9
TIMING = read_change.TIMING
SAE_DELAY = 1.5e-9
ROOT = os.path.join(os.path.dirname(__file__), "..")


def reads():
    cycles = read_change.sequence()
    return [(index, cycle) for index, cycle in enumerate(cycles) if cycle.op == "read"]


def held_words(cycles):
    expected = read_change.expected_reads(cycles, read_change.preset_words())
    held = 0x00
    words = []
    for index in range(len(cycles)):
        held = expected.get(index, held)
        words.append(held)
    return words


def waves_for(cycles, words=None, split=0.2, settle=2.5e-9):
    """Ideal macro: SAE rises SAE_DELAY after CLK in each read, the lines split
    by `split` before it and swing the other way after it."""
    words = held_words(cycles) if words is None else words
    expected = read_change.expected_reads(cycles, read_change.preset_words())
    time = np.arange(0.0, TIMING.stop(len(cycles)) + STEP, STEP)
    waves = {"time": time, "v(vdd)": np.full_like(time, VDD), "v(clk)": np.zeros_like(time)}
    sae = np.zeros_like(time)
    for index in expected:
        ramp = np.clip((time - TIMING.rise(index) - SAE_DELAY) / 100e-12 + 0.5, 0.0, 1.0)
        on = time < TIMING.fall(index)
        sae = np.where(on & (time > TIMING.rise(index)), VDD * ramp, sae)
    waves["v(xdut.sae)"] = sae
    for bit in range(pins.BITS):
        line = np.full_like(time, VDD)
        line_bar = np.full_like(time, VDD)
        for index, word in expected.items():
            sign = 1.0 if (word >> bit) & 1 else -1.0
            sae_at = TIMING.rise(index) + SAE_DELAY
            before = (time > TIMING.rise(index)) & (time <= sae_at)
            after = (time > sae_at) & (time < TIMING.fall(index))
            low = line if sign < 0 else line_bar
            low[before] = VDD - split
            # A wrong-way swing after SAE catches a sample at the wrong edge
            high = line_bar if sign < 0 else line
            high[after] = 0.0
            low[after] = VDD
        waves[f"v(xdut.xcolumns.dl{bit})"] = line
        waves[f"v(xdut.xcolumns.dlb{bit})"] = line_bar
        value = np.zeros_like(time)
        for index, word in enumerate(words):
            value[time >= TIMING.rise(index) + settle] = VDD * ((word >> bit) & 1)
        waves[f"v(q{bit})"] = value
    return waves


def test_every_read_selects_a_new_row_and_flips_every_bit():
    pairs = reads()
    expected = read_change.expected_reads(read_change.sequence(), read_change.preset_words())
    for (first, one), (second, other) in zip(pairs, pairs[1:]):
        assert pins.row_of(one.address) != pins.row_of(other.address)
        assert expected[first] ^ expected[second] == 0xFF
    assert set(expected.values()) == {0x55, 0xAA}


def test_reads_change_group_and_stay_in_it():
    pairs = [cycle for _, cycle in reads()]
    moves = [read_change.group_of(a.address) == read_change.group_of(b.address)
             for a, b in zip(pairs, pairs[1:])]
    assert moves.count(True) >= 3
    assert moves.count(False) >= 3


def test_first_access_is_a_read_and_one_read_follows_idle():
    cycles = read_change.sequence()
    assert cycles[0].op == "read"
    after_idle = [index for index in range(1, len(cycles))
                  if cycles[index].op == "read" and cycles[index - 1].op == "idle"]
    assert len(after_idle) == 1
    assert len(cycles) <= 20


def test_writes_flip_their_cells_to_the_background():
    preset = read_change.preset_words()
    for cycle in read_change.sequence():
        if cycle.op == "write":
            assert cycle.data == read_change.background(cycle.address)
            assert preset[cycle.address] == cycle.data ^ 0xFF


def test_background_is_a_checkerboard_on_the_array():
    assert read_change.background(0) == 0x55
    assert read_change.background(1) == 0xAA
    assert read_change.background(2) == 0xAA
    assert read_change.background(3) == 0x55


def test_pins_move_only_at_the_setup_time():
    events = read_change.pin_events([1, 1, 0], TIMING)
    setup = read_change.SETUP
    assert setup == pytest.approx(2.8e-9)
    assert events[0] == (0.0, 0)
    assert events[1] == pytest.approx((TIMING.rise(0) - setup, 1))
    assert events[2] == pytest.approx((TIMING.rise(1) - setup, 1))
    assert events[3] == pytest.approx((TIMING.rise(2) - setup, 0))
    assert len(events) == 4
    assert TIMING.rise(0) - setup - TIMING.edge / 2 > 0


def test_every_change_is_centred_on_a_setup_time():
    cycles = read_change.sequence()
    half = TIMING.edge / 2
    setups = [TIMING.rise(cycle) - read_change.SETUP for cycle in range(len(cycles))]
    moved = set()
    for name, values in read_change.pins.pin_levels(cycles).items():
        points = read_change.frontend.edge_points(read_change.pin_events(values, TIMING), TIMING)
        for time, _ in points[1:]:
            assert any(abs(time - setup) == pytest.approx(half) for setup in setups)
        assert (setups[0] + half, read_change.pins.plain_level(values[0])) in [
            (time, read_change.pins.plain_level(level)) for time, level in points]
        moved.add(name)
    assert {"EN", "WE", "A0", "A4", "D7"} <= moved


def test_ideal_macro_reads_without_error():
    cycles = read_change.sequence()
    waves = waves_for(cycles)
    assert read_change.bit_errors(waves, cycles, TIMING, VDD) == 0


def test_wrong_read_and_changed_hold_count():
    cycles = read_change.sequence()
    words = held_words(cycles)
    # Cycle 0 reads two wrong bits, held through four writes unchanged
    words[0] ^= 0x81
    for index in range(1, 5):
        words[index] ^= 0x81
    assert read_change.bit_errors(waves_for(cycles, words), cycles, TIMING, VDD) == 2
    # A write that changes Q counts its bits both ways
    words = held_words(cycles)
    words[2] ^= 0x01
    assert read_change.bit_errors(waves_for(cycles, words), cycles, TIMING, VDD) == 2


def test_split_is_taken_at_sae_rise():
    cycles = read_change.sequence()
    splits = read_change.read_splits(waves_for(cycles, split=0.2), cycles, TIMING, VDD)
    assert sorted(splits) == [index for index, _ in reads()]
    for bits in splits.values():
        assert bits == pytest.approx([0.2] * pins.BITS, abs=1e-3)
    assert read_change.least_split(splits) == pytest.approx(0.2, abs=1e-3)


def test_wrong_way_split_is_negative():
    cycles = read_change.sequence()
    waves = waves_for(cycles, split=0.2)
    time = waves["time"]
    index = reads()[3][0]
    window = (time > TIMING.rise(index)) & (time <= TIMING.rise(index) + SAE_DELAY)
    waves["v(xdut.xcolumns.dl5)"] = np.where(window, VDD, waves["v(xdut.xcolumns.dl5)"])
    waves["v(xdut.xcolumns.dlb5)"] = np.where(window, VDD, waves["v(xdut.xcolumns.dlb5)"])
    word = read_change.expected_reads(cycles, read_change.preset_words())[index]
    line = "dl5" if (word >> 5) & 1 else "dlb5"
    waves[f"v(xdut.xcolumns.{line})"] = np.where(window, VDD - 0.03, waves[f"v(xdut.xcolumns.{line})"])
    splits = read_change.read_splits(waves, cycles, TIMING, VDD)
    assert splits[index][5] == pytest.approx(-0.03, abs=1e-3)
    assert read_change.least_split(splits) == pytest.approx(-0.03, abs=1e-3)


def test_least_split_in_either_order():
    assert read_change.least_split({1: [0.3, 0.12], 2: [0.2, 0.25]}) == pytest.approx(0.12)
    assert read_change.least_split({1: [0.2, 0.25], 2: [0.3, 0.12]}) == pytest.approx(0.12)
    with pytest.raises(ValueError):
        read_change.least_split({})


def test_read_without_sae_fails():
    cycles = read_change.sequence()
    waves = waves_for(cycles)
    time = waves["time"]
    index = reads()[-1][0]
    inside = (time > TIMING.rise(index)) & (time < TIMING.fall(index))
    waves["v(xdut.sae)"] = np.where(inside, 0.0, waves["v(xdut.sae)"])
    with pytest.raises(waveform.WaveformError):
        read_change.read_splits(waves, cycles, TIMING, VDD)


def test_missing_vector_and_file_fail(tmp_path):
    cycles = read_change.sequence()
    waves = waves_for(cycles)
    del waves["v(xdut.xcolumns.dlb7)"]
    with pytest.raises(waveform.WaveformError):
        read_change.read_splits(waves, cycles, TIMING, VDD)
    with pytest.raises(FileNotFoundError):
        read_change.measure(str(tmp_path))
    (tmp_path / read_change.DATA_FILE).write_text("time v(vdd)\n0 x\n")
    with pytest.raises(waveform.WaveformError):
        read_change.measure(str(tmp_path))


def test_deck_saves_what_the_measure_reads():
    with open(os.path.join(ROOT, "benches", "read_change.sp")) as handle:
        deck = handle.read()
    for name in read_change.probes():
        assert name in deck
    lines = read_change.deck_lines()
    assert f"{TIMING.stop(len(read_change.sequence())):.6e}" in lines[2]
