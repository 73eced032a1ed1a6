import argparse
import re
import shlex
import signal
import sys
import time
from pathlib import Path

from plover.cards import CardError, find_card
from plover.characterise import characterise
from plover.deck import NOMINAL, PROBE_STEP, STEP_KNEE_NS
from plover.kit import Kit, KitError
from plover.liberty.reader import LibertyError
from plover.liberty.tables import library_tables
from plover.liberty.writer import write_library
from plover.provenance import fingerprint, run_line
from plover.runner import RunError, Runner
from plover.table import TableError


class Terminated(BaseException):
    pass


# FAILED CELLS
def listed_left_out(path, config, corner):
    """Cells that the pending list already leaves out of this configuration, each with a reason."""
    path = Path(path)
    if not path.exists():
        return set()
    pattern = re.compile(rf"^{re.escape(config)}:liberty:(\S+)/{re.escape(corner.signoff)}"
                         rf"/present\s+\S")
    return {match.group(1) for line in path.read_text().splitlines()
            if (match := pattern.match(line))}


def failure_line(cell, failure):
    points = {result.deck.name: result.deck.points for result in cell.results}
    where = "every point" if failure.point is None else f"point {failure.point}"
    point = points.get(failure.deck, [])
    if failure.point is not None and failure.point < len(point) and "slew" in point[failure.point]:
        slew, load = point[failure.point]["slew"], point[failure.point].get("load")
        where += f" (slew {slew:g} ns" + ("" if load is None else f", load {load:g} pF") + ")"
    return f"FAIL {cell.card.cell} deck {failure.deck} {where}: {failure.message}"


def pending_row(config, cell, corner):
    first = cell.failures[0]
    where = "every point" if first.point is None else f"point {first.point}"
    return (f"{config}:liberty:{cell.card.cell}/{corner.signoff}/present  left out: "
            f"{len(cell.failures)} failed points or decks, first deck {first.deck} {where}: "
            f"{first.message}")


# The worker count changes no figure, so it stays out of the library header.
def recorded_command(argv):
    words = []
    skip = False
    for word in argv:
        if skip:
            skip = False
        elif word == "--jobs":
            skip = True
        elif not word.startswith("--jobs="):
            words.append(word)
    return "plover " + " ".join(shlex.quote(word) for word in words)


# The library and the pending list are never written on a failure. A cell that fails and is
# not listed as left out stops the run, and the rows it would need go to build/reports/.
def only_constraints(card, selection):
    """The card with only the selected constraints, each named TIMING_TYPE or TIMING_TYPE:EDGE
    for one constrained edge."""
    from dataclasses import replace

    kept = []
    found = set()
    for constraint in card.constraints:
        edges = set()
        for word in selection:
            timing_type, _, edge = word.partition(":")
            if timing_type == constraint.timing_type and edge in ("", *constraint.probes):
                edges |= {edge} if edge else set(constraint.probes)
                found.add(word)
        if edges:
            kept.append(replace(constraint, probes={edge: name for edge, name
                                                    in constraint.probes.items()
                                                    if edge in edges}))
    unknown = sorted(set(selection) - found)
    if unknown:
        raise CardError(f"{card.cell}: no constraint {', '.join(unknown)}")
    return replace(card, constraints=kept)


def command_characterise(args):
    kit = Kit(args.kit)
    corner = NOMINAL
    cards = [find_card(name, kit=kit) for name in args.cells]
    if args.constraints is not None:
        cards = [only_constraints(card, args.constraints) for card in cards]
    runner = Runner(kit, args.build, args.jobs)
    started = time.time()
    cells = characterise(cards, kit, runner, corner)
    listed = listed_left_out(args.pending, args.config, corner)
    kept = [cell for cell in cells if cell.ok and cell.card.cell not in listed]
    failed = [cell for cell in cells if not cell.ok and cell.card.cell not in listed]
    stats = runner.stats
    print(f"{len(cells)} cells, {stats.decks} decks ({stats.cached} cached), "
          f"{stats.transients} transients, {stats.cpu_seconds:.0f} CPU-s, "
          f"{time.time() - started:.0f} s")
    for cell in cells:
        if cell.card.cell in listed:
            state = "fails" if not cell.ok else "passes now, so its row can be removed"
            print(f"{cell.card.cell} is left out as {args.pending} lists it ({state})")

    proposal = Path(args.build) / "reports" / f"{args.library}.pending.txt"
    if failed:
        for cell in failed:
            for failure in cell.failures:
                print(failure_line(cell, failure), file=sys.stderr)
        proposal.parent.mkdir(parents=True, exist_ok=True)
        proposal.write_text("".join(pending_row(args.config, cell, corner) + "\n"
                                    for cell in failed))
        names = ", ".join(cell.card.cell for cell in failed)
        print(f"plover characterise: {names} failed; {args.out} is not written, the rows it "
              f"would need are in {proposal}", file=sys.stderr)
        return 1

    proposal.unlink(missing_ok=True)
    write_library(args.out, kept, kit, corner, args.library, recorded_command(args.words),
                  fingerprint(args.cells))
    print(f"{args.out}: {len(kept)} of {len(cells)} cells written")
    return 0


