import argparse
import concurrent.futures
import math
import os
import pathlib
import queue
import re
import resource
import shutil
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
# SPICE NUMBERS: mantissa, exponent, scale and unit word
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+))(e[+-]?\d+)?(meg|mil|[tgkmunpfa])?(farad|ohms|ohm|f|m)?", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
TRANSIENT = re.compile(r"^\s*\.?tran\s+(.*)$", re.IGNORECASE)

# NGSPICE'S COMPLAINTS about one line of a deck
ON_LINE = re.compile(r"^\s*Error on line (\d+) or its substitute:", re.IGNORECASE)
IN_FILE = re.compile(r"^\s*(?:in )?line no\.? (\d+),?(?: from)? file \"?([^\"]+?)\"?!?\s*$", re.IGNORECASE)
NETLIST_LINE = re.compile(r"^\s*Netlist line no\. (\d+):", re.IGNORECASE)
IGNORED = re.compile(r"^\s*Warning: '(.*)' is not a valid \w+ instance line, ignored!", re.IGNORECASE)
QUOTING = re.compile(r"\bfrom line\s*$", re.IGNORECASE)
INCLUDE = re.compile(r"""^\.inc(?:lude)?\s+(?:"([^"]+)"|'([^']+)'|(\S+))""", re.IGNORECASE)
OSDI_FAILURE = re.compile(r"^\s*Error opening osdi lib\b|^\s*Error: Library .* couldn't be loaded", re.IGNORECASE)


class RunError(RuntimeError):
    """An ngspice run that gave no trustworthy figure, named with its cause in one line."""


@dataclass(frozen=True)
class Run:
    name: str                     # as progress lines and errors name the run
    deck: str
    figures: tuple = ()           # names that the log must print as "name = number"


def spice_number(text):
    """A SPICE value such as 1.5e-16, 2.5p or 10fF as ngspice reads it, or ValueError saying why not.

    A scale after an exponent is refused although ngspice takes it, since such a word is nearly
    always a value in base units with its unit after it: ngspice reads 1e-16F as 1e-31 F. A unit
    word is taken only after a scale or where it starts with no scale letter, for the same reason.
    """
    found = NUMBER.fullmatch(text.strip())
    if not found:
        raise ValueError(f"{text!r} is not a SPICE number")
    mantissa, exponent, scale, unit = found.groups()
    if exponent and scale:
        raise ValueError(f"{text!r} is not a SPICE number, as ngspice reads its {scale!r} as a scale after the "
                         f"exponent")
    if unit and not scale and unit[0].lower() in SCALE:
        raise ValueError(f"{text!r} is not a SPICE number, as ngspice reads its {unit[0]!r} as a scale")
    return float(mantissa + (exponent or "")) * SCALE.get((scale or "").lower(), 1.0)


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


# LINES OF A DECK

@dataclass(frozen=True)
class Card:
    path: pathlib.Path
    number: int                   # of its first line in the file
    lines: tuple                  # as written, continuation lines after the first

    @property
    def text(self):
        return " ".join(self.lines)

    @property
    def words(self):
        return [word.lower() for line in self.lines for word in line.lstrip("+").split()]


def file_cards(path):
    """The cards of one file, comments left out and continuation lines joined to their card."""
    try:
        text = pathlib.Path(path).read_text(errors="replace")
    except OSError:
        return []
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and found:
            found[-1] = Card(found[-1].path, found[-1].number, (*found[-1].lines, line))
        else:
            found.append(Card(pathlib.Path(path), number, (line,)))
    return found


