"""The crossing configuration runs the sign-off's circuit.

crossings/crossings.toml can't include the locked limits, so it repeats the
library, the cell entries and the settings of the benches it shares with
signoff/nitrow.toml. A cell that the macro gains must be added to both.
"""

import os
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def load(path):
    with open(os.path.join(ROOT, path), "rb") as handle:
        return tomllib.load(handle)


def benches(config):
    return {bench["name"]: bench for bench in config["bench"]}


def test_library_and_cells_match_the_signoff():
    crossings = load("crossings/crossings.toml")
    signoff = load("signoff/nitrow.toml")
    assert crossings["library"] == signoff["library"]
    assert crossings["cell"] == signoff["cell"]


def test_shared_benches_match_the_signoff():
    crossings = benches(load("crossings/crossings.toml"))
    signoff = benches(load("signoff/nitrow.toml"))
    assert set(crossings) == {"offset", "trim", "sense", "access"}
    for name, bench in crossings.items():
        assert bench == signoff[name], name
