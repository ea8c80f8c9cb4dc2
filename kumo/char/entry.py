import csv
import math
import pathlib
import sys
from dataclasses import dataclass

from kumo import kit
from kumo.char import models
from kumo.char.decks import SETTLED, MeasurementError, instance, settled
from kumo.char.extracted import NetlistError, read_netlist, subcircuits
from kumo.char.runner import Pool, Run, RunError, bench_parser, lasting_words, parsed
from kumo.char.wordline import BITS, LOAD_CELL, wordline
from kumo.effort import UNIT_INPUT
from kumo.files import OutputError, Outputs, folder, write_whole
from kumo.sizer import SpecError, read_spec
from kumo.topology import CELLS, LENGTH_UM, PMOS

DRIVER = "kumo_wldrv"
UNIT_CELL = "kumo_inv_1"
TABLE = "entry.csv"
SPEC = "spec/kumo_dec4x16.toml"
QUALITY = "doc/results/quality_typ_1p20V_25C.csv"      # C_u is measured at this corner

# HEADER AND VIRTUAL SUPPLY as the plan puts them in the macro
# Up to four fingers of 1.04 um fit the five header sites at the start of a row, and each of the 16
# rows has its own, so the macro's header is 64 fingers, 66.56 um in all.
HEADER_ROWS = 16
HEADER_FINGERS = 4                # in a row, sharing their diffusions
HEADER_FINGER_UM = 1.04
VDDV_PF = 0.6                     # the plan's estimate for the whole macro

# TIMEBASE
SLEEP_AT = 0.2e-9                 # SLEEP starts to rise
EDGE = 10e-12                     # 0 to 100% of SLEEP
PROBE_STEP = 1e-9
PROBE_STOP = 1e-6
STEPS_PER_ENTRY = 200
STOP_ENTRIES = 3                  # after SLEEP, in probe entry times
UNCROSSED = -1                    # the deck's entry when WL is still above its threshold at the stop


class EntryError(ValueError):
    """A netlist, table or specification that the entry bench cannot use, named in one line."""


def header_um():
    return HEADER_ROWS * HEADER_FINGERS * HEADER_FINGER_UM


def clamp_um():
    return dict(CELLS[DRIVER].default_um)["nSLEEP"]


# NETLISTS

def netlists(place):
    """The driver's and the load's netlists from one folder, extracted or schematic."""
    place = pathlib.Path(place)
    driver_path, load_path = place / f"{DRIVER}.spice", place / f"{LOAD_CELL}.spice"
    driver, load = read_netlist(driver_path, DRIVER), read_netlist(load_path, LOAD_CELL)

    # ngspice keeps one of two .subckt of the same name without a word, so a stale copy is refused.
    for path, other in ((driver_path, LOAD_CELL), (load_path, DRIVER)):
        if other.lower() in subcircuits(path):
            raise EntryError(f"{path} also holds .subckt {other}, which the deck takes from its own netlist")
    return driver, load


# WIRE of the specification, which the sizer counts in C_u

def unit_fF(path):
    """C_u in fF: a third of the pin capacitance of kumo_inv_1 in the quality table."""
    try:
        lines = pathlib.Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise EntryError(f"{path}: cannot read it ({error.strerror or error})") from None
    reader = csv.reader(lines)
    heads = None
    for row in reader:
        if not row or row[0].startswith("#"):
            continue
        if heads is None:
            heads = row
            missing = [name for name in ("cell", "pin_fF") if name not in heads]
            if missing:
                raise EntryError(f"{path}: line {reader.line_num} has no column {' '.join(missing)}")
            continue
        found = dict(zip(heads, row))
        if found.get("cell") != UNIT_CELL:
            continue
        text = found.get("pin_fF", "")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not (math.isfinite(value) and value > 0):
            raise EntryError(f"{path}: pin_fF of {UNIT_CELL} on line {reader.line_num} is {text!r}, "
                             f"not a positive number")
        return value / UNIT_INPUT
    raise EntryError(f"{path}: no row of {UNIT_CELL}")


