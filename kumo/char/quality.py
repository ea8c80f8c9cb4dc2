import math
import os
import pathlib
import sys
from dataclasses import dataclass

from kumo import kit
from kumo.char import models
from kumo.char.decks import MeasurementError, Subject
from kumo.char.extracted import KIT_OF, NetlistError, lef_area, read_netlist
from kumo.char.fo4 import Timing, check_fo4, fo4_run, mean, pin_capacitance
from kumo.char.leakage import leakage_figures, leakage_run
from kumo.char.runner import Pool, RunError, bench_parser, lasting_words, parsed
from kumo.files import OutputError, Outputs, folder, write_whole
from kumo.topology import CELLS

CORNERS = ("typ_1p20V_25C", "typ_0p60V_25C")      # of the committed tables in doc/results
KIT_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"


class QualityError(ValueError):
    """A netlist or figure that the quality bench cannot use, named in one line."""


# WIRING

def on_net(node, net):
    return node == net or node.startswith(net + "__")


def wiring_fF(netlist, net):
    """Every capacitor that touches the net or one of its pieces (NET__*), coupling ones whole."""
    capacitors = netlist.capacitors
    if not capacitors:
        raise QualityError(f"{netlist.path}: {netlist.cell} has no capacitor, so it is no extracted netlist")
    total = 0.0
    for capacitor in capacitors:
        if any(on_net(node, net) for node in capacitor.nodes):
            total += capacitor.value
    return total * 1e15


# FIGURES

@dataclass(frozen=True)
class InputFigures:
    pin: str
    pin_rise_fF: float
    pin_fall_fF: float
    wiring_fF: float
    fo4_rise_ps: float
    fo4_fall_ps: float

    @property
    def pin_fF(self):
        return mean(self.pin_rise_fF, self.pin_fall_fF)

    @property
    def wiring_share(self):
        return self.wiring_fF / self.pin_fF

    @property
    def fo4_ps(self):
        return mean(self.fo4_rise_ps, self.fo4_fall_ps)


@dataclass(frozen=True)
class CellFigures:
    cell: str
    corner: str
    area_um2: float
    inputs: tuple                 # InputFigures in port order
    leakage: dict                 # state name to Leakage

    @property
    def worst(self):
        """The input of the largest mean FO4 delay, which stands for the cell."""
        return max(self.inputs, key=lambda figures: figures.fo4_ps)

    @property
    def fo4_ps(self):
        return self.worst.fo4_ps

    @property
    def fo4_area(self):
        return self.fo4_ps * self.area_um2

    @property
    def wiring_share(self):
        return max(figures.wiring_share for figures in self.inputs)

    @property
    def leakage_pA(self):
        """Current from VDD and into the high inputs of each state, as the kit's Liberty counts it."""
        return {state: part.pA for state, part in self.leakage.items()}

    @property
    def leakage_mean_pA(self):
        return sum(self.leakage_pA.values()) / len(self.leakage)

    @property
    def leakage_supply_mean_pA(self):
        return sum(part.supply_pA for part in self.leakage.values()) / len(self.leakage)

    @property
    def leakage_inputs_mean_pA(self):
        return sum(part.inputs_pA for part in self.leakage.values()) / len(self.leakage)


def fo4_area_ratio(ours, theirs):
    return ours.fo4_area / theirs.fo4_area


# MEASUREMENT

def input_figures(subject, pin, found):
    check_fo4(subject, pin, found)
    return InputFigures(pin, *pin_capacitance(subject, pin, found), wiring_fF(subject.netlist, pin),
                        found["fo4_rise"] * 1e12, found["fo4_fall"] * 1e12)