def cards(deck, folder=None, seen=None):
    """The cards of a deck and of every file that it .includes, in reading order.

    A relative include is looked for beside the file that names it, then in the run's folder, as
    ngspice does. .lib sections are not followed.
    """
    deck = pathlib.Path(deck)
    folder = deck.parent if folder is None else folder
    seen = {deck.resolve()} if seen is None else seen
    for card in file_cards(deck):
        yield card
        found = INCLUDE.match(card.lines[0])
        if not found:
            continue
        name = pathlib.Path(next(group for group in found.groups() if group))
        for place in ([name] if name.is_absolute() else [deck.parent / name, folder / name]):
            if place.is_file():
                if place.resolve() not in seen:
                    seen.add(place.resolve())
                    yield from cards(place, folder, seen)
                break


@dataclass(frozen=True)
class Rejection:
    reported: str                 # ngspice's words, on one line
    number: int = 0               # of the line, as ngspice gives it or as found; 0 when unknown
    path: pathlib.Path = None     # the file that holds the line, when it is found
    text: str = ""                # the line as written there
    printed: str = ""             # the line as ngspice printed it, flattened and lower case
    named: str = ""               # the file that ngspice names

    def describe(self, deck=None):
        if self.path is not None:
            holder = "the deck" if deck and self.path.resolve() == pathlib.Path(deck).resolve() else self.path
            return f"{self.reported!r} on line {self.number} of {holder}: {self.text!r}"
        where = " of ".join(part for part in (f"line {self.number}" if self.number else "a line", self.named) if part)
        return (f"{self.reported!r} on {where}, a line not found in the deck or the files it includes"
                + (f": {self.printed!r}" if self.printed else ""))


def one_line(text):
    return " ".join(text.split())


def complaint(log):
    """The first complaint of a log about one line of the deck, not yet looked for in the files."""
    lines = [line.strip() for line in log.splitlines()]
    for index, line in enumerate(lines):
        following = [text for text in lines[index + 1:index + 4] if text]
        found = ON_LINE.match(line)
        if found:
            printed = following[0] if following else ""
            reason = following[1] if len(following) > 1 and not following[1].startswith("Simulation") else line
            return Rejection(one_line(reason), int(found.group(1)), printed=one_line(printed))
        found = IN_FILE.match(line)
        if found:
            earlier = [text for text in lines[max(0, index - 3):index] if text]
            reported = next((text for text in reversed(earlier) if ERROR.search(text)), line)
            return Rejection(one_line(reported), int(found.group(1)), named=found.group(2))
        found = NETLIST_LINE.match(line)
        if found:
            return Rejection(one_line(following[0] if following else line), int(found.group(1)))
        found = IGNORED.match(line)
        if found:
            return Rejection(one_line(line), printed=one_line(found.group(1)))
    return None


def locate(deck, log):
    """ngspice's complaint about one line, with the file, number and text of that line where the deck or
    a file that it includes holds it; None when the log complains of no line.

    Some complaints name the file. Others give the line's number in the file that holds it and print
    the line flattened, the instance path dotted into its first word, so the line is found by that
    number and its own name. ngspice numbers a line of a file included from an included file as
    line 1 at times; where a warning also quotes the line as written, the quote decides. A line that
    fits no card or more than one is left unlocated rather than guessed.
    """
    said = complaint(log)
    if said is None:
        return None
    deck = pathlib.Path(deck)
    every = list(cards(deck))
    if said.named:
        holder = pathlib.Path(said.named)
        holder = (holder if holder.is_absolute() else deck.parent / holder).resolve()
        chosen = [card for card in every if card.path.resolve() == holder and card.number == said.number]
        chosen = chosen or [card for card in file_cards(holder) if card.number == said.number]
    elif said.printed:
        name = said.printed.split()[0].lower().rsplit(".", 1)[-1]
        same_name = [card for card in every if card.words[:1] == [name]]
        originals = quoted_lines(log)
        matching = [card for card in same_name if card.words in originals]
        numbered = [card for card in same_name if card.number == said.number]
        if len(numbered) == 1 and (not matching or numbered[0] in matching):
            chosen = numbered
        elif matching or said.number:
            chosen = matching
        else:
            chosen = [card for card in same_name if len(card.words) == len(said.printed.split())]
    else:
        chosen = [card for card in every if card.number == said.number]
        missing = re.search(r"\[(\w+)\]", said.reported)
        if missing:
            chosen = [card for card in chosen if missing.group(1).lower() in card.text.lower()]
    if len(chosen) != 1:
        return said
    return Rejection(said.reported, chosen[0].number, chosen[0].path, chosen[0].text, said.printed, said.named)