def wire_fF(spec_path, quality_path):
    """The specification's wordline wire in fF; the quality table is read only for a wire that is not zero."""
    wire = read_spec(spec_path).wire
    if wire == 0:
        return 0.0
    return wire * unit_fF(quality_path)


# DECK

@dataclass(frozen=True)
class Timebase:
    step: float
    stop: float

    @property
    def last(self):
        """Where WL is read at the end; the stop itself can fall outside the last point."""
        return self.stop - self.step

    @classmethod
    def probe(cls):
        return cls(PROBE_STEP, PROBE_STOP)

    @classmethod
    def from_probe(cls, entry):
        """The probe's entry time rounded up to two figures, so that small changes keep the grid, sets the step
        and the stop."""
        if not (math.isfinite(entry) and entry > 0):
            raise MeasurementError(f"an entry time of {entry!r} s sets no timebase")
        quantum = 10 ** (math.floor(math.log10(entry)) - 1)
        unit = math.ceil(entry / quantum - 1e-9) * quantum
        return cls(unit / STEPS_PER_ENTRY, SLEEP_AT + EDGE + STOP_ENTRIES * unit)


@dataclass(frozen=True)
class Bench:
    corner: models.Corner
    header: pathlib.Path          # the corner's model lines
    driver: object                # Netlist of kumo_wldrv
    load: object                  # Netlist of kumo_wlload
    wire_fF: float = 0.0

    @property
    def threshold(self):
        return SETTLED * self.corner.vdd


def entry_deck(bench, timebase, probe=False):
    vdd = bench.corner.vdd
    driver, load = bench.driver, bench.load
    lines = [f"* standby entry of the selected row at {bench.corner.name}" + (", probe" if probe else ""),
             f'.include "{pathlib.Path(bench.header).resolve()}"',
             f'.include "{pathlib.Path(driver.path).resolve()}"',
             f'.include "{pathlib.Path(load.path).resolve()}"',
             f"vsupply vdd 0 {vdd:g}",
             "vinput a 0 0",
             f"vsleep sleep 0 pwl(0 0 {SLEEP_AT:.6g} 0 {SLEEP_AT + EDGE:.6g} {vdd:g})",
             f"xheader vddv sleep vdd vdd {PMOS} w={HEADER_FINGERS * HEADER_FINGER_UM:.6g}u l={LENGTH_UM:g}u "
             f"ng={HEADER_FINGERS} m={HEADER_ROWS}",
             f"cvddv vddv 0 {VDDV_PF:g}p",
             instance(driver, "driver", {"A": "a", "SLEEP": "sleep", "WL": "wl", "VDD": "vddv", "VSS": "0"}),
             *wordline(load, "wl", vdd_node="vdd", wire_fF=bench.wire_fF)]

    # A WL still above the threshold at the stop leaves entry at UNCROSSED rather than failing the measure,
    # so that the log names every figure and check() refuses the corner by wl_last.
    low = bench.threshold
    lines += [".control",
              f"tran {timebase.step:.6g} {timebase.stop:.6g}",
              f"meas tran wl_before find v(wl) at={SLEEP_AT:.6g}",
              f"meas tran wl_last find v(wl) at={timebase.last:.6g}",
              f"if wl_last < {low:.6g}",
              f"meas tran entry trig v(sleep) val={vdd / 2:.6g} rise=1 targ v(wl) val={low:.6g} "
              f"td={SLEEP_AT:.6g} fall=1",
              "else",
              f"let entry = {UNCROSSED}",
              "print entry",
              "end",
              ".endc", ".end", ""]
    return "\n".join(lines)


def entry_run(bench, timebase, probe=False):
    name = f"entry {bench.corner.name}" + (" probe" if probe else "")
    return Run(name, entry_deck(bench, timebase, probe), ("wl_before", "wl_last", "entry"))


# FIGURES

@dataclass(frozen=True)
class Entry:
    corner: str
    wl_before: float              # V, as SLEEP starts to rise
    entry: float                  # s, SLEEP at 50% to WL at 10% of VDD