# CHECKS
# Every check reads the library once, runs each cell, writes its CSV and summary, and prints its
# worst figures. A check that compares nothing fails.
class Check:
    name = ""
    method = ""

    def __init__(self, args):
        self.args = args
        self.notes = []

    def read(self, path):
        raise NotImplementedError

    def cell(self, name, library, kit, runner):
        raise NotImplementedError

    def title(self):
        raise NotImplementedError

    def run_text(self):
        return (f"Made by {run_line(recorded_command(self.args.words))}. {self.method} "
                f"Generated file.")

    def missed(self, rows):
        return [row for row in rows if not row.passed]

    def console(self, rows, misses):
        raise NotImplementedError


def run_check(check):
    args = check.args
    kit = Kit(args.kit)
    runner = Runner(kit, args.build, args.jobs)
    try:
        library = check.read(args.library)
    except (LibertyError, TableError) as error:
        print(f"plover {check.name}: {error}", file=sys.stderr)
        return 1
    rows = []
    problems = []
    for name in args.cells:
        found, failures = check.cell(name, library, kit, runner)
        rows += found
        problems += failures
    if args.report:
        check.write_report(args.report, rows)
    if args.summary:
        Path(args.summary).parent.mkdir(parents=True, exist_ok=True)
        Path(args.summary).write_text(check.summary(rows, check.title(), check.run_text()))
    misses = check.missed(rows)
    for line in check.console(rows, misses):
        print(line)
    for problem in problems:
        print(f"  FAIL {problem}")
    return 1 if misses or problems or not rows else 0


class UnseenCheck(Check):
    name = "unseen"
    method = ("Each point is a direct ngspice run against bilinear interpolation of the written "
              "table, at one third and two thirds along every interval of both axes. Simulated "
              "before counts the points that characterisation or grid refinement also runs on "
              "this grid.")

    def __init__(self, args):
        from plover import probes

        super().__init__(args)
        self.share = probes.REFINE_SHARE if args.refine else probes.DELAY_SHARE
        self.floor = probes.REFINE_FLOOR_NS if args.refine else probes.DELAY_FLOOR_NS
        self.seen = {}

    def read(self, path):
        return library_tables(path)

    def cell(self, name, library, kit, runner):
        from plover.checks import unseen

        if name not in library or not library[name]:
            return [], [f"{name}: no timing table in {self.args.library}"]
        report, failures, earlier = unseen.check_cell(find_card(name, kit=kit), library[name],
                                                      kit, runner, NOMINAL, self.share,
                                                      self.floor)
        self.seen.update(earlier)
        return report, [str(failure) for failure in failures]

    def write_report(self, path, rows):
        from plover.checks import unseen

        unseen.write_report(path, rows)

    def summary(self, rows, title, run):
        from plover.checks import unseen

        return unseen.summary(rows, self.seen, title, run)

    def title(self):
        return f"Unseen points of {Path(self.args.library).name}"

    def missed(self, rows):
        return [row for row in rows if row[7] > row[8]]

    def console(self, rows, misses):
        from plover.checks import unseen

        yield (f"unseen points: {len(rows)} compared, {len(misses)} outside "
               f"{self.share * 100:g} % or {self.floor * 1000:g} ps; report {self.args.report}")
        for key, (row, count) in unseen.worst_by_table(rows).items():
            state = "MISS" if row[4] > row[5] else "ok"
            yield (f"  {state:4} {key[0]} {key[1]} {key[2]}: worst {row[4] * 1000:.2f} ps "
                   f"({row[4] / abs(row[3]) * 100:.2f} %) at slew {row[0]:g} ns, load "
                   f"{row[1]:g} pF, bound {row[5] * 1000:.2f} ps, {self.seen[key]} of {count} "
                   f"points simulated before")


