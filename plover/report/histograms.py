import argparse
import sys
from pathlib import Path

import pandas as pd

from plover.provenance import run_line

CLASSES = {"rising_edge": "clock to output", "falling_edge": "clock to output",
           "clear": "asynchronous", "preset": "asynchronous"}
CONSTRAINT_CLASSES = {"setup_rising": "setup", "hold_rising": "hold",
                      "recovery_rising": "recovery", "removal_rising": "removal",
                      "non_seq_setup_rising": "non-sequential setup",
                      "non_seq_hold_rising": "non-sequential hold"}
# A latch and a clock gate time through arcs and constraints whose timing types the flops share
# or lack, so their classes follow the kind of cell as well.
KIND_CLASSES = {
    ("latch", "combinational"): "latch transparent", ("latch", "rising_edge"): "latch opening",
    ("latch", "setup_falling"): "latch setup", ("latch", "hold_falling"): "latch hold",
    ("clock gate", "combinational"): "gated clock",
    ("clock gate", "setup_rising"): "clock gate setup",
    ("clock gate", "hold_rising"): "clock gate hold"}
CONSTRAINT_TYPES = set(CONSTRAINT_CLASSES) | {"setup_falling", "hold_falling"}


class ReportError(Exception):
    pass


def cell_kinds():
    """Cell -> "latch" or "clock gate" for every card that is one, from the cards."""
    from plover.cards import all_cards

    return {card.cell: "latch" if card.latch else "clock gate"
            for card in all_cards() if card.latch or card.clock_gate}


def arc_class(row, kinds=None):
    kind = (kinds or {}).get(row["cell"])
    constraint = row["timing_type"] in CONSTRAINT_TYPES
    if constraint and not row["table"].endswith("_constraint"):
        raise ReportError(f"{row['timing_type']} with a {row['table']} table")
    named = KIND_CLASSES.get((kind, row["timing_type"]))
    if named is None and kind is None:
        named = CONSTRAINT_CLASSES.get(row["timing_type"]) if constraint \
            else CLASSES.get(row["timing_type"])
    if named is None:
        raise ReportError(f"no arc class for timing_type {row['timing_type']}"
                          + (f" of a {kind}" if kind else ""))
    if constraint:
        return named
    figure = "delay" if row["table"].startswith("cell_") else "transition"
    return f"{named} {figure}"


# Constraints cross zero, so their error is a difference in ps; delays and slews are compared
# as a share of the kit's value.
def load(path):
    try:
        frame = pd.read_csv(path)
    except (OSError, pd.errors.ParserError, pd.errors.EmptyDataError) as error:
        raise ReportError(f"{path}: {error}") from None
    needed = {"cell", "arc", "timing_type", "table", "own_ps", "kit_ps"}
    if not needed <= set(frame.columns):
        raise ReportError(f"{path}: columns {sorted(needed - set(frame.columns))} missing")
    if frame.empty:
        raise ReportError(f"{path}: no rows")
    try:
        frame = frame.astype({"own_ps": float, "kit_ps": float})
    except ValueError as error:
        raise ReportError(f"{path}: {error}") from None
    if frame[["own_ps", "kit_ps"]].isna().any().any():
        raise ReportError(f"{path}: a value is missing")
    kinds = cell_kinds()
    frame["class"] = frame.apply(lambda row: arc_class(row, kinds), axis=1)
    frame["constraint"] = frame["timing_type"].isin(sorted(CONSTRAINT_TYPES))
    if (frame.loc[~frame["constraint"], "kit_ps"] <= 0).any():
        raise ReportError(f"{path}: a kit delay or transition is not positive")
    frame["error_ps"] = frame["own_ps"] - frame["kit_ps"]
    frame["error_pct"] = (frame["error_ps"] / frame["kit_ps"] * 100).where(~frame["constraint"])
    return frame


