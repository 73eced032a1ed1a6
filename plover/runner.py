import hashlib
import heapq
import itertools
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import threading
import time
from concurrent.futures import Future
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path

NGSPICE = "ngspice"
RETRIES = 1                        # reruns of a process that exits non-zero
POINT_LINE = re.compile(r"^point = (\d+)\s*$")
VALUE_LINE = re.compile(r"^(\w+)\[(\d+)\] = (.*)$")
ERROR_LINE = re.compile(r"\berror\b", re.IGNORECASE)
# ngspice reports an aborted transient on standard error with no "error" in the line, and the
# loop then prints values from the cut waveform. Standard error is not kept in order with the
# printed points, so such a line fails the whole deck.
ABORT_LINE = re.compile(r"timestep too small|simulation\(s\) aborted", re.IGNORECASE)
ENTRY_FILES = ("deck.sp", "output.txt")
TALLY = "PLOVER_TALLY"             # file to which each simulated deck adds a line, for CI stages
CHECKSUM_FILE = "sha256"


class RunError(Exception):
    pass


class Stopped(Exception):
    pass


@dataclass
class Failure:
    deck: str
    key: str
    point: int | None              # None: the whole deck
    message: str


@dataclass
class DeckResult:
    deck: object
    key: str
    cached: bool
    values: list                   # per point: dict of floats, or None when the point failed
    failures: list
    cpu_seconds: float = 0.0
    transients: int = 0
    files: dict = field(default_factory=dict)   # name -> path in the cache entry

    @property
    def ok(self):
        return not self.failures


@dataclass
class Stats:
    decks: int = 0
    cached: int = 0
    transients: int = 0
    cpu_seconds: float = 0.0
    lock: threading.Lock = field(default_factory=threading.Lock)