def quoted_lines(log):
    """The lines that ngspice's warnings quote from the netlist as written, in lower case, as lists of words."""
    lines = log.splitlines()
    return [lines[index + 1].lower().split() for index, line in enumerate(lines[:-1]) if QUOTING.search(line)]


# RUNS

def lasting_words(argv, dropped=("--workers", "--runs")):
    """The words of a command line without the options that cannot change a figure, so that a rerun
    writes the same provenance."""
    words, skip = [], False
    for word in argv:
        if skip:
            skip = False
        elif word in dropped:
            skip = True
        elif not word.startswith(tuple(f"{option}=" for option in dropped)):
            words.append(word)
    return words


def children_cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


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
    """Worker folders under `root`, each running its decks one at a time, by default one for each CPU
    that this process may run on.

    No run is timed out. A transient is refused before it starts when it asks for more than
    `max_points`, and ngspice's own iteration limits end a run that does not converge.
    """

    def __init__(self, root, workers=None, step="ngspice", init=(), program=PROGRAM, max_points=MAX_POINTS,
                 out=None):
        self.count = workers if workers is not None else len(os.sched_getaffinity(0))
        if not isinstance(self.count, int) or self.count < 1:
            raise RunError(f"workers: must be a whole number of at least 1, not {self.count!r}")
        self.step = step
        self.program = program
        self.max_points = max_points
        self.out = out
        self.start = time.monotonic()
        self.cpu_start = children_cpu()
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

    def summary(self):
        """Runs, workers, wall time and the CPU time of the runs, so far."""
        return (f"{self.runs} ngspice runs on {self.count} workers, {time.monotonic() - self.start:.1f} s wall, "
                f"{children_cpu() - self.cpu_start:.1f} s CPU")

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

            # A model library that did not load leaves its devices undefined, and ngspice then
            # complains of those instead, so the failed load is reported first.
            loading = next((line.strip() for line in text.splitlines() if OSDI_FAILURE.search(line)), None)
            if loading:
                said = f"{loading!r} on loading the libraries of .spiceinit"
                raise RunError(f"{self.program} exited {status}: {said}" if status
                               else f"{self.program} reports {said}")

            rejected = locate(deck, text)
            if rejected is not None:
                said = rejected.describe(deck)
                raise RunError(f"{self.program} exited {status}: {said}" if status
                               else f"{self.program} reports {said}")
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


# COMMAND LINES of the benches
def bench_parser(description, runs):
    """A parser with the options that every bench takes; an error is one line, not argparse's usage."""
    from kumo.char.models import LIMITS       # models imports this module
    parser = argparse.ArgumentParser(description=description, allow_abbrev=False, exit_on_error=False)
    parser.add_argument("--extracted", default="build/extracted", help="folder of CELL.spice from signoff extract")
    parser.add_argument("--limits", default=str(LIMITS), help="TOML file with the [[corner]] tables")
    parser.add_argument("--runs", default=runs, help="folder of the worker folders")
    parser.add_argument("--workers", type=int,
                        help="ngspice runs at a time (default: one for each CPU that this process may run on)")
    return parser


def parsed(parser, argv, fail):
    """The arguments, or one line through `fail` for a bad option, a bad worker count or no ngspice."""
    try:
        args = parser.parse_args(argv)
    except argparse.ArgumentError as error:
        fail(error)
    if args.workers is not None and args.workers < 1:
        fail(f"--workers must be at least 1, not {args.workers}")
    if shutil.which(PROGRAM) is None:
        fail(f"{PROGRAM} is not on PATH")
    return args