def measure(subjects, pool):
    """Figures of each subject: a probe run sets each cell's timebase, then one run for each input."""
    first = [run for subject in subjects
             for run in (fo4_run(subject, subject.netlist.inputs[0], Timing.probe(), probe=True),
                         leakage_run(subject))]
    total = len(first) + sum(len(subject.netlist.inputs) for subject in subjects)
    found = pool.run(first, total=total)
    timings, leakages = [], []
    for index, subject in enumerate(subjects):
        probe, leakage = found[2 * index], found[2 * index + 1]
        check_fo4(subject, subject.netlist.inputs[0], probe)
        timings.append(Timing.from_fo4(mean(probe["fo4_rise"], probe["fo4_fall"])))
        leakages.append(leakage_figures(subject, leakage))

    second = [(index, pin) for index, subject in enumerate(subjects) for pin in subject.netlist.inputs]
    found = pool.run([fo4_run(subjects[index], pin, timings[index]) for index, pin in second], total=total)
    rows = [[] for _ in subjects]
    for (index, pin), values in zip(second, found):
        rows[index].append(input_figures(subjects[index], pin, values))
    return [CellFigures(subject.netlist.cell, subject.corner.name, subject.area_um2, tuple(inputs), leakage)
            for subject, inputs, leakage in zip(subjects, rows, leakages)]


# REPORTS

COLUMNS = ("cell", "input", "area_um2", "pin_rise_fF", "pin_fall_fF", "pin_fF", "wiring_fF", "wiring_share",
           "fo4_rise_ps", "fo4_fall_ps", "fo4_ps", "cell_fo4_ps", "fo4_area_ps_um2", "kit_cell", "fo4_area_ratio",
           "leakage_mean_pA", "leakage_pA", "leakage_supply_pA", "leakage_inputs_pA")


def by_state(currents):
    return " ".join(f"{state}:{current:.4g}" for state, current in currents.items())


def table(results, command):
    """CSV text of one corner: a row for each cell and input, leakage by state in Liberty's `when` form,
    whole and in its supply and input parts."""
    by_cell = {figures.cell: figures for figures in results}
    lines = [f"# {command}", ",".join(COLUMNS)]
    for figures in results:
        theirs = by_cell.get(KIT_OF.get(figures.cell))
        ratio = f"{fo4_area_ratio(figures, theirs):.4f}" if theirs else ""
        leakage = [by_state(figures.leakage_pA),
                   by_state({state: part.supply_pA for state, part in figures.leakage.items()}),
                   by_state({state: part.inputs_pA for state, part in figures.leakage.items()})]
        for row in figures.inputs:
            lines.append(",".join([
                figures.cell, row.pin, f"{figures.area_um2:.4f}", f"{row.pin_rise_fF:.3f}", f"{row.pin_fall_fF:.3f}",
                f"{row.pin_fF:.3f}", f"{row.wiring_fF:.3f}", f"{row.wiring_share:.4f}", f"{row.fo4_rise_ps:.2f}",
                f"{row.fo4_fall_ps:.2f}", f"{row.fo4_ps:.2f}", f"{figures.fo4_ps:.2f}", f"{figures.fo4_area:.1f}",
                theirs.cell if theirs else "", ratio, f"{figures.leakage_mean_pA:.4g}", *leakage]))
    return "\n".join(lines) + "\n"


def rst_table(results, corner, command):
    """The same figures as a table for doc/slices.rst, which includes it."""
    by_cell = {figures.cell: figures for figures in results}
    heads = ("cell", "input", "area (um2)", "pin (fF)", "wiring (fF)", "wiring share", "FO4 rise (ps)",
             "FO4 fall (ps)", "FO4 (ps)", "FO4 x area (ps um2)", "over the kit's", "leakage into inputs (pA)",
             "leakage (pA)")
    rows = []
    for figures in results:
        theirs = by_cell.get(KIT_OF.get(figures.cell))
        for index, row in enumerate(figures.inputs):
            first = index == 0
            rows.append([f"``{figures.cell}``" if first else "", row.pin, f"{figures.area_um2:.2f}" if first else "",
                         f"{row.pin_fF:.2f}", f"{row.wiring_fF:.3f}", f"{row.wiring_share:.3f}",
                         f"{row.fo4_rise_ps:.1f}", f"{row.fo4_fall_ps:.1f}", f"{row.fo4_ps:.1f}",
                         f"{figures.fo4_area:.0f}" if first else "",
                         f"{fo4_area_ratio(figures, theirs):.3f}" if first and theirs else "",
                         f"{figures.leakage_inputs_mean_pA:.1f}" if first else "",
                         f"{figures.leakage_mean_pA:.1f}" if first else ""])
    lines = [f".. Written by {command}.", "",
             f".. list-table:: {corner.name}: {corner.process}, {corner.vdd:g} V, {corner.temp:g} C",
             "   :header-rows: 1", ""]
    for row in [list(heads), *rows]:
        lines += [f"   * - {row[0]}".rstrip(), *(f"     - {cell}".rstrip() for cell in row[1:])]
    return "\n".join(lines) + "\n"