def table(frame):
    arcs = frame[~frame["constraint"]]
    rows = ["| Arc class | Entries | Median error | Median absolute error | Largest absolute error |",
            "|---|---|---|---|---|"]
    for name, group in sorted(arcs.groupby("class")):
        rows.append(f"| {name} | {len(group)} | {group['error_pct'].median():+.2f} % | "
                    f"{group['error_pct'].abs().median():.2f} % | "
                    f"{group['error_pct'].abs().max():.2f} % |")
    if len(arcs):
        rows.append(f"| all delays and transitions | {len(arcs)} | "
                    f"{arcs['error_pct'].median():+.2f} % | "
                    f"{arcs['error_pct'].abs().median():.2f} % | "
                    f"{arcs['error_pct'].abs().max():.2f} % |")
    for name, group in sorted(frame[frame["constraint"]].groupby("class")):
        rows.append(f"| {name} | {len(group)} | {group['error_ps'].median():+.2f} ps | "
                    f"{group['error_ps'].abs().median():.2f} ps | "
                    f"{group['error_ps'].abs().max():.2f} ps |")
    return "\n".join(rows)


# LARGEST ERRORS
def largest(frame, count):
    """The delay and transition entries with the largest share of error."""
    arcs = frame[~frame["constraint"]]
    order = arcs["error_pct"].abs().sort_values(ascending=False, kind="stable").index
    return arcs.loc[order[:count]]


def state_name(levels):
    return " ".join(f"{pin}={level}" for pin, level in sorted(levels.items())) or "one state"


# signoff names an arc RELATED-PIN@WHEN wherever it has a when, as the cards do.
def matching_name(card, label):
    if any(arc.name == label for arc in card.arcs):
        return label
    raise ReportError(f"{card.cell}: no arc {label} in the card")


def arc_point(card, tables, row):
    """The arc, its case, its edge and its (slew, load) point for one row of signoff's CSV.

    The CSV indexes our own table, so the point is read from the library's indices.
    """
    name = matching_name(card, row["arc"])
    kind = row["table"]
    arcs = [arc for arc in card.arcs if arc.name == name]
    edge = kind.split("_")[-1] if kind.startswith("cell_") else kind.split("_")[0]
    if len(arcs) != 1 or edge not in arcs[0].cases or (name, kind) not in tables:
        raise ReportError(f"{row['cell']} {row['arc']} {kind}: no such arc in the card and "
                          f"library")
    table = tables[(name, kind)]
    try:
        i, j = (int(word) for word in str(row["index"]).split())
        point = (table.index_1[i], table.index_2[j])
    except (ValueError, IndexError):
        raise ReportError(f"{row['cell']} {row['arc']} {kind}: cannot place index "
                          f"'{row['index']}' in the library's table") from None
    return arcs[0], arcs[0].case_names(edge), edge, point


def side_states(rows, places, kit, runner):
    """For each row, every side state's value (ps) from a direct run, slowest first. A default
    group's row holds the states of every case it takes the slowest of."""
    from plover.deck import arc_deck
    from plover.measure import edge_figures

    decks = [[arc_deck(card, case_name, [point], kit) for case_name in case_names]
             for card, _, case_names, _, point in places]
    results = iter(runner.run([deck for row_decks in decks for deck in row_decks]))
    found = []
    for (card, arc, _, edge, _), (_, row), row_decks in zip(places, rows.iterrows(), decks):
        column = 0 if row["table"].startswith("cell_") else 1
        states = []
        for result in [next(results) for _ in row_decks]:
            for point, values in zip(result.deck.points, result.values):
                if values is None:
                    raise ReportError(f"{row['cell']} {row['arc']}: a direct run failed: "
                                      f"{result.failures[0].message}")
                figures, problem = edge_figures(values, arc.pin, edge, result.deck.meta["vdd"],
                                                result.deck.meta["derate"])
                if problem:
                    raise ReportError(f"{row['cell']} {row['arc']}: {problem}")
                side = result.deck.meta["sides"][point["side"]]
                states.append((figures[column] * 1000, state_name(side)))
        found.append(sorted(states, reverse=True))
    return found


