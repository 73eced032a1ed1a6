import argparse
import shlex
import sys
import time
from pathlib import Path

from plover.cards import CardError, find_card
from plover.deck import NOMINAL
from plover.kit import Kit, KitError
from plover.liberty import write_library
from plover.measure import characterise
from plover.runner import RunError, Runner


def pending_rows(config, cell, corner):
    rows = [f"{config}:liberty:{cell.card.cell}/{corner.signoff}/present"]
    reasons = "; ".join(f"deck {f.key} ({f.deck}) point {f.point}: {f.message}"
                        for f in cell.failures[:3])
    return [f"{rows[0]}  left out: {reasons}"]


# The commit of the sources; libraries and reports being rewritten do not make it dirty.
def source_commit():
    import subprocess

    root = Path(__file__).resolve().parent.parent
    try:
        head = subprocess.run(["git", "describe", "--always"], capture_output=True, text=True,
                              timeout=30, cwd=root)
        changed = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", ".", ":!lib",
                                  ":!reports"], capture_output=True, timeout=30, cwd=root)
    except (OSError, subprocess.TimeoutExpired):
        return "unknown"
    commit = head.stdout.strip()
    if head.returncode != 0 or not commit:
        return "unknown"
    return commit + ("-dirty" if changed.returncode != 0 else "")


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


def add_pending(path, rows):
    path = Path(path)
    text = path.read_text() if path.exists() else ""
    keys = {line.split()[0] for line in text.splitlines() if line.strip()}
    new = [row for row in rows if row.split()[0] not in keys]
    if new:
        path.write_text(text + ("" if not text or text.endswith("\n") else "\n")
                        + "\n".join(new) + "\n")
    return len(new)


def command_characterise(args):
    kit = Kit(args.kit)
    runner = Runner(kit, args.build, args.jobs)
    corner = NOMINAL
    cards = [find_card(name) for name in args.cells]
    started = time.time()
    cells = characterise(cards, kit, runner, corner)
    kept = [cell for cell in cells if cell.ok]
    left = [cell for cell in cells if not cell.ok]

    command = recorded_command(sys.argv[1:])
    write_library(args.out, kept, kit, corner, args.library, command)
    stats = runner.stats
    print(f"{args.out}: {len(kept)} of {len(cells)} cells, {stats.decks} decks "
          f"({stats.cached} cached), {stats.transients} transients, "
          f"{stats.cpu_seconds:.0f} CPU-s, {time.time() - started:.0f} s")
    if left:
        report = Path(args.build) / "reports" / f"{args.library}.left_out.txt"
        report.parent.mkdir(parents=True, exist_ok=True)
        rows = [row for cell in left for row in pending_rows(args.config, cell, corner)]
        report.write_text("\n".join(rows) + "\n")
        added = add_pending(args.pending, rows)
        print(f"left out of the library ({added} rows added to {args.pending}):")
        for row in rows:
            print("  " + row)
        return 3
    return 0


def command_unseen(args):
    from plover.checks import unseen

    kit = Kit(args.kit)
    runner = Runner(kit, args.build, args.jobs)
    try:
        libraries = unseen.library_tables(args.library)
    except unseen.TableError as error:
        print(f"plover unseen: {error}", file=sys.stderr)
        return 1
    share = unseen.REFINE_SHARE if args.refine else unseen.DELAY_SHARE
    floor = unseen.REFINE_FLOOR_NS if args.refine else unseen.DELAY_FLOOR_NS
    rows = []
    seen = {}
    problems = []
    for name in args.cells:
        if name not in libraries or not libraries[name]:
            problems.append(f"{name}: no timing table in {args.library}")
            continue
        report, failures, earlier = unseen.check_cell(find_card(name), libraries[name], kit,
                                                      runner, NOMINAL, share, floor)
        rows += report
        seen.update(earlier)
        problems += [str(failure) for failure in failures]
    unseen.write_report(args.report, rows)
    if args.summary:
        run = (f"Made by `{recorded_command(sys.argv[1:])}` at commit {source_commit()} on "
               f"{time.strftime('%Y-%m-%d')}. Each point is a direct ngspice run against bilinear "
               f"interpolation of the written table, at one third and two thirds along every "
               f"interval of both axes. Simulated before counts the points that characterisation "
               f"or grid refinement also runs on this grid. Generated file.")
        title = f"Unseen points of {Path(args.library).name}"
        Path(args.summary).parent.mkdir(parents=True, exist_ok=True)
        Path(args.summary).write_text(unseen.summary(rows, seen, title, run))

    misses = [row for row in rows if row[7] > row[8]]
    print(f"unseen points: {len(rows)} compared, {len(misses)} outside "
          f"{share * 100:g} % or {floor * 1000:g} ps; report {args.report}")
    for key, (row, count) in unseen.worst_by_table(rows).items():
        state = "MISS" if row[4] > row[5] else "ok"
        print(f"  {state:4} {key[0]} {key[1]} {key[2]}: worst {row[4] * 1000:.2f} ps "
              f"({row[4] / abs(row[3]) * 100:.2f} %) at slew {row[0]:g} ns, load {row[1]:g} pF, "
              f"bound {row[5] * 1000:.2f} ps, {seen[key]} of {count} points simulated before")
    for problem in problems:
        print(f"  FAIL {problem}")
    return 1 if misses or problems else 0


