"""Production trim search."""

import os

import pytest

from nitrow import trim_search
from nitrow import trim_table

CASES = os.path.join(os.path.dirname(__file__), "cases")
CORNERS = ["tt", "ss", "ff", "sf", "fs"]


class FakeRunner:
    """Bit errors by corner and code, in place of signoff sim."""

    def __init__(self, errors, record_path=None):
        self.errors = errors
        self.calls = []
        self.record_path = record_path

    def __call__(self, corner, code):
        if self.record_path is not None:
            with open(self.record_path) as handle:
                assert len(handle.readlines()) == 1 + len(self.calls)
        self.calls.append((corner, code))
        return {"corner": corner, "code": code, "vdd": 1.62,
                "bit_errors": self.errors[corner][code], "cpu_s": "10", "wall_s": "11"}


def passing_from(first, errors=3):
    return [errors] * first + [0] * (8 - first)


@pytest.mark.parametrize("errors, code", [
    (passing_from(0), 1),
    (passing_from(3), 4),
    (passing_from(6), 7),
    ([5, 0, 2, 0, 0, 0, 0, 0], 2),
    ([0, 5, 0, 0, 0, 0, 0, 0], 1),
])
def test_first_passing_code_plus_one(errors, code):
    runner = FakeRunner({"tt": errors})
    log = []
    assert trim_search.search("tt", runner, log.append) == code
    assert runner.calls == [("tt", step) for step in range(code)]
    assert [record["code"] for record in log] == list(range(code))


def test_first_pass_at_code_7_fails_naming_the_corner():
    runner = FakeRunner({"sf": passing_from(7)})
    with pytest.raises(trim_search.TrimError, match="sf: the first passing code is 7"):
        trim_search.search("sf", runner, lambda record: None)
    assert len(runner.calls) == 8


def test_no_passing_code_fails_naming_the_corner():
    runner = FakeRunner({"ss": [1] * 8})
    with pytest.raises(trim_search.TrimError, match="ss: no code from 0 to 7"):
        trim_search.search("ss", runner, lambda record: None)


def test_corners_in_corner_index_order():
    limits = os.path.join(os.path.dirname(__file__), "..", "signoff", "nitrow.limits.toml")
    assert trim_search.corners_of(limits) == CORNERS


def test_corners_with_a_repeated_index_are_refused():
    with pytest.raises(trim_search.TrimError, match="corner_index"):
        trim_search.corners_of(os.path.join(CASES, "repeated_corner_index.toml"))


def test_every_corner_writes_a_table_that_reads_back(tmp_path):
    errors = {"tt": passing_from(0), "ss": passing_from(2), "ff": passing_from(1),
              "sf": passing_from(0), "fs": passing_from(6)}
    record = tmp_path / "record.csv"
    table = tmp_path / "codes.spice"
    runner = FakeRunner(errors, str(record))
    codes = trim_search.trim(CORNERS, runner, str(record), str(table), CORNERS)
    assert codes == {"tt": 1, "ss": 3, "ff": 2, "sf": 1, "fs": 7}
    assert trim_table.read(str(table), CORNERS) == codes
    lines = record.read_text().splitlines()
    assert lines[0] == "corner,code,vdd,bit_errors,cpu_s,wall_s"
    assert lines[1:4] == ["tt,0,1.62,0,10,11", "ss,0,1.62,3,10,11", "ss,1,1.62,3,10,11"]
    assert len(lines) == 1 + len(runner.calls) == 1 + 1 + 3 + 2 + 1 + 7
    assert "* fs 6 1.62 0 10 11" in table.read_text()


def test_corners_searched_at_once_give_the_same_table(tmp_path):
    errors = {"tt": passing_from(0), "ss": passing_from(2), "ff": passing_from(1),
              "sf": passing_from(0), "fs": passing_from(6)}
    tables = []
    for jobs in (1, 5):
        record = tmp_path / f"record_{jobs}.csv"
        table = tmp_path / f"codes_{jobs}.spice"
        runner = FakeRunner(errors)
        codes = trim_search.trim(CORNERS, runner, str(record), str(table), CORNERS, jobs)
        assert codes == {"tt": 1, "ss": 3, "ff": 2, "sf": 1, "fs": 7}
        assert sorted(runner.calls) == sorted(
            (corner, code) for corner, first in (("tt", 0), ("ss", 2), ("ff", 1), ("sf", 0),
                                                 ("fs", 6)) for code in range(first + 1))
        assert len(record.read_text().splitlines()) == 1 + len(runner.calls)
        tables.append(table.read_text().split("\n", 1)[1])
    assert tables[0] == tables[1]


class FailingRunner(FakeRunner):
    """A fake runner whose march at one corner fails, as a killed ngspice would."""

    def __init__(self, errors, broken):
        super().__init__(errors)
        self.broken = broken

    def __call__(self, corner, code):
        if corner == self.broken:
            self.calls.append((corner, code))
            raise trim_search.TrimError(f"{corner}: the march at code {code} failed")
        return super().__call__(corner, code)


