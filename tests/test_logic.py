"""Summary reader of the logic testbenches."""

import pytest

from nitrow import logic


def test_counts_are_read():
    text = "logic bench: 2000 accesses\nchecks = 1706\nfailures = 3\n"
    assert logic.summary(text, ["checks", "failures"]) == {"checks": 1706, "failures": 3}


def test_order_of_lines_does_not_matter():
    text = "failures = 0\nunrelated = 7\nchecks = 12\n"
    assert logic.summary(text, ["checks", "failures"]) == {"checks": 12, "failures": 0}


def test_missing_count_fails():
    with pytest.raises(logic.LogicError):
        logic.summary("checks = 12\n", ["checks", "failures"])
    with pytest.raises(logic.LogicError):
        logic.summary("", ["unknown_outputs"])


def test_garbled_count_fails():
    with pytest.raises(logic.LogicError):
        logic.summary("checks = 12\nfailures = x\n", ["checks", "failures"])
    with pytest.raises(logic.LogicError):
        logic.summary("checks = 12\nfailures = -1\n", ["checks", "failures"])
    with pytest.raises(logic.LogicError):
        logic.summary("checks = 12\nfailures = 0\nfailures = 0\n", ["checks", "failures"])


def test_missing_source_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.simulate([str(tmp_path / "absent.sv")], "top", str(tmp_path))


def test_missing_parameters_fail(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.self_check(str(tmp_path), params=str(tmp_path / "absent.params"))