def command_refine(args):
    from plover.refine import RefineError, record_grid, refine

    kit = Kit(args.kit)
    runner = Runner(kit, args.build, args.jobs)
    status = 0
    summary = [f"Grid refinement made by `{recorded_command(sys.argv[1:])}` at commit "
               f"{source_commit()} on {time.strftime('%Y-%m-%d')}. Generated file.", ""]

    def log(line):
        print(line)
        if not line.startswith("  miss"):
            summary.append(line)

    for name in args.cells:
        card = find_card(name)
        try:
            slews, loads = refine(card, kit, runner, NOMINAL, log=log)
        except RefineError as error:
            print(f"plover refine: {error}", file=sys.stderr)
            summary.append(f"{name}: {error}")
            status = 1
            continue
        record_grid(card, NOMINAL, slews, loads)
        log(f"{name}: grid {len(slews)} by {len(loads)} recorded in {card.path.name}")
    if args.log:
        Path(args.log).parent.mkdir(parents=True, exist_ok=True)
        Path(args.log).write_text("\n".join(summary) + "\n")
    return status


def command_bench(args):
    import os
    import shutil
    import subprocess

    kit = Kit(args.kit)
    folder = Path(args.build) / "bench"
    shutil.rmtree(folder, ignore_errors=True)
    runner = Runner(kit, folder, args.jobs)
    card = find_card(args.cell)

    started = time.time()
    (cell,) = characterise([card], kit, runner, NOMINAL)
    write_library(folder / "bench.lib", [cell], kit, NOMINAL, "bench", "plover bench")
    wall = time.time() - started
    stats = runner.stats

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
        f"Made by `{recorded_command(sys.argv[1:])}` with {runner.jobs} workers at commit "
        f"{source_commit()} on {time.strftime('%Y-%m-%d')}, from an empty cache. Generated file.",
        "",
        f"cell                         {args.cell}",
        f"jobs                         {runner.jobs}",
        f"decks                        {stats.decks}",
        f"ngspice transients           {stats.transients}",
        f"ngspice CPU time             {stats.cpu_seconds:.1f} s",
        f"CPU time per transient       {stats.cpu_seconds / max(1, stats.transients):.3f} s",
        f"wall time                    {wall:.1f} s",
        f"wall time x jobs             {wall * runner.jobs:.1f} s",
        f"first deck, ngspice alone    {bare_cpu:.2f} CPU-s",
        f"first deck, in the run       {runner_cpu:.2f} CPU-s (beside {runner.jobs - 1} others)",
    ]
    report = Path(args.report)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if cell.ok else 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plover")
    commands = parser.add_subparsers(dest="command", required=True)

    build = commands.add_parser("characterise", help="characterise cells and write a library")
    build.add_argument("--cells", nargs="+", required=True)
    build.add_argument("--library", required=True)
    build.add_argument("--out", required=True)
    build.add_argument("--config", default="nominal", help="signoff configuration for pending rows")
    build.add_argument("--pending", default="signoff/pending")
    build.set_defaults(handler=command_characterise)

    check = commands.add_parser("unseen", help="interpolated tables against direct runs off the grid")
    check.add_argument("--library", required=True)
    check.add_argument("--cells", nargs="+", required=True)
    check.add_argument("--report", required=True)
    check.add_argument("--refine", action="store_true", help="use the grid refinement bound")
    check.add_argument("--summary", help="markdown table of the worst error per table")
    check.set_defaults(handler=command_unseen)

    grid = commands.add_parser("refine", help="add grid points until midpoints interpolate well")
    grid.add_argument("--cells", nargs="+", required=True)
    grid.add_argument("--log", help="summary of every round, for reports/")
    grid.set_defaults(handler=command_refine)

    bench = commands.add_parser("bench", help="time one cell's characterisation from an empty cache")
    bench.add_argument("--cell", default="sg13g2_dfrbp_1")
    bench.add_argument("--report", default="build/reports/bench.txt")
    bench.set_defaults(handler=command_bench)

    for sub in (build, check, grid, bench):
        sub.add_argument("--kit", default="ihp-sg13g2")
        sub.add_argument("--build", default="build")
        sub.add_argument("--jobs", type=int, default=None)

    args = parser.parse_args(argv)
    try:
        return args.handler(args)
    except (KitError, CardError, RunError) as error:
        print(f"plover: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
