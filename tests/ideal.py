"""Q words of an ideal macro, shared by the pattern and march tests."""

from nitrow import macro


def held_words(cycles, pattern, initial):
    """Q word held during each cycle by a macro that reads correctly."""
    expected = macro.expected_reads(cycles, pattern)
    held = initial
    words = []
    for index in range(len(cycles)):
        held = expected.get(index, held)
        words.append(held)
    return initial, words
