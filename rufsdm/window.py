"""The window of the agreement rows, cycles 21 to 200 of the transistor run, on both time lines."""

FIRST_CYCLE = 21
LAST_CYCLE = 200


class WindowError(ValueError):
    pass


def transistor(bits):
    """Decisions of the window from a transistor bitstream, whose entry n is the decision of cycle n + 1."""
    if len(bits) < LAST_CYCLE:
        raise WindowError(f"the bitstream holds {len(bits)} cycles, fewer than {LAST_CYCLE}")
    return bits[FIRST_CYCLE - 1:LAST_CYCLE]


def model(entries):
    """Decisions of the window from a model bitstream.

    The model's entry k is the decision taken at the end of its update k + 1, which the transistors
    use in cycle k + 2.
    """
    if len(entries) < LAST_CYCLE - 1:
        raise WindowError(f"the model bitstream holds {len(entries)} entries, fewer than {LAST_CYCLE - 1}")
    return entries[FIRST_CYCLE - 2:LAST_CYCLE - 1]


def mean(decisions):
    if not decisions:
        raise WindowError("the window is empty")
    return sum(decisions) / len(decisions)