class ConstraintCheck(Check):
    name = "constraints"

    def __init__(self, args):
        from functools import partial

        from plover.checks import constraints as check

        super().__init__(args)
        self.check = check
        # A sweep around the written value at off-grid or corner points, or a search with a finer
        # time step at the grid points that step_points picks.
        self.where = {"all": partial(check.unseen_points, every=True),
                      "sample": check.unseen_points,
                      "corners": check.corner_points}.get(args.points)
        self.step_points = {"step": check.slow_lines,
                            "slowest": check.slowest_point}.get(args.points)
        steps = (f"The tables' probes take a largest time step of {PROBE_STEP * 1e12:g} ps, "
                 f"cut in proportion to the slower input slew above {STEP_KNEE_NS:g} ns.")
        if self.step_points is not None:
            where = ("at every grid point of the greatest constrained slew and of the greatest "
                     "related slew" if args.points == "step" else
                     "at the one grid point of the greatest constrained and related slews")
            self.method = (f"Each point is a search with the table's criterion and "
                           f"{check.STEP_SHARE:g} of the tables' time step, started around the "
                           f"written value and ended below {check.STEP_RESOLUTION_NS * 1e3:g} ps, "
                           f"{where}. {steps}")
        else:
            self.method = (f"Each point is a linear sweep of offsets in "
                           f"{check.SWEEP_STEP_NS * 1e3:g} ps steps, {check.SWEEP_STEPS} each side "
                           f"of the interpolated table value, with the criterion that the table "
                           f"was searched with and {check.GATE_STEP_SHARE:g} of the tables' time "
                           f"step. {steps}")
        self.left_out = []

    def read(self, path):
        return library_tables(path, constraints=True)

    # A cell whose card leaves every constraint out has none to check, and its library must then
    # hold none. A cell with any constraint kept and no table fails.
    def cell(self, name, library, kit, runner):
        card = find_card(name, kit=kit)
        if self.args.constraints is not None:
            card = only_constraints(card, self.args.constraints)
        if card.constraints and all(constraint.left_out for constraint in card.constraints):
            if library.get(name):
                return [], [f"{name}: its card leaves every constraint out, but "
                            f"{self.args.library} holds constraint tables for it"]
            self.left_out.append(card)
            return [], []
        if not library.get(name):
            return [], [f"{name}: no constraint table in {self.args.library}"]
        if self.step_points is not None:
            return self.check.step_rows(card, library[name], kit, runner,
                                        points_of=self.step_points)
        return self.check.check_cell(card, library[name], kit, runner, self.where)

    def write_report(self, path, rows):
        self.check.write_report(path, rows)

    def summary(self, rows, title, run):
        return self.check.summary(rows, title, run)

    def title(self):
        return f"Constraints of {Path(self.args.library).name} against direct runs ({self.args.points})"

    def run_text(self):
        run = super().run_text()
        if self.left_out:
            run += (f" Not checked, because their cards leave every constraint out: "
                    f"{', '.join(card.cell for card in self.left_out)}.")
        return run

    def console(self, rows, misses):
        bound = self.check.STEP_BOUND_NS if self.where is None else self.check.BOUND_NS
        yield (f"constraint points: {len(rows)} compared, {len(misses)} outside "
               f"{bound * 1e3:g} ps; report {self.args.report}")
        for row in misses:
            error = "no direct value" if row.error is None else f"{row.error * 1e3:.2f} ps"
            yield (f"  MISS {row.cell} {row.constraint} {row.edge} at {row.constrained:g} ns, "
                   f"{row.related:g} ns: table {row.table * 1e3:.2f} ps, {error} {row.note}")
        for card in self.left_out:
            yield (f"  LEFT OUT {card.cell}: every constraint is left out in its card "
                   f"({card.constraints[0].left_out})")


