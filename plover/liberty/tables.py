from plover.cards import arc_name
from plover.liberty.reader import read_library
from plover.table import Table, TableError

DELAY_KINDS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
CONSTRAINT_KINDS = ("rise_constraint", "fall_constraint")


def table_of(group):
    """A Table from a lookup-table group with index_1, index_2 and values."""
    try:
        return Table(group.numbers("index_1"), group.numbers("index_2"), group.rows("values"))
    except TableError as error:
        raise group.error(str(error)) from None


def timing_names(pin, timings):
    """The arc name of each timing group of one pin group, as the cards name them:
    RELATED-PIN, with @WHEN where the group has a when."""
    return [arc_name(timing.text("related_pin", ""), pin, timing.text("when", "") or None)
            for timing in timings]


def library_tables(path, constraints=False):
    """cell -> {(arc name, kind): Table} for every delay and transition table of a library, or
    with constraints, {(arc name and timing_type, kind): Table} for every constraint table."""
    library = read_library(path)
    kinds = CONSTRAINT_KINDS if constraints else DELAY_KINDS
    found = {}
    for cell in library.groups_of("cell"):
        tables = found.setdefault(cell.name, {})
        for pin in cell.groups_of("pin"):
            timings = pin.groups_of("timing")
            for timing, name in zip(timings, timing_names(pin.name, timings)):
                if constraints:
                    name = name.split("@")[0] + " " + timing.text("timing_type", "")
                for kind in kinds:
                    for group in timing.groups_of(kind):
                        tables[(name, kind)] = table_of(group)
    return found