def check(bench, timebase, found):
    corner, vdd = bench.corner, bench.corner.vdd
    settled(found["wl_before"], vdd, vdd, f"entry {corner.name}: WL before SLEEP rises")
    if found["wl_last"] >= bench.threshold:
        raise MeasurementError(f"entry {corner.name}: WL is still at {found['wl_last']:.4g} V at "
                               f"{timebase.last * 1e9:.4g} ns, not below {SETTLED:.0%} of VDD "
                               f"({bench.threshold:.4g} V), so the entry time is not known")
    if found["entry"] <= 0:
        raise MeasurementError(f"entry {corner.name}: an entry time of {found['entry']:.4g} s is not positive")
    return Entry(corner.name, found["wl_before"], found["entry"])


def measure(benches, pool):
    """A probe from the operating point to a long stop sets each corner's timebase for the measured run."""
    total = 2 * len(benches)
    probes = pool.run([entry_run(bench, Timebase.probe(), probe=True) for bench in benches], total=total)
    timebases = [Timebase.from_probe(check(bench, Timebase.probe(), found).entry)
                 for bench, found in zip(benches, probes)]
    found = pool.run([entry_run(bench, timebase) for bench, timebase in zip(benches, timebases)], total=total)
    return [check(bench, timebase, values) for bench, timebase, values in zip(benches, timebases, found)]


# REPORT

COLUMNS = ("corner", "clamp_um", "header_um", "vddv_pF", "loads", "wire_fF", "wl_before_V", "entry_ns")


def table(benches, entries, command):
    lines = [f"# {command}", ",".join(COLUMNS)]
    for bench, found in zip(benches, entries):
        lines.append(",".join([found.corner, f"{clamp_um():g}", f"{header_um():.2f}", f"{VDDV_PF:g}", str(BITS),
                               f"{bench.wire_fF:.4g}", f"{found.wl_before:.4f}", f"{found.entry * 1e9:.4g}"]))
    return "\n".join(lines) + "\n"


def provenance(argv, driver, load):
    command = " ".join(["python -m kumo.char.entry", *lasting_words(argv)])
    return f"Written by {command} on {driver.path} and {load.path}"


# COMMAND LINE

def fail(message):
    sys.exit(f"entry: {message}")


def main(argv=None):
    parser = bench_parser("Measure standby entry of the selected row, SLEEP rising to WL below 10% of VDD, "
                          "at every corner.", "build/char/entry")
    parser.add_argument("--netlists", dest="extracted",
                        help=f"folder of {DRIVER}.spice and {LOAD_CELL}.spice, extracted or schematic "
                             f"(default: build/extracted)")
    parser.add_argument("--out", help=f"folder of {TABLE}")
    parser.add_argument("--spec", default=SPEC, help="specification whose wire loads the wordline")
    parser.add_argument("--quality", default=QUALITY,
                        help=f"quality table whose {UNIT_CELL} sets C_u, read for a wire that is not zero")
    argv = sys.argv[1:] if argv is None else list(argv)
    args = parsed(parser, argv, fail)
    if not args.out:
        fail("give --out")

    try:
        known = models.corners(args.limits)
        driver, load = netlists(args.extracted)
        wire = wire_fF(args.spec, args.quality)
        headers = {name: (pathlib.Path(args.runs) / f"header_{name}.spice", models.header(corner))
                   for name, corner in known.items()}
        benches = [Bench(corner, headers[name][0], driver, load, wire) for name, corner in known.items()]

        # The runs folder is scratch and stays after a failure, since errors name its decks.
        with Outputs() as outputs:
            target = outputs.target(outputs.folder(args.out, "--out") / TABLE)
            folder(args.runs, "--runs")
            for path, text in headers.values():
                write_whole(path, text)
            pool = Pool(args.runs, workers=args.workers, init=models.osdi_lines(), step="entry")
            entries = measure(benches, pool)
            outputs.add(target, table(benches, entries, provenance(argv, driver, load)))
            for path in outputs.commit():
                print(f"entry: {path}")
    except (EntryError, NetlistError, MeasurementError, RunError, SpecError, models.ModelError, kit.KitError,
            OutputError) as error:
        fail(error)
    print(f"entry: {pool.summary()}", file=sys.stderr)


if __name__ == "__main__":
    main()