class ReceiverCheck(Check):
    name = "receiver"
    method = ("Each point is the largest over the card's states of the charge that a separate "
              "ramp deck draws between the input's own threshold crossings, at one third and two "
              "thirds along every slew interval, against linear interpolation of the written "
              "table.")

    def __init__(self, args):
        from plover.checks import receiver as check

        super().__init__(args)
        self.check = check

    def read(self, path):
        return self.check.library_receivers(path)

    def cell(self, name, library, kit, runner):
        card = find_card(name, kit=kit)
        if name not in library:
            return [], [f"{name}: not in {self.args.library}"]
        return self.check.check_cell(card, library[name], kit, runner)

    def write_report(self, path, rows):
        self.check.write_report(path, rows)

    def summary(self, rows, title, run):
        return self.check.summary(rows, title, run)

    def title(self):
        return f"Receiver capacitance of {Path(self.args.library).name} against ramp runs"

    def console(self, rows, misses):
        check = self.check
        yield (f"receiver points: {len(rows)} compared, {len(misses)} outside "
               f"{check.SHARE * 100:g} % or {check.FLOOR_FARADS * 1e15:g} fF; report "
               f"{self.args.report}")
        for (cell, pin, table), (row, count) in check.worst_by_table(rows).items():
            state = "ok" if row.passed else "MISS"
            yield (f"  {state:4} {cell} {pin} {table}: worst {row.error * 1e15:.4f} fF "
                   f"({row.error / row.direct * 100:.2f} %) at slew {row.slew:g} ns over {count} "
                   f"points, bound {row.bound * 1e15:.4f} fF")
        for row in misses:
            yield (f"  MISS {row.cell} {row.pin} {row.table} at slew {row.slew:g} ns: library "
                   f"{row.written * 1e15:.4f} fF, ramp {row.direct * 1e15:.4f} fF")


class CcsCheck(Check):
    name = "ccs"
    methods = {
        "charge": ("Each vector of the library is integrated over its time points and compared "
                   "with its load capacitance times the output voltage change over the same span "
                   "in the raw waveform of the transistor run."),
        "playback": ("Each point lies one third or two thirds along an interval of both axes of "
                     "the vector grid. The current at the point is rebuilt from the four "
                     "neighbouring vectors by bilinear interpolation of the times at which each "
                     "reaches fixed shares of the swing on its own load, driven as a PWL current "
                     "into the point's load in ngspice, and its delay and slew are compared with "
                     "the transistor run at the same point in the side state with the slowest "
                     "delay, the state that the vectors hold."),
    }

    def __init__(self, args):
        from plover.checks import ccs as check

        super().__init__(args)
        self.check = check
        self.method = self.methods[args.check]
        self.units = None

    def read(self, path):
        self.units, libraries = self.check.library_vectors(path)
        return libraries

    # The vectors that a card leaves out are named before the figures.
    def cell(self, name, library, kit, runner):
        if not library.get(name):
            return [], [f"{name}: not in {self.args.library} or has no current vector"]
        card = find_card(name, kit=kit)
        for arc in card.arcs:
            if arc.currents_left_out:
                print(f"  LEFT OUT {name} {arc.name} current vectors: {arc.currents_left_out}")
        rows = self.check.charge_rows if self.args.check == "charge" else self.check.playback_rows
        return rows(card, library[name], self.units, kit, runner)

    def write_report(self, path, rows):
        if self.args.check == "charge":
            self.check.write_charge_report(path, rows)
        else:
            self.check.write_playback_report(path, rows)

    def summary(self, rows, title, run):
        return self.check.summary(rows, self.args.check, title, run)

    def title(self):
        return f"CCS {self.args.check} check of {Path(self.args.library).name}"

    def console(self, rows, misses):
        from plover.probes import DELAY_FLOOR_NS, DELAY_SHARE

        check = self.check
        charge = self.args.check == "charge"
        if charge:
            ratio, label = check.charge_ratio, "vectors"
            bound = f"{check.CHARGE_SHARE * 100:g} % of the load charge"
        else:
            ratio, label = check.playback_ratio, "points"
            bound = f"{DELAY_SHARE * 100:g} % or {DELAY_FLOOR_NS * 1000:g} ps of the transistor run"
        count = len({(row.cell, row.arc, row.edge, row.slew, row.load) for row in rows})
        yield (f"ccs {self.args.check}: {count} {label} compared, {len(misses)} figures outside "
               f"{bound}" + (f"; report {self.args.report}" if self.args.report else ""))
        for key, group in check.by_arc(rows).items():
            row = check.worst(group, ratio)
            state = "ok" if row.passed else "MISS"
            if charge:
                yield (f"  {state:4} {' '.join(key)}: worst {row.error * 100:.3f} % at slew "
                       f"{row.slew:g} ns, load {row.load:g} pF ({len(group)} vectors)")
            else:
                yield (f"  {state:4} {' '.join(key)}: worst {row.figure} {row.error * 1000:.2f} ps "
                       f"({row.error / abs(row.direct) * 100:.2f} %) at slew {row.slew:g} ns, "
                       f"load {row.load:g} pF, bound {row.bound * 1000:.2f} ps")
        for row in misses:
            pin, related = row.arc.split("-")[1], row.arc.split("-")[0]
            if charge:
                yield (f"  MISS {row.cell} {pin} related {related} {row.edge} slew {row.slew:g} "
                       f"ns load {row.load:g} pF: vector {row.charge:.5g} pC, load "
                       f"{row.expected:.5g} pC, {row.error * 100:.2f} %")
            else:
                yield (f"  MISS {row.cell} {pin} related {related} {row.edge} {row.figure} at "
                       f"slew {row.slew:g} ns load {row.load:g} pF: playback "
                       f"{row.playback * 1000:.2f} ps, transistor {row.direct * 1000:.2f} ps")


