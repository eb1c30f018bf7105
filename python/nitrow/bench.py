"""Command line shared by the macro bench scripts."""

import os
import sys


def figure_line(name, value):
    """A figure as signoff reads it: counts as integers, the rest to four decimals."""
    if isinstance(value, int):
        return f"{name} = {value}"
    return f"{name} = {value:.4f}"


def run(argv, name, deck_lines, measure, probes=None):
    """stimulus FOLDER writes NAME.spice, probes lists the saved vectors, and
    measure [FOLDER] prints the figures of a finished run."""
    if len(argv) == 3 and argv[1] == "stimulus":
        os.makedirs(argv[2], exist_ok=True)
        path = os.path.join(argv[2], f"{name}.spice")
        with open(path, "w") as handle:
            handle.write("\n".join(deck_lines()) + "\n")
        print(f"wrote {path}")
        return 0
    if len(argv) == 2 and argv[1] == "probes" and probes is not None:
        print(" ".join(probes()))
        return 0
    if len(argv) in (2, 3) and argv[1] == "measure":
        folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", ".")
        for figure, value in measure(folder).items():
            print(figure_line(figure, value))
        return 0
    usage = f"usage: {name}.py stimulus FOLDER | measure [FOLDER]"
    if probes is not None:
        usage = f"usage: {name}.py stimulus FOLDER | probes | measure [FOLDER]"
    print(usage, file=sys.stderr)
    return 2
