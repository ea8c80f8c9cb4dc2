import os
import pathlib
import sys
from dataclasses import dataclass

from kumo import kit
from kumo.char import models
from kumo.char.decks import MeasurementError, Subject, deck_start, instance, settled
from kumo.char.extracted import NetlistError, read_netlist, subcircuits
from kumo.char.fo4 import FANOUT, Timing, check_fo4, copy, fo4_run, mean, pin_capacitance, side_values, stage
from kumo.char.runner import Pool, Run, RunError, bench_parser, lasting_words, parsed
from kumo.files import OutputError, Outputs, folder, write_whole

LOAD = "kumo_wlload"
INVERTER = "kumo_inv_1"
TABLE = "wlcap.csv"


class WlcapError(ValueError):
    """A netlist, corner or pairing that the WL capacitance bench cannot use, named in one line."""


# NETLISTS

def pair(inverter_path, load_path):
    """The inverter's and the load's netlists, each from a file that defines no other copy of the two cells."""
    inverter, load = read_netlist(inverter_path, INVERTER), read_netlist(load_path, LOAD)
    if pathlib.Path(inverter_path).resolve() != pathlib.Path(load_path).resolve():
        # ngspice takes the first of two .subckt of one name without a word, so a stale copy is refused
        for path, other in ((inverter_path, LOAD), (load_path, INVERTER)):
            if other.lower() in subcircuits(path):
                raise WlcapError(f"{path} also holds .subckt {other}, which the deck takes from its own netlist")
    return inverter, load


# DECK

def load_deck(inverter, load, vdd, header, timing):
    """The inverter's FO4 deck with the load in place of the cell under test and its fanout.

    The shaper and its three loaded siblings are kept, so WL sees the edge and slew that the
    inverter's input sees in the quality bench.
    """
    pin = inverter.inputs[0]
    side = side_values(inverter, pin)
    points = [0, 0, timing.first, 0, timing.first + timing.ramp, vdd, timing.second, vdd,
              timing.second + timing.ramp, 0]
    lines = deck_start(f"WL capacitance of {load.cell} on the edge of {inverter.cell}", header, inverter, vdd)
    if pathlib.Path(load.path).resolve() != pathlib.Path(inverter.path).resolve():
        lines.insert(3, f'.include "{pathlib.Path(load.path).resolve()}"')
    lines.append(f"vsource source 0 pwl({' '.join(f'{value:.6g}' for value in points)})")
    lines.append(stage(inverter, "shaper", pin, side, "source", "in"))
    for k in range(FANOUT - 1):
        lines += copy(inverter, f"sibling{k}", pin, side, "in")
    lines.append("vsense in dut_in 0")
    lines.append(instance(load, "dut", {"WL": "dut_in", "VDD": "vdd", "VSS": "0"}))

    measures = [f"meas tran in_low find v(in) at={timing.second:.6g}",
                f"meas tran in_high find v(in) at={timing.last:.6g}",
                f"meas tran q_in_fall integ i(vsense) from={timing.first - timing.unit:.6g} to={timing.second:.6g}",
                f"meas tran q_in_rise integ i(vsense) from={timing.second:.6g} to={timing.last:.6g}"]
    figures = ("in_low", "in_high", "q_in_fall", "q_in_rise")
    lines += [".control", f"tran {timing.step:.6g} {timing.stop:.6g}", *measures, ".endc", ".end", ""]
    return "\n".join(lines), figures


def load_run(inverter, load, timing):
    deck, expected = load_deck(inverter.netlist, load.netlist, load.corner.vdd, load.header, timing)
    return Run(f"{load.label} WL charge", deck, expected)


def check_load(load, found):
    vdd = load.corner.vdd
    settled(found["in_low"], 0.0, vdd, f"{load.label} WL after its falling edge")
    settled(found["in_high"], vdd, vdd, f"{load.label} WL after its rising edge")


# FIGURES

@dataclass(frozen=True)
class PinFigures:
    cell: str
    corner: str
    rise_fF: float
    fall_fF: float


def ratios(load, inverter):
    """WL capacitance of the load over the inverter's input capacitance, (rise, fall)."""
    if (load.cell, inverter.cell) != (LOAD, INVERTER):
        raise WlcapError(f"the ratio is {LOAD} over {INVERTER}, not {load.cell} over {inverter.cell}")
    if load.corner != inverter.corner:
        raise WlcapError(f"{load.cell} at {load.corner} and {inverter.cell} at {inverter.corner} are not one corner")
    return load.rise_fF / inverter.rise_fF, load.fall_fF / inverter.fall_fF


def bench_lines(load, inverter):
    rise, fall = ratios(load, inverter)
    # The judged ratios go out in full, so that rounding never brings one onto its bound.
    return [f"ratio_rise = {rise:.10g}", f"ratio_fall = {fall:.10g}",
            f"load_rise_fF = {load.rise_fF:.6g}", f"load_fall_fF = {load.fall_fF:.6g}",
            f"inverter_rise_fF = {inverter.rise_fF:.6g}", f"inverter_fall_fF = {inverter.fall_fF:.6g}"]


COLUMNS = ("corner", "process", "vdd_V", "temp_C", "load_rise_fF", "load_fall_fF", "inverter_rise_fF",
           "inverter_fall_fF", "ratio_rise", "ratio_fall")