def command_unseen(args):
    return run_check(UnseenCheck(args))


def command_constraints(args):
    return run_check(ConstraintCheck(args))


def command_receiver(args):
    return run_check(ReceiverCheck(args))


def command_ccs(args):
    return run_check(CcsCheck(args))


def command_refine(args):
    from plover.refine import RefineError, record_grid, refine, refine_constraints

    kit = Kit(args.kit)
    cards = [find_card(name, kit=kit) for name in args.cells]
    runner = Runner(kit, args.build, args.jobs)
    status = 0
    summary = []

    def log(line):
        print(line)
        if not line.startswith("  miss"):
            summary.append(line)

    for card in cards:
        name = card.cell
        try:
            if args.tables == "receiver":
                from plover.refine import refine_receiver

                slews = refine_receiver(card, kit, runner, NOMINAL, log=log)
                record_grid(card, NOMINAL, receiver=slews)
                sizes = f"receiver slews {len(slews)}"
            elif args.tables == "delay":
                slews, loads = refine(card, kit, runner, NOMINAL, log=log)
                record_grid(card, NOMINAL, slews, loads)
                sizes = f"delay grid {len(slews)} by {len(loads)}"
            else:
                tables = refine_constraints(card, kit, runner, NOMINAL, log=log)
                record_grid(card, NOMINAL, tables=tables)
                sizes = "constraint grids " + ", ".join(
                    f"{len(a)} by {len(b)}" for a, b in tables.values())
        except RefineError as error:
            print(f"plover refine: {error}", file=sys.stderr)
            summary.append(f"{name}: {error}")
            status = 1
            continue
        log(f"{name}: {sizes} recorded in {card.path.name}")
    # The log is named once the grids are recorded, because the cards are fingerprinted sources.
    if args.log:
        head = f"Grid refinement made by {run_line(recorded_command(args.words))}. Generated file."
        Path(args.log).parent.mkdir(parents=True, exist_ok=True)
        Path(args.log).write_text("\n".join([head, ""] + summary) + "\n")
    return status


def command_scale(args):
    from plover.sweep import (STEPS_FILE, VDDS, SweepError, disagreements, measure_delays,
                              read_steps, reference_point, scales, steps_text)

    kit = Kit(args.kit)
    runner = Runner(kit, args.build, args.jobs)
    vdds = VDDS if args.vdd is None else args.vdd
    try:
        measured = scales(measure_delays(kit, runner, vdds))
        if args.check:
            committed = read_steps(args.steps or STEPS_FILE)
            found = disagreements(committed, measured)
            for vdd, step in sorted(measured.items()):
                print(f"{vdd:.2f} V: clock-to-Q {step.clock_to_q_ns * 1000:.1f} ps, "
                      f"r(V) {step.scale:g}, committed {committed[vdd].scale:g}")
            for line in found:
                print(f"plover scale: {line}", file=sys.stderr)
            return 1 if found else 0
    except SweepError as error:
        print(f"plover scale: {error}", file=sys.stderr)
        return 1
    missing = [vdd for vdd in VDDS if vdd not in measured]
    if missing:
        print(f"plover scale: a steps file needs every step; {len(missing)} were not measured",
              file=sys.stderr)
        return 1
    out = Path(args.steps or STEPS_FILE)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(steps_text(measured, recorded_command(args.words), reference_point(kit)))
    for vdd, step in sorted(measured.items()):
        print(f"{vdd:.2f} V: clock-to-Q {step.clock_to_q_ns * 1000:.1f} ps, r(V) {step.scale:g}")
    print(f"{out}: {len(measured)} steps written")
    return 0