def test_resume_runs_only_the_codes_missing_from_the_record(tmp_path):
    errors = {"tt": passing_from(0), "ss": passing_from(2), "ff": passing_from(1),
              "sf": passing_from(0), "fs": passing_from(1)}
    record = tmp_path / "record.csv"
    table = tmp_path / "codes.spice"
    with pytest.raises(trim_search.TrimError, match="fs"):
        trim_search.trim(CORNERS, FailingRunner(errors, "fs"), str(record), str(table),
                         CORNERS, 5)
    assert not table.exists()
    assert len(record.read_text().splitlines()) == 1 + 1 + 3 + 2 + 1
    runner = FakeRunner(errors)
    codes = trim_search.trim(CORNERS, runner, str(record), str(table), CORNERS, 5, resume=True)
    assert runner.calls == [("fs", 0), ("fs", 1)]
    assert codes == {"tt": 1, "ss": 3, "ff": 2, "sf": 1, "fs": 2}
    lines = record.read_text().splitlines()
    assert len(lines) == 1 + 1 + 3 + 2 + 1 + 2
    assert len(set(lines)) == len(lines)
    text = table.read_text()
    assert text.index("* tt 0 1.62") < text.index("* ss 0 1.62") < text.index("* fs 1 1.62")


@pytest.mark.parametrize("text", ["", "corner,code\n", "corner,code,vdd,bit_errors,cpu_s,wall_s\ntt,x,1.62,0,1,1\n",
                                  "corner,code,vdd,bit_errors,cpu_s,wall_s\ntt,9,1.62,0,1,1\n",
                                  "corner,code,vdd,bit_errors,cpu_s,wall_s\ntt,0,1.62\n"])
def test_resume_refuses_a_garbled_record(tmp_path, text):
    record = tmp_path / "record.csv"
    record.write_text(text)
    with pytest.raises((trim_search.TrimError, trim_table.TableError)):
        trim_search.trim(CORNERS, FakeRunner({}), str(record), str(tmp_path / "codes.spice"),
                         CORNERS, 1, resume=True)


def test_failing_corner_leaves_the_table_and_keeps_the_record(tmp_path):
    errors = {"tt": passing_from(0), "ss": passing_from(7)}
    record = tmp_path / "record.csv"
    table = tmp_path / "codes.spice"
    table.write_text("previous table\n")
    with pytest.raises(trim_search.TrimError, match="ss"):
        trim_search.trim(CORNERS, FakeRunner(errors), str(record), str(table), CORNERS)
    assert table.read_text() == "previous table\n"
    assert len(record.read_text().splitlines()) == 1 + 1 + 8


def test_one_corner_writes_no_table(tmp_path, capsys):
    table = tmp_path / "codes.spice"
    runner = FakeRunner({"ss": passing_from(1)})
    argv = ["trim_search", "--corner", "ss", "--table", str(table),
            "--record", str(tmp_path / "record.csv")]
    assert trim_search.main(argv, runner) == 0
    assert not table.exists()
    assert "left as it is" in capsys.readouterr().out


def test_unknown_corner_fails(tmp_path):
    argv = ["trim_search", "--corner", "xx", "--record", str(tmp_path / "record.csv")]
    assert trim_search.main(argv, FakeRunner({})) == 1


def test_figures_from_signoff_output():
    with open(os.path.join(CASES, "signoff_sim_trim_search.txt")) as handle:
        output = handle.read()
    assert trim_search.figures_of(output, "ss") == (17, 1874.0)
    with pytest.raises(trim_search.TrimError):
        trim_search.figures_of(output, "tt")
    with pytest.raises(trim_search.TrimError):
        trim_search.figures_of("trim_search ss code=1.0 vdd=1.62: cpu_s=3.0\n", "ss")


def fake_signoff(tmp_path, monkeypatch, script):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "signoff").write_text("#!/bin/sh\n" + script + "\n")
    (tools / "signoff").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")


def test_runner_passes_corner_code_and_supply(tmp_path, monkeypatch):
    arguments = tmp_path / "arguments"
    fake_signoff(tmp_path, monkeypatch, f'echo "$@" > {arguments}\n'
                 'echo "trim_search ff code=5.0 vdd=1.62: bit_errors=2, cpu_s=3.5"')
    record = trim_search.signoff_runner("ff", 5)
    assert record["bit_errors"] == 2 and record["cpu_s"] == "4" and record["code"] == 5
    assert arguments.read_text().split() == [
        "sim", "signoff/nitrow.toml", "trim_search", "--corner", "ff", "--samples", "0",
        "-j", "1", "--at", "vdd=1.62", "--at", "code=5", "--out", "build/trim/ff/code_5"]


def test_runner_fails_when_signoff_fails(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch,
                 'echo "trim_search ff code=5.0 vdd=1.62: bit_errors=0, cpu_s=3.5"; exit 1')
    with pytest.raises(trim_search.TrimError, match="ff: the march at code 5 failed"):
        trim_search.signoff_runner("ff", 5)