def table(rows, corners, command):
    """CSV text with a row for each corner, rows given as (load, inverter) PinFigures."""
    lines = [f"# {command}", ",".join(COLUMNS)]
    for load, inverter in rows:
        corner = corners[load.corner]
        rise, fall = ratios(load, inverter)
        lines.append(",".join([corner.name, corner.process, f"{corner.vdd:g}", f"{corner.temp:g}",
                               f"{load.rise_fF:.4f}", f"{load.fall_fF:.4f}", f"{inverter.rise_fF:.4f}",
                               f"{inverter.fall_fF:.4f}", f"{rise:.4f}", f"{fall:.4f}"]))
    return "\n".join(lines) + "\n"


# MEASUREMENT

def measure(pairs, pool):
    """(load, inverter) PinFigures of each (inverter, load) pair of Subjects: a probe of the inverter sets
    the timebase at its corner, as in the quality bench, then the inverter and the load run on it."""
    total = 3 * len(pairs)
    probes = pool.run([fo4_run(inverter, inverter.netlist.inputs[0], Timing.probe(), probe=True)
                       for inverter, _ in pairs], total=total)
    timings = []
    for (inverter, _), probe in zip(pairs, probes):
        check_fo4(inverter, inverter.netlist.inputs[0], probe)
        timings.append(Timing.from_fo4(mean(probe["fo4_rise"], probe["fo4_fall"])))

    runs = []
    for (inverter, load), timing in zip(pairs, timings):
        runs += [fo4_run(inverter, inverter.netlist.inputs[0], timing), load_run(inverter, load, timing)]
    found = pool.run(runs, total=total)
    results = []
    for index, ((inverter, load), timing) in enumerate(zip(pairs, timings)):
        gate, wire = found[2 * index], found[2 * index + 1]
        pin = inverter.netlist.inputs[0]
        check_fo4(inverter, pin, gate)
        check_load(load, wire)
        results.append((PinFigures(LOAD, load.corner.name, *pin_capacitance(load, "WL", wire)),
                        PinFigures(INVERTER, inverter.corner.name, *pin_capacitance(inverter, pin, gate))))
    return results


# COMMAND LINE

def fail(message):
    sys.exit(f"wlcap: {message}")


def subjects(inverter_path, load_path, header, corner):
    inverter, load = pair(inverter_path, load_path)
    header = pathlib.Path(header)
    return Subject(inverter, 0.0, header, corner), Subject(load, 0.0, header, corner)


def run_bench(args, options):
    corner = models.signoff_corner()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(name):
            raise WlcapError(f"--bench runs under signoff, which sets {name}")
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    if not header.is_file():
        raise WlcapError(f"no header {header}")
    pairs = [subjects(pathlib.Path(args.extracted) / f"{INVERTER}.spice", os.environ["SIGNOFF_NETLIST"], header,
                      corner)]
    pool = Pool(folder(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "runs", "SIGNOFF_DIR"), **options)
    print("\n".join(bench_lines(*measure(pairs, pool)[0])))
    return pool


def provenance(argv, inverter_path, load_path):
    """The command and its inputs, without the options that cannot change a figure."""
    return (f"python -m kumo.char.wlcap {' '.join(lasting_words(argv))}: {LOAD} from {load_path}, {INVERTER} from "
            f"{inverter_path}, both as charge over swing on the quality bench's FO4 edge, ngspice with the kit's "
            f"models at each row's corner")


def run_table(args, argv, options):
    known = models.corners(args.limits)
    names = args.corners or list(known)
    unknown = [name for name in names if name not in known]
    if unknown:
        raise WlcapError(f"{args.limits} has no corner {' '.join(unknown)}")
    inverter_path = pathlib.Path(args.extracted) / f"{INVERTER}.spice"
    load_path = pathlib.Path(args.load) if args.load else pathlib.Path(args.extracted) / f"{LOAD}.spice"
    headers = {name: (pathlib.Path(args.runs) / f"header_{name}.spice", models.header(known[name])) for name in names}
    pairs = [subjects(inverter_path, load_path, headers[name][0], known[name]) for name in names]

    # The runs folder is scratch and stays after a failure, since errors name its decks.
    with Outputs() as outputs:
        target = outputs.target(outputs.folder(args.out, "--out") / TABLE)
        folder(args.runs, "--runs")
        for path, text in headers.values():
            write_whole(path, text)
        pool = Pool(args.runs, **options)
        rows = measure(pairs, pool)
        outputs.add(target, table(rows, known, provenance(argv, inverter_path, load_path)))
        for path in outputs.commit():
            print(f"wlcap: {path}")
    return pool


def main(argv=None):
    parser = bench_parser(f"Measure the WL capacitance of {LOAD} over the input capacitance of {INVERTER}.",
                          "build/char/wlcap")
    parser.add_argument("--bench", action="store_true", help="run as signoff's command bench on $SIGNOFF_NETLIST")
    parser.add_argument("--out", help=f"folder of {TABLE}, a row for each corner")
    parser.add_argument("--corners", nargs="+", help="corners of the limits file (default: all)")
    parser.add_argument("--load", help=f"netlist of {LOAD} (default: EXTRACTED/{LOAD}.spice)")
    argv = sys.argv[1:] if argv is None else list(argv)
    args = parsed(parser, argv, fail)
    if args.bench:
        if args.out or args.corners or args.load:
            fail("--bench takes its corner and netlist from signoff, and no --out, --corners or --load")
    elif not args.out:
        fail("give --out, or --bench")

    try:
        options = {"workers": args.workers, "init": models.osdi_lines(), "step": "wlcap"}
        pool = run_bench(args, options) if args.bench else run_table(args, argv, options)
    except (WlcapError, NetlistError, MeasurementError, RunError, models.ModelError, kit.KitError,
            OutputError) as error:
        fail(error)
    print(f"wlcap: {pool.summary()}", file=sys.stderr)


if __name__ == "__main__":
    main()