def largest_table(rows, states):
    lines = ["| Cell | Arc | Table | Slew, load | Ours | Kit | Error | Written from | "
             "Each side state, direct run |",
             "|---|---|---|---|---|---|---|---|---|"]
    for (_, row), found in zip(rows.iterrows(), states):
        each = ", ".join(f"{name} {value:.2f} ps" for value, name in found)
        lines.append(f"| {row['cell']} | {row['arc']} | {row['table']} | {row['point']} | "
                     f"{row['own_ps']:.2f} ps | {row['kit_ps']:.2f} ps | "
                     f"{row['error_pct']:+.2f} % | {found[0][1]} | {each} |")
    return "\n".join(lines)


def plot(frame, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    classes = sorted(frame["class"].unique())
    figure, axes = plt.subplots(1, len(classes), figsize=(3.2 * len(classes), 2.8), sharey=True)
    for axis, name in zip(list(axes) if len(classes) > 1 else [axes], classes):
        group = frame[frame["class"] == name]
        constraint = bool(group["constraint"].iloc[0])
        axis.hist(group["error_ps" if constraint else "error_pct"], bins=30)
        axis.set_title(name, fontsize=9)
        axis.set_xlabel("error against kit (ps)" if constraint else "error against kit (%)")
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plover.report.histograms")
    parser.add_argument("reference", help="signoff's models/reference.CORNER.csv")
    parser.add_argument("--markdown", required=True)
    parser.add_argument("--plot", required=True)
    parser.add_argument("--run", required=True, help="the sign-off command that wrote the CSV")
    parser.add_argument("--library", required=True, help="the library that signoff compared")
    parser.add_argument("--largest", type=int, default=5, help="errors explained by side state")
    parser.add_argument("--kit", default="ihp-sg13g2")
    parser.add_argument("--build", default="build")
    parser.add_argument("--jobs", type=int, default=None)
    args = parser.parse_args(argv)

    from plover.cards import CardError, find_card
    from plover.liberty.reader import LibertyError
    from plover.liberty.tables import library_tables
    from plover.kit import Kit, KitError
    from plover.runner import RunError, Runner
    from plover.table import TableError

    try:
        frame = load(args.reference)
        kit = Kit(args.kit)
        tables = library_tables(args.library)
        rows = largest(frame, args.largest).copy()
        places = []
        for _, row in rows.iterrows():
            card = find_card(row["cell"])
            places.append((card,) + arc_point(card, tables.get(row["cell"], {}), row))
        rows["point"] = [f"{place[-1][0]:g} ns, {place[-1][1]:g} pF" for place in places]
        states = side_states(rows, places, kit, Runner(kit, args.build, args.jobs))
    except (ReportError, KitError, CardError, RunError, LibertyError, TableError) as error:
        print(f"histograms: {error}", file=sys.stderr)
        return 1
    plot(frame, args.plot)
    text = (f"# Error against the kit's typical tables\n\n"
            f"Generated by plover.report.histograms from {run_line(args.run)}. The error is "
            f"(ours - kit) / kit for every delay and transition entry that signoff compared "
            f"(plain netlists), and ours - kit in ps for every constraint entry, because "
            f"constraints cross zero.\n\n{table(frame)}\n\n![histograms]({Path(args.plot).name})\n\n"
            f"## Largest errors\n\n"
            f"Every side state that the arc allows was simulated again at the entry's slew and load, "
            f"and the table holds the slowest. The last column lists each state's value from "
            f"this direct run, slowest first.\n\n{largest_table(rows, states)}\n")
    Path(args.markdown).write_text(text)
    print(table(frame))
    print(largest_table(rows, states))
    return 0


if __name__ == "__main__":
    sys.exit(main())