# CACHE KEY
def file_digest(path):
    digest = hashlib.sha256()
    with open(path, "rb") as handle:
        for block in iter(lambda: handle.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def ngspice_version():
    try:
        result = subprocess.run([NGSPICE, "--version"], capture_output=True, text=True,
                                timeout=60, stdin=subprocess.DEVNULL)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise RunError(f"cannot run {NGSPICE}: {error}") from None
    lines = [line for line in result.stdout.splitlines() if "ngspice-" in line]
    if result.returncode != 0 or not lines:
        raise RunError(f"{NGSPICE} --version gave no version")
    return lines[0].strip(" *")


def inputs_digest(files, version):
    digest = hashlib.sha256(version.encode())
    for path in sorted(Path(p) for p in files):
        digest.update(str(path).encode())
        digest.update(file_digest(path).encode())
    return digest.hexdigest()


def deck_key(text, inputs):
    return hashlib.sha256((inputs + "\n" + text).encode()).hexdigest()[:32]


# PARSING
def parse_output(deck, output, key):
    count = len(deck.points)
    values = [dict() for _ in range(count)]
    failures = []
    failed = set()
    current = None
    expected = [re.compile(pattern) for pattern in deck.expected_errors]

    def fail(point, message):
        if point is None:
            failures.append(Failure(deck.name, key, None, message))
        elif point not in failed:
            failed.add(point)
            failures.append(Failure(deck.name, key, point, message))

    for line in output.splitlines():
        line = line.rstrip()
        match = POINT_LINE.match(line)
        if match:
            current = int(match.group(1))
            if current >= count:
                fail(None, f"point {current} printed, deck has {count}")
            continue
        match = VALUE_LINE.match(line)
        if match:
            name, index, text = match.group(1), int(match.group(2)), match.group(3).strip()
            if index >= count or index != current:
                fail(None, f"line '{line}' printed outside its point")
                continue
            try:
                value = float(text)
            except ValueError:
                fail(index, f"{name} is '{text}'")
                continue
            if not math.isfinite(value):
                fail(index, f"{name} is {text}")
                continue
            values[index][name] = value
            continue
        if ABORT_LINE.search(line):
            fail(None, line.strip())
            continue
        if ERROR_LINE.search(line) and not any(pattern.search(line) for pattern in expected):
            fail(current, line.strip())

    for index in range(count):
        missing = [name for name in deck.fields if name not in values[index]]
        if missing and index not in failed:
            fail(index, f"no value for {', '.join(missing)}")
    if any(failure.point is None for failure in failures):
        return [None] * count, failures
    return [None if index in failed else values[index] for index in range(count)], failures


# CACHE ENTRIES
def point_files(deck):
    """Files that the deck writes, one for each point, such as its waveforms."""
    if not deck.point_files:
        return []
    return [deck.point_files.format(index) for index in range(len(deck.points))]


def entry_names(deck):
    return list(ENTRY_FILES) + point_files(deck)


def checksum_text(contents):
    return "".join(f"{hashlib.sha256(data).hexdigest()}  {name}\n"
                   for name, data in contents.items())


def read_entry(entry, names=ENTRY_FILES):
    """Output of a cache entry, or the reason it cannot be used."""
    try:
        listed = (entry / CHECKSUM_FILE).read_text()
        contents = {name: (entry / name).read_bytes() for name in names}
    except OSError as error:
        return None, f"cannot be read ({error.strerror or error})"
    if listed != checksum_text(contents):
        return None, "does not match its checksum"
    return contents["output.txt"].decode(errors="replace"), None


def write_entry(cache, key, contents):
    partial = cache / f"{key}.partial-{os.getpid()}-{threading.get_ident()}"
    partial.mkdir(parents=True, exist_ok=True)
    for name, data in contents.items():
        (partial / name).write_bytes(data)
    (partial / CHECKSUM_FILE).write_text(checksum_text(contents))
    try:
        partial.rename(cache / key)
    except OSError:
        shutil.rmtree(partial, ignore_errors=True)


# RUNNER
DECK_OVERHEAD = 3e-9               # loading models and cell, in seconds of simulated time


def deck_cost(deck):
    """Simulated time of a deck, a stand-in for its CPU time."""
    return deck.meta.get("cost", 0.0) + DECK_OVERHEAD


class Runner:
    def __init__(self, kit, build="build", jobs=None, progress=None):
        self.kit = kit
        self.build = Path(build)
        self.cache = self.build / "cache"
        self.runs = self.build / "runs"
        self.jobs = jobs or os.cpu_count() or 1
        self.progress = progress
        self.version = ngspice_version()
        self.inputs = inputs_digest(kit.input_files(), self.version)
        self.stats = Stats()
        self.slots = list(range(self.jobs))
        self.slot_lock = threading.Lock()
        self.processes = set()
        self.process_lock = threading.Lock()
        self.stopping = False
        self.done = 0
        self.total = 0
        self.started = time.time()
        self.before = (0, 0.0)

    def key(self, deck):
        return deck_key(deck.text, self.inputs)

    def say(self, line):
        stream = self.progress or sys.stderr
        print(line, file=stream, flush=True)

    def environment(self):
        env = dict(os.environ)
        env.update({"PDK_ROOT": str(self.kit.pdk_root), "PDK": self.kit.name,
                    "OMP_NUM_THREADS": "1", "SPICE_ASYNC": "0"})
        return env

    def folder(self, slot):
        return self.runs / f"{os.getpid()}-worker{slot}"

    # ngspice runs in its own session, so a terminal interrupt reaches plover alone and the
    # runner ends its own processes. The child is left a zombie until it is taken out of the
    # process set, so that stop() never signals a reused process id.
    def spawn(self, folder, handle):
        with self.process_lock:
            if self.stopping:
                raise Stopped()
            process = subprocess.Popen([NGSPICE, "-b", "deck.sp"], cwd=folder, stdout=handle,
                                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                       env=self.environment(), start_new_session=True)
            self.processes.add(process)
        os.waitid(os.P_PID, process.pid, os.WEXITED | os.WNOWAIT)
        with self.process_lock:
            self.processes.discard(process)
            _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        if self.stopping:
            raise Stopped()
        return process.returncode, usage.ru_utime + usage.ru_stime

    # The folder is emptied first, so that no file of an earlier deck is taken for this one's.
    def execute(self, deck):
        with self.slot_lock:
            slot = self.slots.pop()
        try:
            folder = self.folder(slot)
            shutil.rmtree(folder, ignore_errors=True)
            folder.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(self.kit.spiceinit, folder / ".spiceinit")
            (folder / "deck.sp").write_text(deck.text)
            log = folder / "output.txt"
            with open(log, "w") as handle:
                code, cpu = self.spawn(folder, handle)
            written = {name: (folder / name).read_bytes() for name in point_files(deck)
                       if (folder / name).is_file()}
            return code, log.read_text(errors="replace"), cpu, written
        finally:
            with self.slot_lock:
                self.slots.append(slot)

    def stop(self):
        with self.process_lock:
            self.stopping = True
            for process in self.processes:
                try:
                    os.killpg(process.pid, signal.SIGKILL)
                except ProcessLookupError:
                    pass

    def remove_folders(self):
        for slot in range(self.jobs):
            shutil.rmtree(self.folder(slot), ignore_errors=True)
        for partial in self.cache.glob(f"*.partial-{os.getpid()}-*"):
            shutil.rmtree(partial, ignore_errors=True)

    # A cached output is used only when its checksum holds and it parses cleanly, and only a
    # clean run is cached, so a damaged or failed entry is simulated again on the next run.
    def cached_output(self, deck, key):
        entry = self.cache / key
        if not entry.exists():
            return None
        output, problem = read_entry(entry, entry_names(deck))
        if problem is None:
            _, failures = parse_output(deck, output, key)
            if failures:
                problem = f"has {len(failures)} failures in its output"
        if problem is None:
            return output
        self.say(f"cache entry {key} ({deck.name}) {problem}; discarded, simulating again")
        shutil.rmtree(entry, ignore_errors=True)
        return None

    def run_one(self, deck):
        key = self.key(deck)
        output = self.cached_output(deck, key)
        cached = output is not None
        cpu = 0.0
        code = 0
        written = {}
        if not cached:
            for _ in range(1 + RETRIES):
                code, output, used, written = self.execute(deck)
                cpu += used
                if code == 0:
                    break

        if code != 0:
            tail = " | ".join(line for line in output.splitlines()[-3:] if line.strip())
            values = [None] * len(deck.points)
            failures = [Failure(deck.name, key, None, f"ngspice exited {code}: {tail}")]
        else:
            values, failures = parse_output(deck, output, key)
            if not cached:
                failed = {failure.point for failure in failures}
                for index, name in enumerate(point_files(deck)):
                    if name not in written and index not in failed:
                        failures.append(Failure(deck.name, key, index, f"no file {name} written"))
                        values[index] = None
            if any(f.point is None for f in failures):
                values = [None] * len(deck.points)
            if not cached and not failures:
                contents = {"deck.sp": deck.text.encode(), "output.txt": output.encode()}
                contents.update(written)
                write_entry(self.cache, key, contents)
        files = {}
        if not failures:
            files = {name: self.cache / key / name for name in point_files(deck)}

        transients = output.count("Initial Transient Solution")
        with self.stats.lock:
            self.stats.decks += 1
            self.stats.cached += cached
            if not cached:
                self.stats.transients += transients
                self.stats.cpu_seconds += cpu
                if os.environ.get(TALLY):
                    with open(os.environ[TALLY], "a") as handle:
                        handle.write(f"{transients} {cpu:.3f}\n")
            self.done += 1
            self.say(f"deck {self.done} of {self.total} done, "
                     f"{self.stats.cached - self.before[0]} cached, "
                     f"{self.stats.cpu_seconds - self.before[1]:.0f} CPU-s, "
                     f"{time.time() - self.started:.0f} s "
                     f"({deck.name}{', cached' if cached else ''}"
                     f"{', FAILED' if failures else ''})")
        return DeckResult(deck, key, cached, values, failures, cpu, transients, files)

    # Longest decks start first, so that no worker is left with a long one at the end, and the
    # results come back in the order of the decks given. On an interrupt the runner's own
    # ngspice processes are killed, finished entries stay in the cache, and the worker folders
    # of this process are removed.
    def run(self, decks):
        with self.pool() as pool:
            futures = pool.submit(decks)
            return [future.result() for future in futures]

    @contextmanager
    def pool(self):
        """A pool of workers to which decks can be given while others run."""
        self.cache.mkdir(parents=True, exist_ok=True)
        self.stopping = False
        self.done = 0
        self.total = 0
        self.started = time.time()
        self.before = (self.stats.cached, self.stats.cpu_seconds)
        pool = Pool(self)
        try:
            yield pool
        except BaseException:
            self.stop()
            raise
        finally:
            pool.close()
            self.remove_folders()


class Pool:
    """Worker threads that take the queued deck with the longest simulated time first."""

    def __init__(self, runner):
        self.runner = runner
        self.queue = []
        self.order = itertools.count()
        self.condition = threading.Condition()
        self.closed = False
        self.threads = [threading.Thread(target=self.work, daemon=True)
                        for _ in range(runner.jobs)]
        for thread in self.threads:
            thread.start()

    def submit(self, decks):
        """Futures of DeckResult, in the order of the decks given."""
        futures = [Future() for _ in decks]
        with self.condition:
            if self.closed:
                raise RunError("the pool is closed")
            for deck, future in zip(decks, futures):
                heapq.heappush(self.queue, (-deck_cost(deck), next(self.order), deck, future))
            with self.runner.stats.lock:
                self.runner.total += len(decks)
            self.condition.notify_all()
        return futures

    def work(self):
        while True:
            with self.condition:
                while not self.queue and not self.closed:
                    self.condition.wait()
                if not self.queue:
                    return
                _, _, deck, future = heapq.heappop(self.queue)
            if not future.set_running_or_notify_cancel():
                continue
            try:
                future.set_result(self.runner.run_one(deck))
            except BaseException as error:
                future.set_exception(error)

    def close(self):
        with self.condition:
            self.closed = True
            for _, _, _, future in self.queue:
                future.cancel()
            self.queue.clear()
            self.condition.notify_all()
        for thread in self.threads:
            thread.join()
