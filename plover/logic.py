import math

RAIL_SHARE = 0.1                   # a node within 10 % of the swing of a rail is at that rail


class LogicError(Exception):
    pass


def level(volts, vdd, share=RAIL_SHARE):
    """0 or 1 for a node at a rail, None for one between them."""
    if not isinstance(volts, (int, float)) or not math.isfinite(volts):
        raise LogicError(f"node voltage {volts!r} is not a number")
    if abs(volts) <= share * vdd:
        return 0
    if abs(volts - vdd) <= share * vdd:
        return 1
    return None


# Liberty's clear_preset_var values describe the state variable while clear and preset are both
# asserted, so the state is set before assertion to each level in turn.
def clear_preset_value(runs, vdd):
    """L, H, N, T or X from {stored level before assertion: output voltage while both are
    asserted}, which must hold both stored levels."""
    if set(runs) != {0, 1}:
        raise LogicError(f"need runs from both stored levels, got {sorted(runs)}")
    found = {before: level(volts, vdd) for before, volts in runs.items()}
    if None in found.values():
        return "X"
    if found[0] == found[1]:
        return "H" if found[0] else "L"
    return "N" if found[0] == 0 else "T"


# A statetable row is "inputs : state : next state". An input entry is L, H or - (either), the
# state entry L, H or -, and the next state L, H or N (no change); the first row that matches
# decides, and the statetable must hold one for every input and state.
def statetable_next(rows, inputs, levels, state):
    """Next state (0 or 1) of a statetable for input levels {pin: 0 or 1} and state 0 or 1."""
    if state not in (0, 1) or any(levels.get(pin) not in (0, 1) for pin in inputs):
        raise LogicError(f"need a level for every input of {' '.join(inputs)} and the state")
    for row in rows:
        parts = [part.split() for part in row.split(":")]
        if len(parts) != 3 or len(parts[0]) != len(inputs) or len(parts[1]) != 1 \
                or len(parts[2]) != 1:
            raise LogicError(f"statetable row {row!r} is not 'inputs : state : next state'")
        entries = parts[0] + parts[1]
        wanted = [levels[pin] for pin in inputs] + [state]
        if all(entry == "-" or {"L": 0, "H": 1}.get(entry) == found
               for entry, found in zip(entries, wanted)):
            outcome = parts[2][0]
            if outcome == "N":
                return state
            if outcome in ("L", "H"):
                return {"L": 0, "H": 1}[outcome]
            raise LogicError(f"statetable row {row!r} leaves the state at {outcome}")
    raise LogicError(f"no statetable row for {levels} in state {state}")
