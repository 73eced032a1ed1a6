import hashlib
import math
import os
import re
import shutil
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

NGSPICE = "ngspice"
RETRIES = 1                        # reruns of a process that exits non-zero
POINT_LINE = re.compile(r"^point = (\d+)\s*$")
VALUE_LINE = re.compile(r"^(\w+)\[(\d+)\] = (.*)$")
ERROR_LINE = re.compile(r"\berror\b", re.IGNORECASE)


class RunError(Exception):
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
        if ERROR_LINE.search(line) and not any(pattern.search(line) for pattern in expected):
            fail(current, line.strip())

    for index in range(count):
        missing = [name for name in deck.fields if name not in values[index]]
        if missing and index not in failed:
            fail(index, f"no value for {', '.join(missing)}")
    return [None if index in failed else values[index] for index in range(count)], failures


# RUNNER
DECK_OVERHEAD = 3e-9               # loading models and cell, in seconds of simulated time


def deck_cost(deck):
    """Simulated time of a deck, a stand-in for its CPU time."""
    return deck.meta.get("cost", 0.0) + DECK_OVERHEAD


class Runner:
    def __init__(self, kit, build="build", jobs=None):
        self.kit = kit
        self.build = Path(build)
        self.cache = self.build / "cache"
        self.runs = self.build / "runs"
        self.jobs = jobs or os.cpu_count() or 1
        self.version = ngspice_version()
        self.inputs = inputs_digest(kit.input_files(), self.version)
        self.stats = Stats()
        self.slots = list(range(self.jobs))
        self.slot_lock = threading.Lock()

    def key(self, deck):
        return deck_key(deck.text, self.inputs)

    def environment(self):
        env = dict(os.environ)
        env.update({"PDK_ROOT": str(self.kit.pdk_root), "PDK": self.kit.name,
                    "OMP_NUM_THREADS": "1", "SPICE_ASYNC": "0"})
        return env

    def execute(self, deck, key):
        with self.slot_lock:
            slot = self.slots.pop()
        try:
            folder = self.runs / f"{os.getpid()}-worker{slot}"
            folder.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(self.kit.spiceinit, folder / ".spiceinit")
            (folder / "deck.sp").write_text(deck.text)
            log = folder / "output.txt"
            with open(log, "w") as handle:
                process = subprocess.Popen([NGSPICE, "-b", "deck.sp"], cwd=folder, stdout=handle,
                                           stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                           env=self.environment())
                _, status, usage = os.wait4(process.pid, 0)
                process.returncode = os.waitstatus_to_exitcode(status)
            cpu = usage.ru_utime + usage.ru_stime
            return process.returncode, log.read_text(errors="replace"), cpu
        finally:
            with self.slot_lock:
                self.slots.append(slot)

    def run_one(self, deck):
        key = self.key(deck)
        entry = self.cache / key
        cached = (entry / "output.txt").exists()
        cpu = 0.0
        if cached:
            output = (entry / "output.txt").read_text(errors="replace")
            code = 0
        else:
            for _ in range(1 + RETRIES):
                code, output, used = self.execute(deck, key)
                cpu += used
                if code == 0:
                    break
            if code == 0:
                partial = self.cache / f"{key}.partial{threading.get_ident()}"
                partial.mkdir(parents=True, exist_ok=True)
                (partial / "deck.sp").write_text(deck.text)
                (partial / "output.txt").write_text(output)
                if entry.exists():
                    shutil.rmtree(partial)
                else:
                    partial.rename(entry)

        if code != 0:
            tail = " | ".join(line for line in output.splitlines()[-3:] if line.strip())
            values = [None] * len(deck.points)
            failures = [Failure(deck.name, key, None, f"ngspice exited {code}: {tail}")]
        else:
            values, failures = parse_output(deck, output, key)
            if any(f.point is None for f in failures):
                values = [None] * len(deck.points)
        transients = output.count("Initial Transient Solution")
        with self.stats.lock:
            self.stats.decks += 1
            self.stats.cached += cached
            if not cached:
                self.stats.transients += transients
                self.stats.cpu_seconds += cpu
        return DeckResult(deck, key, cached, values, failures, cpu, transients)

    # Longest decks start first, so that no worker is left with a long one at the end. The
    # results come back in the order of the decks given.
    def run(self, decks):
        self.cache.mkdir(parents=True, exist_ok=True)
        order = sorted(range(len(decks)), key=lambda index: -deck_cost(decks[index]))
        results = [None] * len(decks)
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            for index, result in zip(order, pool.map(self.run_one, [decks[i] for i in order])):
                results[index] = result
        return results