class BenchError(Exception):
    pass


def bench_figures(path):
    """name -> text of the figure lines of a bench report."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror or error}") from None
    found = {"made by": lines[0] if lines else ""}
    for line in lines:
        match = re.match(r"^([A-Za-z][A-Za-z ,-]*?)\s{2,}(\S.*)$", line)
        if match:
            found[match.group(1)] = match.group(2)
    for name in ("ngspice CPU time", "ngspice transients", "constraint transients"):
        if name not in found:
            raise BenchError(f"{path}: no line '{name}'")
    return found


def seconds(text):
    match = re.match(r"^(\d+(?:\.\d+)?) s$", text)
    if not match:
        raise BenchError(f"'{text}' is not a time in seconds")
    return float(match.group(1))


def command_bench(args):
    import os
    import shutil
    import subprocess

    kit = Kit(args.kit)
    against = bench_figures(args.against) if args.against else None
    folder = Path(args.build) / "bench"
    shutil.rmtree(folder, ignore_errors=True)
    card = find_card(args.cell, kit=kit)
    runner = Runner(kit, folder, args.jobs)

    load_before = os.getloadavg()
    started = time.time()
    phases = {}
    (cell,) = characterise([card], kit, runner, NOMINAL, phases=phases)
    write_library(folder / "bench.lib", [cell], kit, NOMINAL, "bench", "plover bench")
    wall = time.time() - started
    load_after = os.getloadavg()
    stats = runner.stats
    made = (stats.transients, stats.cpu_seconds, stats.decks)
    points = len(cell.searches)

    # The constraint gate and the quarter-step check on the library just written, each with the
    # transients and CPU time of its own runs.
    from plover.checks import constraints as check

    tables = library_tables(folder / "bench.lib", constraints=True).get(args.cell, {})
    checks = {}
    for name, run in (("constraint gate", lambda: check.check_cell(card, tables, kit, runner,
                                                                   check.unseen_points)),
                      ("quarter-step check", lambda: check.step_rows(card, tables, kit, runner))):
        before = (stats.transients, stats.cpu_seconds)
        rows, failures = run()
        checks[name] = (len(rows), stats.transients - before[0], stats.cpu_seconds - before[1],
                        len(failures) + len([row for row in rows if not row.passed]))

    # one deck again as a bare ngspice process, outside the runner
    deck = cell.results[0].deck
    bare = folder / "bare"
    bare.mkdir()
    shutil.copyfile(kit.spiceinit, bare / ".spiceinit")
    (bare / "deck.sp").write_text(deck.text)
    env = dict(os.environ, PDK_ROOT=str(kit.pdk_root), PDK=kit.name, OMP_NUM_THREADS="1")
    before = os.times()
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=bare, env=env, capture_output=True,
                   stdin=subprocess.DEVNULL, check=True)
    after = os.times()
    bare_cpu = (after.children_user - before.children_user
                + after.children_system - before.children_system)
    runner_cpu = cell.results[0].cpu_seconds

    lines = [
        f"Made by {run_line(recorded_command(args.words))} with {runner.jobs} workers, from an "
        f"empty cache. Generated file.",
        "",
        f"cell                         {args.cell}",
        f"jobs                         {runner.jobs}",
        f"load average before          {load_before[0]:.2f} (1 min), {load_before[1]:.2f} (5 min)",
        f"load average after           {load_after[0]:.2f} (1 min), {load_after[1]:.2f} (5 min)",
        f"decks                        {made[2]}",
        f"ngspice transients           {made[0]}",
        f"ngspice CPU time             {made[1]:.1f} s",
        f"CPU time per transient       {made[1] / max(1, made[0]):.3f} s",
        f"constraint table points      {points}",
        f"constraint transients        {phases['constraints'][0]}",
        f"constraint transients a point {phases['constraints'][0] / max(1, points):.2f}",
        f"constraint CPU time          {phases['constraints'][1]:.1f} s",
        f"wall time                    {wall:.1f} s",
        f"wall time x jobs             {wall * runner.jobs:.1f} s",
        f"wall time x jobs over CPU    {wall * runner.jobs / max(1e-9, made[1]):.2f}",
        f"first deck, ngspice alone    {bare_cpu:.2f} CPU-s",
        f"first deck, in the run       {runner_cpu:.2f} CPU-s (beside {runner.jobs - 1} others)",
    ]
    for name, (count, transients, cpu, missed) in checks.items():
        lines += [f"{name + ' points':27}  {count} ({missed} missed or failed)",
                  f"{name + ' transients':27}  {transients}",
                  f"{name + ' CPU time':27}  {cpu:.1f} s"]
    if against is not None:
        old_cpu = seconds(against["ngspice CPU time"])
        lines += [
            "",
            f"Against {args.against}, run before this one on the same machine, whose first line "
            f"reads: {against['made by']}",
            "",
            f"ngspice CPU time there       {old_cpu:.1f} s",
            f"ngspice transients there     {against['ngspice transients']}",
            f"constraint transients there  {against['constraint transients']}",
            f"CPU time here over there     {made[1] / old_cpu:.3f}",
        ]
    report = Path(args.report)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if cell.ok else 1


def command_sta(args):
    from plover.checks import sta

    return sta.command(args, recorded_command(args.words))


def command_map(args):
    from plover.checks import mapping

    return mapping.command(args, recorded_command(args.words))


def command_beside(args):
    from plover.checks import beside

    return beside.command(args, recorded_command(args.words))


# COMMAND LINE
class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"{self.prog}: {message}\n")


def positive_count(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"must be a positive count, not {value}")
    return value


def terminate(number, frame):
    raise Terminated()


# SIGTERM is raised as an exception in the main thread, so that the runner ends its ngspice
# processes on the way out just as for SIGINT.
def guarded(work):
    previous = signal.signal(signal.SIGTERM, terminate)
    try:
        return work()
    except (KitError, CardError, RunError, BenchError) as error:
        print(f"plover: {error}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        print("plover: interrupted by SIGINT; ngspice stopped, finished decks stay cached",
              file=sys.stderr)
        return 130
    except Terminated:
        print("plover: terminated by SIGTERM; ngspice stopped, finished decks stay cached",
              file=sys.stderr)
        return 143
    finally:
        signal.signal(signal.SIGTERM, previous)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = Parser(prog="plover")
    commands = parser.add_subparsers(dest="command", required=True)

    build = commands.add_parser("characterise", help="characterise cells and write a library")
    build.add_argument("--cells", nargs="+", required=True)
    build.add_argument("--library", required=True)
    build.add_argument("--out", required=True)
    build.add_argument("--config", default="nominal", help="signoff configuration of the library")
    build.add_argument("--pending", default="signoff/pending",
                       help="pending list, read for cells already left out")
    build.add_argument("--constraints", nargs="+", metavar="TIMING_TYPE[:EDGE]",
                       help="characterise only these constraints (default: every one)")
    build.set_defaults(handler=command_characterise)

    check = commands.add_parser("unseen", help="interpolated tables against direct runs off the grid")
    check.add_argument("--library", required=True)
    check.add_argument("--cells", nargs="+", required=True)
    check.add_argument("--report", required=True)
    check.add_argument("--refine", action="store_true", help="use the grid refinement bound")
    check.add_argument("--summary", help="markdown table of the worst error per table")
    check.set_defaults(handler=command_unseen)

    limits = commands.add_parser("constraints", help="constraint tables against direct sweeps")
    limits.add_argument("--library", required=True)
    limits.add_argument("--cells", nargs="+", required=True)
    limits.add_argument("--points", choices=("all", "sample", "corners", "step", "slowest"),
                        required=True,
                        help="off the grid in every cell (all), in the diagonal and the four "
                             "corner cells (sample), at the four grid corners (corners), or a "
                             "search with a quarter of the tables' time step at the grid points "
                             "of the largest slew of either axis (step) or at the one point of "
                             "the largest slew of both (slowest, the CI sample)")
    limits.add_argument("--report", required=True)
    limits.add_argument("--summary", help="markdown table of the worst error per table")
    limits.add_argument("--constraints", nargs="+", metavar="TIMING_TYPE[:EDGE]",
                        help="check only these constraints (default: every one in the card)")
    limits.set_defaults(handler=command_constraints)

    receiver = commands.add_parser("receiver", help="receiver capacitance against ramp runs")
    receiver.add_argument("--library", required=True)
    receiver.add_argument("--cells", nargs="+", required=True)
    receiver.add_argument("--report", required=True)
    receiver.add_argument("--summary", help="markdown table of the worst error per table")
    receiver.set_defaults(handler=command_receiver)

    currents = commands.add_parser("ccs", help="CCS driver vectors: charge or ngspice playback")
    currents.add_argument("--library", required=True)
    currents.add_argument("--cells", nargs="+", required=True)
    currents.add_argument("--check", choices=("charge", "playback"), required=True)
    currents.add_argument("--report", help="CSV of every vector or point")
    currents.add_argument("--summary", help="markdown table of the worst error per arc and edge")
    currents.set_defaults(handler=command_ccs)

    grid = commands.add_parser("refine", help="add grid points until midpoints interpolate well")
    grid.add_argument("--cells", nargs="+", required=True)
    grid.add_argument("--log", help="summary of every round, for reports/")
    grid.add_argument("--tables", choices=("delay", "constraint", "receiver"), default="delay")
    grid.set_defaults(handler=command_refine)

    bench = commands.add_parser("bench", help="time one cell's characterisation from an empty cache")
    bench.add_argument("--cell", default="sg13g2_dfrbp_1")
    bench.add_argument("--report", default="build/reports/bench.txt")
    bench.add_argument("--against", help="bench report of another commit to compare with")
    bench.set_defaults(handler=command_bench)

    scale = commands.add_parser("scale", help="measure the sweep's time scale r(V) and write "
                                              "cells/sweep/steps.toml, or check it")
    scale.add_argument("--steps", help="steps file (default cells/sweep/steps.toml)")
    scale.add_argument("--vdd", nargs="+", type=float, help="supplies to measure (default all)")
    scale.add_argument("--check", action="store_true",
                       help="compare with the steps file instead of writing it; fails beyond 1 %%")
    scale.set_defaults(handler=command_scale)

    timing = commands.add_parser("sta", help="OpenSTA on pi-model nets against ngspice")
    timing.add_argument("--library", required=True)
    timing.add_argument("--cells", nargs="+", required=True)
    timing.add_argument("--report", required=True)
    timing.add_argument("--summary", help="markdown table of every comparison")
    timing.set_defaults(handler=command_sta)

    mapping = commands.add_parser("map", help="Yosys dfflibmap of a design onto libraries")
    mapping.add_argument("--libraries", nargs="+", required=True)
    mapping.add_argument("--design", default="designs/map_check.v")
    mapping.add_argument("--top", default="map_check")
    mapping.add_argument("--pending", default="signoff/pending",
                         help="pending list, read for registers whose findings stay open")
    mapping.add_argument("--summary", help="markdown table of every register and finding")
    mapping.add_argument("--build", default="build")
    mapping.set_defaults(handler=command_map)

    kit_beside = commands.add_parser("beside", help="our library beside the kit's in OpenSTA, "
                                                    "and its SDF against the kit's Verilog models")
    kit_beside.add_argument("--library", required=True)
    kit_beside.add_argument("--pending", default="signoff/pending",
                            help="pending list, which must hold every row a cause names")
    kit_beside.add_argument("--summary", help="markdown report of every design")
    kit_beside.add_argument("--kit", default="ihp-sg13g2")
    kit_beside.add_argument("--build", default="build")
    kit_beside.set_defaults(handler=command_beside)

    for sub in (build, check, limits, receiver, currents, grid, bench, timing, scale):
        sub.add_argument("--kit", default="ihp-sg13g2")
        sub.add_argument("--build", default="build")
        sub.add_argument("--jobs", type=positive_count, default=None,
                         help="ngspice processes at once (default: the machine's cores)")

    try:
        args = parser.parse_args(argv)
    except SystemExit as done:
        return done.code
    args.words = argv
    return guarded(lambda: args.handler(args))


if __name__ == "__main__":
    sys.exit(main())
