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