def bench_lines(ours, theirs):
    """Figures for signoff's spec rows, as "name = number"; the kit cell's under kit_."""
    # Print the judged figures in full, so that rounding never brings a value onto its bound.
    lines = [f"fo4_area_ratio = {fo4_area_ratio(ours, theirs):.10g}", f"wiring_share = {ours.wiring_share:.10g}"]
    for prefix, figures in (("", ours), ("kit_", theirs)):
        lines += [f"{prefix}area_um2 = {figures.area_um2:.6g}", f"{prefix}fo4_ps = {figures.fo4_ps:.6g}",
                  f"{prefix}fo4_area_ps_um2 = {figures.fo4_area:.6g}",
                  f"{prefix}leakage_mean_pA = {figures.leakage_mean_pA:.6g}",
                  f"{prefix}leakage_supply_mean_pA = {figures.leakage_supply_mean_pA:.6g}",
                  f"{prefix}leakage_inputs_mean_pA = {figures.leakage_inputs_mean_pA:.6g}"]
        for row in figures.inputs:
            lines += [f"{prefix}pin_{row.pin}_fF = {row.pin_fF:.6g}",
                      f"{prefix}wiring_{row.pin}_fF = {row.wiring_fF:.6g}",
                      f"{prefix}fo4_{row.pin}_rise_ps = {row.fo4_rise_ps:.6g}",
                      f"{prefix}fo4_{row.pin}_fall_ps = {row.fo4_fall_ps:.6g}"]
    return lines


# COMMAND LINE

def fail(message):
    sys.exit(f"quality: {message}")


def lef_of(cell, lef_folder):
    if cell in CELLS:
        return pathlib.Path(lef_folder) / f"{cell}.lef"
    return kit.root() / kit.KIT / KIT_LEF


def subject(cell, netlist_path, lef_folder, header, corner):
    netlist = read_netlist(netlist_path, cell)
    return Subject(netlist, lef_area(lef_of(cell, lef_folder), cell), pathlib.Path(header), corner)


def provenance(argv, corner):
    """The command and its inputs, without the options that cannot change a figure, so a rerun writes the same line."""
    return (f"python -m kumo.char.quality {' '.join(lasting_words(argv))}: netlists CELL.spice from signoff extract, areas from "
            f"the LEF SIZE, ngspice with the kit's mos_{corner.process} at {corner.vdd:g} V and {corner.temp:g} C")


def signoff_corner():
    """The corner that signoff runs a command bench at."""
    for name in ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if name not in os.environ:
            fail(f"--bench runs under signoff, which sets {name}")
    values = {}
    for name, positive in (("SIGNOFF_VDD", True), ("SIGNOFF_TEMP", False)):
        text = os.environ[name]
        try:
            values[name] = float(text)
        except ValueError:
            values[name] = math.nan
        if not math.isfinite(values[name]) or (positive and values[name] <= 0):
            fail(f"{name} = {text!r} is not a finite{' positive' if positive else ''} number")
    return models.Corner(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"], values["SIGNOFF_VDD"],
                         values["SIGNOFF_TEMP"], os.environ.get("SIGNOFF_RES") or "typ",
                         os.environ.get("SIGNOFF_CAP") or "typ", os.environ.get("SIGNOFF_HBT") or "typ")


