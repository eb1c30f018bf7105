"""Front-end bench stimuli and measures."""

import numpy as np
import pytest

from nitrow import frontend
from nitrow import macro
from nitrow import stimulus as pins
from nitrow import waveform

VDD = 1.8
STEP = 0.05e-9
TIMING = frontend.TIMING


def held_words(cycles, initial=0x00):
    expected = frontend.expected_reads(cycles, frontend.preset_words())
    held = initial
    words = []
    for index in range(len(cycles)):
        held = expected.get(index, held)
        words.append(held)
    return words


def waves_for(cycles, words, initial=0x00, settle=1e-9):
    time = np.arange(0.0, TIMING.stop(len(cycles)) + STEP, STEP)
    waves = {"time": time, "v(vdd)": np.full_like(time, VDD), "v(clk)": np.zeros_like(time)}
    for bit in range(pins.BITS):
        value = np.full_like(time, VDD * ((initial >> bit) & 1))
        for index, word in enumerate(words):
            value[time >= TIMING.rise(index) + settle] = VDD * ((word >> bit) & 1)
        waves[f"v(q{bit})"] = value
    for row in range(pins.ROWS):
        waves[f"v(xdut.wl{row})"] = np.zeros_like(time)
    return waves


def test_row_changes_every_cycle_and_writes_flip_cells():
    cycles = frontend.sequence()
    rows = [pins.row_of(cycle.address) for cycle in cycles]
    assert all(a != b for a, b in zip(rows, rows[1:]))
    preset = frontend.preset_words()
    for cycle in cycles:
        if cycle.op == "write":
            assert preset[cycle.address] == cycle.data ^ 0xFF


def test_reads_expect_written_and_preset_words():
    expected = frontend.expected_reads(frontend.sequence(), frontend.preset_words())
    assert expected[1] == 0xC3
    assert expected[3] == 0x5A
    assert expected[15] == 0xC3


def test_inputs_change_twice_while_clock_is_high():
    levels = {"A0": [0, 1, 1]}
    events = frontend.pin_events("A0", levels, TIMING, "inputs_high")
    times = [time for time, _ in events[1:]]
    for cycle in range(3):
        inside = [t for t in times if TIMING.rise(cycle) < t < TIMING.fall(cycle)]
        assert len(inside) == 2
    assert events[1] == (TIMING.rise(0) + 1.0e-9, 1)
    assert events[2] == (TIMING.rise(0) + 2.5e-9, 1)


def test_window_inputs_valid_from_setup_to_hold_only():
    levels = {"WE": [1, 0]}
    events = frontend.pin_events("WE", levels, TIMING, "input_window")
    assert events[0] == (0.0, 0)
    assert events[1] == pytest.approx((TIMING.rise(0) - frontend.SETUP_NS * 1e-9, 1))
    assert events[2] == pytest.approx((TIMING.rise(0) + frontend.HOLD_NS * 1e-9, 0))
    assert events[3] == pytest.approx((TIMING.rise(1) - frontend.SETUP_NS * 1e-9, 0))
    assert events[4] == pytest.approx((TIMING.rise(1) + frontend.HOLD_NS * 1e-9, 1))


def test_edges_are_centred_on_their_time():
    points = frontend.edge_points([(0.0, "0"), (5e-9, "1"), (6e-9, "1")], TIMING)
    assert points == [(0.0, "0"), (5e-9 - 50e-12, "0"), (5e-9 + 50e-12, "1")]


def test_unknown_bench_fails():
    with pytest.raises(ValueError):
        frontend.pin_events("A0", {"A0": [0]}, TIMING, "nokit")


def test_ideal_macro_has_no_errors():
    cycles = frontend.sequence()
    waves = waves_for(cycles, held_words(cycles))
    assert frontend.bit_errors(waves, cycles, TIMING, VDD) == 0


def test_wrong_read_and_changed_hold_count():
    cycles = frontend.sequence()
    words = held_words(cycles)
    words[3] ^= 0x81
    waves = waves_for(cycles, words)
    # Cycle 3 reads two wrong bits, and cycle 4 (a write) then changes them back
    assert frontend.bit_errors(waves, cycles, TIMING, VDD) == 4


def test_highest_old_wordline_in_either_order():
    cycles = frontend.sequence()
    for first, second in ((0.05, 0.2), (0.2, 0.05)):
        waves = waves_for(cycles, held_words(cycles))
        time = waves["time"]
        for index, level in ((3, first), (9, second)):
            old = pins.row_of(cycles[index - 1].address)
            inside = (time > TIMING.rise(index) + 0.2e-9) & (time < TIMING.rise(index) + 0.4e-9)
            waves[f"v(xdut.wl{old})"] = np.where(inside, level, waves[f"v(xdut.wl{old})"])
        assert frontend.old_wordline(waves, cycles, TIMING) == pytest.approx(0.2)


def test_new_wordline_is_not_counted():
    cycles = frontend.sequence()
    waves = waves_for(cycles, held_words(cycles))
    time = waves["time"]
    row = pins.row_of(cycles[5].address)
    on = (time > TIMING.rise(5)) & (time < TIMING.fall(5) - 0.2e-9)
    waves[f"v(xdut.wl{row})"] = np.where(on, VDD, 0.0)
    assert frontend.old_wordline(waves, cycles, TIMING) == 0.0


def test_missing_wordline_and_file_fail(tmp_path):
    cycles = frontend.sequence()
    waves = waves_for(cycles, held_words(cycles))
    del waves["v(xdut.wl15)"]
    with pytest.raises(waveform.WaveformError):
        frontend.old_wordline(waves, cycles, TIMING)
    with pytest.raises(FileNotFoundError):
        frontend.measure(str(tmp_path), "row_change")
    (tmp_path / "row_change.txt").write_text("time v(vdd)\n0 x\n")
    with pytest.raises(waveform.WaveformError):
        frontend.measure(str(tmp_path), "row_change")


def test_benches_share_the_macro_clock():
    assert frontend.TIMING.period == macro.TIMING.period
    assert frontend.TIMING.high == macro.TIMING.high
    assert frontend.TIMING.rise(0) - frontend.SETUP_NS * 1e-9 > 0
    lines = frontend.deck_lines("row_change")
    assert f"{TIMING.stop(16):.6e}" in lines[2]


def test_command_line_names_a_bench():
    assert frontend.main(["frontend.py", "nokit", "measure"]) == 2


def test_every_pin_event_of_every_bench_runs_forward_from_zero():
    levels = pins.pin_levels(frontend.sequence())
    for bench_name in frontend.BENCHES:
        for name in levels:
            times = [time for time, _ in frontend.pin_events(name, levels, TIMING, bench_name)]
            assert times[0] == 0.0
            assert times == sorted(times)


def test_events_before_time_zero_fail():
    early = pins.Timing(start=1e-9)
    with pytest.raises(ValueError, match="backwards"):
        frontend.pin_events("WE", {"WE": [1, 0]}, early, "input_window")
