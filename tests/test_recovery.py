"""Recovery bench figures on made-up waveforms with known answers."""

import os

import numpy as np
import pytest

from nitrow import access
from nitrow import recovery
from nitrow import waveform

VDD = 1.8
STEP = 2e-12
TIMING = recovery.TIMING


def make_waves(shortfall=None, wrong=None, sae_delay=None):
    """Ideal reads; RBLM sits shortfall[cycle] below VDD around that cycle's CLK rise,
    and bits in wrong[cycle] read the opposite value."""
    shortfall = shortfall or {}
    wrong = wrong or {}
    sae_delay = sae_delay or {}
    cycles = recovery.sequence()
    time = np.arange(0.0, TIMING.stop(len(cycles)) + STEP, STEP)
    waves = {name: np.full_like(time, VDD) for name in recovery.probes()}
    waves["time"] = time
    clock = np.zeros_like(time)
    for index in range(len(cycles)):
        clock[(time >= TIMING.rise(index)) & (time < TIMING.fall(index))] = VDD
    waves["v(clk)"] = clock
    waves["v(xdut.rwl)"] = np.zeros_like(time)
    waves["v(xdut.sae)"] = np.zeros_like(time)
    words = access.preset_words()
    for index, cycle in enumerate(cycles):
        rise = TIMING.rise(index)
        word = words[cycle.address]
        for bit in range(8):
            value = (word >> bit) & 1
            if bit in wrong.get(index, ()):
                value = 1 - value
            waves[f"v(q{bit})"][time >= rise + 1e-9] = VDD * value
        wordline = (time >= rise + 0.5e-9) & (time < rise + 1.5e-9)
        waves["v(xdut.rwl)"][wordline] = VDD
        fire = rise + 0.5e-9 + sae_delay.get(index, 200e-12)
        waves["v(xdut.sae)"][(time >= fire) & (time < TIMING.fall(index))] = VDD
        around = (time > rise - 0.3e-9) & (time < rise + 0.3e-9)
        waves["v(xdut.rblm)"][around] = VDD - shortfall.get(index, 0.0)
    return cycles, waves


def test_deficit_is_the_worst_rise():
    cycles, waves = make_waves({3: 0.030, 6: 0.012})
    assert recovery.restore_deficit(waves, cycles, TIMING) == pytest.approx(0.030, abs=1e-6)
    cycles, waves = make_waves({3: 0.012, 6: 0.030})
    assert recovery.restore_deficit(waves, cycles, TIMING) == pytest.approx(0.030, abs=1e-6)


def test_overshoot_counts_as_restored():
    cycles, waves = make_waves({4: -0.05})
    assert recovery.restore_deficit(waves, cycles, TIMING) == 0.0


def test_first_rise_is_not_judged():
    cycles, waves = make_waves({0: 0.5})
    assert recovery.restore_deficit(waves, cycles, TIMING) == 0.0


def test_wrong_bits_are_counted():
    cycles, waves = make_waves()
    assert recovery.read_errors(waves, cycles, TIMING) == 0
    cycles, waves = make_waves(wrong={2: (0, 5), 7: (3,)})
    assert recovery.read_errors(waves, cycles, TIMING) == 3


def test_sae_spread_of_known_delays():
    cycles, waves = make_waves(sae_delay={4: 220e-12})
    delays = recovery.sae_delays(waves, cycles, TIMING)
    assert delays[4] == pytest.approx(220e-12, abs=2 * STEP)
    assert delays[3] == pytest.approx(200e-12, abs=2 * STEP)
    mean = (9 * 200e-12 + 220e-12) / 10
    assert recovery.sae_spread(waves, cycles, TIMING) == pytest.approx(20e-12 / mean, rel=0.2)
    cycles, waves = make_waves(sae_delay={1: 180e-12, 8: 220e-12})
    assert recovery.sae_spread(waves, cycles, TIMING) == pytest.approx(40e-12 / 200e-12, rel=0.1)


def test_read_without_sae_fails():
    cycles, waves = make_waves(sae_delay={5: 7e-9})
    with pytest.raises(waveform.WaveformError):
        recovery.sae_delays(waves, cycles, TIMING)


def test_missing_clock_fails():
    cycles, waves = make_waves()
    waves["v(clk)"] = np.zeros_like(waves["time"])
    with pytest.raises(waveform.WaveformError):
        recovery.restore_deficit(waves, cycles, TIMING)


def test_missing_probe_fails():
    cycles, waves = make_waves()
    del waves["v(xdut.rblm)"]
    with pytest.raises(waveform.WaveformError):
        recovery.restore_deficit(waves, cycles, TIMING)


def test_garbled_file_fails(tmp_path):
    (tmp_path / recovery.DATA_FILE).write_text("time v(vdd)\n0 1.8\n1e-9 garbled\n")
    with pytest.raises(waveform.WaveformError):
        recovery.measure(str(tmp_path))


def test_deck_writes_the_probes_that_the_measurement_reads():
    deck = os.path.join(os.path.dirname(__file__), "..", "benches", "recovery.sp")
    with open(deck) as handle:
        lines = [line.split()[2:] for line in handle if line.startswith("wrdata")]
    assert lines == [recovery.probes()]
