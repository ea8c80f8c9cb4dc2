import concurrent.futures
import math
import os
import pathlib
import queue
import re
import subprocess
import sys
import threading
import time
from dataclasses import dataclass

from kumo.files import write_whole

PROGRAM = "ngspice"
SEED = 1
MAX_POINTS = 20000                # tstop over the largest step of a transient

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
ERROR = re.compile(r"\berror\b|\bfailed\b|no such|could not find|aborted|timestep too small|singular matrix",
                   re.IGNORECASE)
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
TRANSIENT = re.compile(r"^\s*\.?tran\s+(.*)$", re.IGNORECASE)


class RunError(RuntimeError):
    """An ngspice run that gave no trustworthy figure, named with its cause in one line."""


@dataclass(frozen=True)
class Run:
    name: str                     # as progress lines and errors name the run
    deck: str
    figures: tuple = ()           # names that the log must print as "name = number"


def spice_number(text):
    """A SPICE value such as 1.5e-16, 2.5p or 10fF, as a float."""
    found = NUMBER.match(text.strip())
    if not found:
        raise ValueError(f"{text!r} is not a number")
    value = float(found.group(1))
    if found.group(2):
        value *= SCALE[found.group(2).lower()]
    return value


def transient_points(deck):
    """The most points that any transient of the deck asks for: span over its largest step."""
    most = 0
    for line in deck.splitlines():
        found = TRANSIENT.match(line)
        if not found:
            continue
        words = [word for word in found.group(1).split() if word.lower() != "uic"]
        try:
            values = [spice_number(word) for word in words[:4]]
            step, stop = values[0], values[1]
            start = values[2] if len(values) > 2 else 0.0
            largest = min(step, values[3]) if len(values) > 3 else step
            if not (largest > 0 and stop > start):
                raise ValueError
        except (ValueError, IndexError):
            raise RunError(f"cannot read the transient {line.strip()!r}") from None
        most = max(most, math.ceil((stop - start) / largest - 1e-9))
    return most


def figures(log, expected):
    """Each expected figure of a log, which must name it once with a finite number."""
    for line in log.splitlines():
        if ERROR.search(line):
            raise RunError(f"ngspice reports {line.strip()!r}")
    printed = {}
    for line in log.splitlines():
        found = FIGURE.match(line)
        if found and found.group(1) in expected:
            if found.group(1) in printed:
                raise RunError(f"{found.group(1)} is printed more than once")
            printed[found.group(1)] = found.group(2)
    values = {}
    for name in expected:
        if name not in printed:
            raise RunError(f"{name} is missing from the log")
        try:
            value = float(printed[name])
        except ValueError:
            raise RunError(f"{name} = {printed[name]} is not a number") from None
        if not math.isfinite(value):
            raise RunError(f"{name} = {printed[name]} is not a finite number")
        values[name] = value
    return values


def spiceinit(lines=()):
    """Every run is single-threaded with a fixed seed; `lines` adds the kit's osdi loads."""
    return "\n".join(["set num_threads=1", f"set rndseed={SEED}", *lines, ""])


def stem(name):
    """The file name of a run's deck and log."""
    found = re.sub(r"\W+", "_", name).strip("_")
    if not found:
        raise RunError(f"a run named {name!r} gives no file name")
    return found


class Pool:
    """Worker folders under `root`, each running its decks one at a time.

    No run is timed out. A transient is refused before it starts when it asks for more than
    `max_points`, and ngspice's own iteration limits end a run that does not converge.
    """

    def __init__(self, root, workers=None, step="ngspice", init=(), program=PROGRAM, max_points=MAX_POINTS,
                 out=None):
        self.count = workers if workers is not None else (os.cpu_count() or 1)
        if not isinstance(self.count, int) or self.count < 1:
            raise RunError(f"workers: must be a whole number of at least 1, not {self.count!r}")
        self.step = step
        self.program = program
        self.max_points = max_points
        self.out = out
        self.start = time.monotonic()
        self.runs = 0
        self.stems = set()
        self.folders = []
        for index in range(self.count):
            place = pathlib.Path(root) / f"worker{index:02d}"
            place.mkdir(parents=True, exist_ok=True)
            for stale in [*place.glob("*.sp"), *place.glob("*.log")]:
                stale.unlink()
            write_whole(place / ".spiceinit", spiceinit(init))
            self.folders.append(place)

    def run_in(self, place, run):
        deck, log = place / f"{stem(run.name)}.sp", place / f"{stem(run.name)}.log"
        write_whole(deck, run.deck)
        try:
            points = transient_points(run.deck)
            if points > self.max_points:
                raise RunError(f"a transient of {points} steps, over the limit of {self.max_points}")
            try:
                with open(log, "w") as record:
                    status = subprocess.call([self.program, "-b", deck.name], cwd=place, stdin=subprocess.DEVNULL,
                                             stdout=record, stderr=subprocess.STDOUT)
            except OSError as error:
                raise RunError(f"cannot run {self.program}: {error.strerror}") from None
            text = log.read_text(errors="replace")
            if status != 0:
                reported = [line.strip() for line in text.splitlines() if ERROR.search(line)]
                raise RunError(f"{self.program} exited {status}" + (f": {reported[0]!r}" if reported else ""))
            return figures(text, run.figures)
        except RunError as error:
            raise RunError(f"{run.name}: {error} (deck {deck})") from None

    def run(self, runs, total=None):
        """The figures of each run, in the order given; the first failure ends the batch.

        `total` counts runs that later batches will add, for the progress lines.
        """
        runs = list(runs)
        stems = [stem(run.name) for run in runs]
        repeated = sorted({name for name in stems if stems.count(name) > 1 or name in self.stems})
        if repeated:
            raise RunError(f"two runs would share the deck name {repeated[0]}")
        self.stems.update(stems)
        total = total or self.runs + len(runs)
        free = queue.Queue()
        for place in self.folders:
            free.put(place)
        lock = threading.Lock()

        def work(run):
            place = free.get()
            try:
                found = self.run_in(place, run)
            finally:
                free.put(place)
            with lock:
                self.runs += 1
                print(f"[{self.step} {self.runs}/{total} {time.monotonic() - self.start:.1f} s] {run.name}",
                      file=self.out or sys.stderr, flush=True)
            return found

        with concurrent.futures.ThreadPoolExecutor(max_workers=self.count) as executor:
            futures = [executor.submit(work, run) for run in runs]
            for future in concurrent.futures.as_completed(futures):
                if future.exception() is not None:
                    for other in futures:
                        other.cancel()
                    raise future.exception()
            return [future.result() for future in futures]