def run_bench(args, options):
    if KIT_OF.get(args.bench) != args.kit:
        fail(f"{args.kit} is not the kit's counterpart of {args.bench}")
    corner = signoff_corner()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(name):
            fail(f"--bench runs under signoff, which sets {name}")
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    if not header.is_file():
        fail(f"no header {header}")
    kit_netlist = pathlib.Path(args.extracted) / f"{args.kit}.spice"
    if not kit_netlist.is_file():
        fail(f"no netlist {kit_netlist}; make extract writes it")
    ours = subject(args.bench, os.environ["SIGNOFF_NETLIST"], args.lef, header, corner)
    theirs = subject(args.kit, kit_netlist, args.lef, header, corner)

    pool = Pool(folder(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "runs", "SIGNOFF_DIR"), **options)
    print("\n".join(bench_lines(*measure([ours, theirs], pool))))
    return pool


def run_table(args, argv, options):
    known = models.corners(args.limits)
    args.corners = args.corners or list(CORNERS)
    unknown = [name for name in args.corners if name not in known]
    if unknown:
        fail(f"{args.limits} has no corner {' '.join(unknown)}")
    cells = args.cells or [name for ours in CELLS for name in (ours, KIT_OF.get(ours)) if name]
    headers = {name: (pathlib.Path(args.runs) / f"header_{name}.spice", models.header(known[name]))
               for name in args.corners}
    subjects = [subject(cell, pathlib.Path(args.extracted) / f"{cell}.spice", args.lef, headers[name][0], known[name])
                for name in args.corners for cell in cells]

    # The runs folder is scratch and stays after a failure, since errors name its decks.
    with Outputs() as outputs:
        out = outputs.folder(args.out, "--out")
        targets = {name: (outputs.target(out / f"quality_{name}.csv"), outputs.target(out / f"quality_{name}.rst"))
                   for name in args.corners}
        folder(args.runs, "--runs")
        for path, text in headers.values():
            write_whole(path, text)
        pool = Pool(args.runs, **options)
        results = measure(subjects, pool)

        for name, (csv_path, rst_path) in targets.items():
            found = [figures for figures in results if figures.corner == name]
            command = provenance(argv, known[name])
            outputs.add(csv_path, table(found, command))
            outputs.add(rst_path, rst_table(found, known[name], command))
        for path in outputs.commit():
            print(f"quality: {path}")
    return pool


def main(argv=None):
    parser = bench_parser("Measure pin capacitance, wiring, FO4 delay, leakage and area of cells on their "
                          "extracted netlists.", "build/char/quality")
    parser.add_argument("--corners", nargs="+",
                        help=f"corners of the limits file to measure at (default: {' '.join(CORNERS)})")
    parser.add_argument("--out", help="folder of quality_CORNER.csv")
    parser.add_argument("--cells", nargs="+", help="cells (default: ours and their kit counterparts)")
    parser.add_argument("--bench", metavar="CELL", help="run as signoff's command bench for our CELL")
    parser.add_argument("--kit", metavar="CELL", help="with --bench: the kit cell that CELL is compared with")
    parser.add_argument("--lef", default="lef", help="folder of our cells' LEF")
    argv = sys.argv[1:] if argv is None else list(argv)
    args = parsed(parser, argv, fail)
    if args.bench:
        if not args.kit or args.corners or args.out or args.cells:
            fail("--bench takes --kit, and no --corners, --out or --cells")
    elif not args.out or args.kit:
        fail("give --out, or --bench with --kit")

    try:
        options = {"workers": args.workers, "init": models.osdi_lines(), "step": "quality"}
        pool = run_bench(args, options) if args.bench else run_table(args, argv, options)
    except (QualityError, NetlistError, MeasurementError, RunError, models.ModelError, kit.KitError,
            OutputError) as error:
        fail(error)
    print(f"quality: {pool.summary()}", file=sys.stderr)


if __name__ == "__main__":
    main()
