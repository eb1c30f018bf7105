"""Command line of the bench scripts."""

import pytest

from nitrow import bench
from nitrow import waveform


def test_counts_print_as_integers():
    assert bench.figure_line("bit_errors", 3) == "bit_errors = 3"
    assert bench.figure_line("access_ns", 2.27214) == "access_ns = 2.2721"
    assert bench.figure_line("read_energy_pj", 0.00005) == "read_energy_pj = 0.0001"


def test_measure_prints_every_figure(capsys, tmp_path):
    figures = {"first": 1.5, "second": 2}
    assert bench.run(["x", "measure", str(tmp_path)], "x", list, lambda folder: figures) == 0
    assert capsys.readouterr().out.splitlines() == ["first = 1.5000", "second = 2"]


def test_stimulus_is_written(tmp_path):
    assert bench.run(["x", "stimulus", str(tmp_path)], "deck", lambda: ["* a", ".end"], None) == 0
    assert (tmp_path / "deck.spice").read_text() == "* a\n.end\n"


def test_unknown_command_fails():
    assert bench.run(["x", "plot"], "x", list, None) == 2
    assert bench.run(["x", "probes"], "x", list, None) == 2


def test_missing_waveform_fails(tmp_path):
    from nitrow import access
    with pytest.raises(FileNotFoundError):
        bench.run(["x", "measure", str(tmp_path)], "access", access.deck_lines, access.measure)
    (tmp_path / access.DATA_FILE).write_text("")
    with pytest.raises(waveform.WaveformError):
        bench.run(["x", "measure", str(tmp_path)], "access", access.deck_lines, access.measure)
