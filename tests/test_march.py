"""March read of the trim search."""

import os

import numpy as np
import pytest

from nitrow import macro
from nitrow import march
from nitrow import stimulus as pins

import ideal

VDD = 1.62
STEP = 0.05e-9
LAST = pins.WORDS - 1


def ideal_words(cycles, initial=0x3C):
    return ideal.held_words(cycles, 0, initial)


def waves_for(words, initial, timing=march.TIMING, settle=1e-9):
    time = np.arange(0.0, timing.stop(len(words)) + STEP, STEP)
    waves = {"time": time, "v(vdd)": np.full_like(time, VDD), "v(clk)": np.zeros_like(time)}
    for bit in range(pins.BITS):
        value = np.full_like(time, VDD * ((initial >> bit) & 1))
        for index, word in enumerate(words):
            value[time >= timing.rise(index) + settle] = VDD * ((word >> bit) & 1)
        waves[f"v(q{bit})"] = value
    return waves


def write_waves(folder, waves):
    names = ["time"] + march.PROBES
    table = np.column_stack([waves[name] for name in names])
    np.savetxt(os.path.join(folder, march.DATA_FILE), table, header=" ".join(names), comments="")


def test_sequence_is_mats_plus_over_every_word():
    cycles = march.sequence()
    assert len(cycles) == 160
    first, up, down = cycles[:32], cycles[32:96], cycles[96:]
    assert [(c.op, c.address, c.data) for c in first] == [("write", a, 0) for a in range(32)]
    assert [c.address for c in up] == [a for a in range(32) for _ in range(2)]
    assert [c.op for c in up] == ["read", "write"] * 32
    assert {c.data for c in up if c.op == "write"} == {0xFF}
    assert [c.address for c in down] == [a for a in range(LAST, -1, -1) for _ in range(2)]
    assert [c.op for c in down] == ["read", "write"] * 32
    assert {c.data for c in down if c.op == "write"} == {0x00}


def test_reads_expect_zeros_going_up_and_ones_going_down():
    cycles = march.sequence()
    expected = macro.expected_reads(cycles, 0)
    assert len(expected) == 64
    assert {expected[index] for index in range(32, 96, 2)} == {0x00}
    assert {expected[index] for index in range(96, 160, 2)} == {0xFF}


def test_ideal_macro_has_no_errors():
    initial, words = ideal_words(march.sequence())
    assert march.bit_errors(waves_for(words, initial)) == 0


@pytest.mark.parametrize("stuck, errors", [(0x00, 32 * 8), (0xFF, 32 * 8), (0x01, 32 * 7 + 32)])
def test_stuck_output_fails_the_reads_of_the_other_level(stuck, errors):
    words = [stuck] * 160
    assert march.bit_errors(waves_for(words, stuck)) == errors


def test_output_one_read_late_fails_only_the_first_read_of_ones():
    cycles = march.sequence()
    initial, words = ideal_words(cycles)
    words[96] = words[97] = 0x00
    assert march.bit_errors(waves_for(words, initial)) == 8


def test_output_that_settles_after_the_strobe_fails():
    initial, words = ideal_words(march.sequence())
    waves = waves_for(words, initial, settle=march.TIMING.period - 0.1e-9)
    assert march.bit_errors(waves) > 0


def test_march_keeps_the_clock_of_the_shipped_codes():
    assert march.TIMING == pins.Timing(period=7.5e-9, high=4.5e-9)
    assert march.TIMING != macro.TIMING


def test_deck_takes_code_and_cells_from_signoff():
    text = "\n".join(march.deck_lines("/run/header.spice", "/run/cells.spice", "/project"))
    assert text.splitlines()[0].startswith("Nitrow march")
    assert ".include /run/header.spice" in text and ".include /run/cells.spice" in text
    assert "replica_column.spice" not in text
    assert ".include /project/spice/nitrow.spice" in text
    assert ".include /project/build/frontend/nitrow_frontend.spice" in text
    assert ".param code_bit2={floor(code/4) - 2*floor(code/8)}" in text
    assert f"{march.TIMING.stop(160):.6e}" in text
    assert f"wrdata {march.DATA_FILE}" in text


@pytest.mark.parametrize("text, code", [("0", 0), ("3.0", 3), ("7", 7)])
def test_code_from_signoff(text, code):
    assert march.code_of(text) == code


@pytest.mark.parametrize("text", ["8", "-1", "2.5", "inf", "nan", "", None, "three"])
def test_code_outside_0_to_7_is_refused(text):
    with pytest.raises(march.MarchError):
        march.code_of(text)


def signoff_environment(folder, code="1.0"):
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
            "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_CODE": code,
            "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.62"}


def test_command_counts_errors_of_the_run(tmp_path, monkeypatch):
    initial, words = ideal_words(march.sequence())
    words[100] ^= 0x10
    words[101] ^= 0x10

    def simulate(folder):
        write_waves(folder, waves_for(words, initial))
        return 12.0

    monkeypatch.setattr(march, "simulate", simulate)
    figures = march.run_command(signoff_environment(tmp_path), "/project")
    assert figures == {"bit_errors": 1, "cpu_s": 12.0}
    assert (tmp_path / march.DECK_FILE).exists()


def test_command_fails_outside_signoff(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CODE"):
        monkeypatch.delenv(name, raising=False)
    assert march.main(["march", "run"]) == 1
    assert "signoff" in capsys.readouterr().err


@pytest.mark.parametrize("script", ["exit 1", "exit 0"])
def test_command_fails_when_ngspice_fails_or_writes_nothing(tmp_path, monkeypatch, script):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").write_text(f"#!/bin/sh\n{script}\n")
    (tools / "ngspice").chmod(0o755)
    run = tmp_path / "run"
    run.mkdir()
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    for name, value in signoff_environment(run).items():
        monkeypatch.setenv(name, value)
    assert march.main(["march", "run"]) == 1
