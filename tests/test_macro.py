"""Pattern bench bit-error count."""

import numpy as np
import pytest

from nitrow import macro
from nitrow import stimulus as pins
from nitrow import waveform

import ideal

VDD = 1.8
STEP = 0.05e-9


def q_levels(cycles, pattern, initial=0x5A):
    return ideal.held_words(cycles, pattern, initial)


def waves_for(cycles, timing, pattern, words, initial, settle=1e-9):
    time = np.arange(0.0, timing.stop(len(cycles)) + STEP, STEP)
    waves = {"time": time, "v(vdd)": np.full_like(time, VDD),
             "v(pattern)": np.full_like(time, float(pattern)),
             "v(clk)": np.zeros_like(time)}
    for bit in range(pins.BITS):
        value = np.full_like(time, VDD * ((initial >> bit) & 1))
        for index, word in enumerate(words):
            change = timing.rise(index) + settle
            value[time >= change] = VDD * ((word >> bit) & 1)
        waves[f"v(q{bit})"] = value
    return waves


@pytest.mark.parametrize("pattern", [0, 1])
def test_ideal_macro_has_no_errors(pattern):
    cycles = macro.sequence()
    initial, words = q_levels(cycles, pattern)
    waves = waves_for(cycles, macro.TIMING, pattern, words, initial)
    assert macro.bit_errors(waves, cycles, macro.TIMING, pattern, VDD) == 0


def test_wrong_pattern_counts_every_read_bit():
    cycles = macro.sequence()
    initial, words = q_levels(cycles, 0)
    waves = waves_for(cycles, macro.TIMING, 0, words, initial)
    assert macro.bit_errors(waves, cycles, macro.TIMING, 1, VDD) == 32 * 8


def test_one_wrong_bit_and_one_invalid_level_count():
    cycles = macro.sequence()
    initial, words = q_levels(cycles, 0)
    words[40] ^= 0x04
    waves = waves_for(cycles, macro.TIMING, 0, words, initial)
    assert macro.bit_errors(waves, cycles, macro.TIMING, 0, VDD) == 1
    time = waves["time"]
    last = time > macro.TIMING.rise(63) + 1e-9
    waves["v(q7)"] = np.where(last, 0.5 * VDD, waves["v(q7)"])
    assert macro.bit_errors(waves, cycles, macro.TIMING, 0, VDD) == 2


def test_q_change_during_a_write_is_an_error():
    cycles = macro.sequence()
    initial, words = q_levels(cycles, 0)
    words[5] ^= 0x81
    waves = waves_for(cycles, macro.TIMING, 0, words, initial)
    assert macro.bit_errors(waves, cycles, macro.TIMING, 0, VDD) == 4


def test_late_q_misses_the_strobe():
    cycles = macro.sequence()
    initial, words = q_levels(cycles, 0)
    waves = waves_for(cycles, macro.TIMING, 0, words, initial,
                      settle=macro.TIMING.period - 0.1e-9)
    assert macro.bit_errors(waves, cycles, macro.TIMING, 0, VDD) > 0


def test_read_before_write_is_refused():
    with pytest.raises(ValueError):
        macro.expected_reads([pins.Cycle("read", 3)], 0)


def test_pattern_level_must_be_zero_or_one():
    time = np.zeros(3)
    assert macro.pattern_of({"time": time, "v(pattern)": np.ones(3)}) == 1
    with pytest.raises(waveform.WaveformError):
        macro.pattern_of({"time": time, "v(pattern)": np.full(3, 0.5)})
    with pytest.raises(waveform.WaveformError):
        macro.pattern_of({"time": time})


def test_measure_fails_without_data(tmp_path):
    with pytest.raises(OSError):
        macro.measure(str(tmp_path))


def test_checkerboard_alternates_by_row_and_column():
    assert pins.checkerboard(0, 0) == 0x00
    assert pins.checkerboard(1, 0) == 0xFF
    assert pins.checkerboard(2, 0) == 0xFF
    assert pins.checkerboard(3, 0) == 0x00
    assert pins.checkerboard(0, 1) == 0xFF


def test_stimulus_holds_inputs_across_clock_low():
    timing = macro.TIMING
    change = timing.inputs(1)
    assert change - timing.fall(0) >= 0.5e-9
    assert timing.rise(1) - (change + timing.edge) >= 1e-9


def test_clock_keeps_the_low_phase_and_room_for_the_slow_read():
    timing = macro.TIMING
    assert timing.period - timing.high == pytest.approx(3.0e-9)
    assert timing.inputs(1) - timing.fall(0) == pytest.approx(1.5e-9)
    assert timing.high >= 2.70e-9 + 0.5e-9


def test_deck_stops_after_the_last_read():
    lines = macro.deck_lines()
    stop = macro.TIMING.rise(64) + macro.TIMING.edge
    assert lines[2] == f".tran 50p {stop:.6e} 0 {macro.MAX_STEP:.6e} uic"
    assert stop == pytest.approx(418.1e-9)
