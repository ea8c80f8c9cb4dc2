import argparse
import os
import pathlib
import sys
import tempfile
import time
import tomllib
from dataclasses import dataclass

from kumo import kit, sizer
from kumo.build import gds_writer, layout_of
from kumo.designs import ADDRESS_BITS
from kumo.files import OutputError, Outputs
from kumo.netlist import spice, verilog
from kumo.sizer import SpecError
from kumo.topology import CELLS, CLAMP_UM, DRIVER, TopologyError, folding, is_number, sizes
from kumo.views.lef import LefError, lef_text, read_layout

SPEC = pathlib.Path(__file__).resolve().parents[1] / "spec" / "kumo_dec4x16.toml"

# LIMIT VARIANTS: topology and device widths in um
NAND2 = ("nA", "nB", "pA", "pB")
VARIANTS = (
    ("kumo_inv_1", {"nA": 0.3, "pA": 0.6}),                     # the narrowest fingers
    ("kumo_inv_1", {"nA": 0.62, "pA": 1.24}),                   # the widest pMOS finger the row holds
    ("kumo_inv_1", {"nA": 0.96, "pA": 2.48}),                   # two fingers
    ("kumo_inv_1", {"nA": 1.44, "pA": 2.88}),                   # three fingers, two output columns on the bus
    ("kumo_nand2_1", dict.fromkeys(NAND2, 0.3)),
    ("kumo_nand2_1", {"nA": 0.96, "nB": 0.96, "pA": 0.98, "pB": 0.98}),   # the widest pMOS with a pad at 2.10 um
    ("kumo_nand2_1", {"nA": 0.96, "nB": 0.96, "pA": 0.985, "pB": 0.985}), # both pads at 1.68 um
    ("kumo_nand2_1", {"nA": 0.96, "nB": 0.96, "pA": 1.24, "pB": 1.24}),
    ("kumo_nand2_1", {"nA": 1.92, "nB": 1.92}),                  # two fingers a device, n_1 strapped on three
    ("kumo_nand4f_1", {"pA": 1.24, "pB": 1.24, "pC": 1.24, "pD": 1.24}),  # the widest pMOS row
    ("kumo_nand4f_1", {"pA": 0.3, "pB": 0.3, "pC": 0.3, "pD": 0.3}),      # the narrowest pMOS
    ("kumo_nand4f_1", {"nA": 0.96, "nB": 0.96, "nC": 0.96, "nD": 0.96}),  # one finger a device, the width set by the tracks
    ("kumo_nor2_1", {"nA": 0.3, "nB": 0.3}),
    ("kumo_nor2_1", {"nA": 0.96, "nB": 0.96, "pA": 2.48, "pB": 2.48}),    # the widest rows
    ("kumo_nor2_1", {"pA": 1.24, "pB": 1.24}),                            # one finger a device
)


# SIZINGS of the macro's specification whose gates are drawn as variants too
INPUT_LIMITS = (5, 10, 20)        # units
LAGS_FO4 = (0, 1, 2)              # of address bit 3, the others at 0
TABLES = ("note", "topology")


def nand4f(n_a, n_inner, p):
    return {"nA": n_a, "nB": n_inner, "nC": n_inner, "nD": n_inner, **dict.fromkeys(("pA", "pB", "pC", "pD"), p)}


# Sizer gates that the stack family refuses, with the reason it gives. The NAND4s of the 5-unit limit, whose
# nMOS fingers are 0.69 to 0.72 um where the sizer raised them to STRAPPED_NM, leave the strap planner no
# placement of their inner nodes.
STRAPS = "the inner nodes cannot be strapped on two levels of each row"
# a driver whose pMOS has more fingers than its nMOS and clamp together puts A's gates on both sides of SLEEP's
AROUND = "input A has gates on both sides of another input"
REFUSED = (
    ("kumo_nand4f_1", {**nand4f(0.69, 2.07, 0.48), "nD": 1.44}, STRAPS),
    ("kumo_nand4f_1", {**nand4f(0.69, 2.07, 0.395), "nD": 1.38}, STRAPS),
    ("kumo_nand4f_1", {**nand4f(0.69, 2.07, 0.45), "nD": 1.38}, STRAPS),
    ("kumo_wldrv", {"nA": 3.48, "nSLEEP": CLAMP_UM, "pA": 6.965}, AROUND),
    ("kumo_wldrv", {"nA": 4.0, "nSLEEP": CLAMP_UM, "pA": 8.0}, AROUND),
)


class LimitsError(ValueError):
    """A sizing, sizes file or variant that the run cannot take, named with its source."""


@dataclass(frozen=True)
class Sizing:
    input_limit: int
    lag_fo4: int
    table: str

    @property
    def label(self):
        return f"input_limit = {self.input_limit}, lag_fo4[3] = {self.lag_fo4}, table = {self.table}"

    @property
    def suffix(self):
        return f"limit{self.input_limit}_lag{self.lag_fo4}_{self.table}"


SIZINGS = tuple(Sizing(limit, lag, table) for table in TABLES for limit in INPUT_LIMITS for lag in LAGS_FO4)


# VIEWS of each variant: folder and file ending
VIEWS = (("gds", ".gds"), ("cells", ".spice"), ("verilog", ".v"), ("lef", ".lef"), ("lef", ".magic.log"))


def variant_name(topology, widths):
    return topology + "".join(f"_{key}{value:g}" for key, value in widths.items()).replace(".", "p")


def sizes_files(path=SPEC, sizings=SIZINGS):
    """Name and text of the sizes file that the sizer writes for each sizing of the specification."""
    shown = os.path.relpath(path)
    try:
        base = sizer.read_spec(path)
        with open(path, "rb") as handle:
            fields = tomllib.load(handle)
    except SpecError as error:
        raise LimitsError(str(error)) from None
    except OSError as error:
        raise LimitsError(f"{shown}: cannot read it ({error.strerror or error})") from None
    found = []
    for sizing in sizings:
        source = f"{shown} at {sizing.label}"
        name = f"{base.name}_{sizing.suffix}"
        lags = [0] * (ADDRESS_BITS - 1) + [sizing.lag_fo4]
        try:
            spec = sizer.spec_of({**fields, "name": name, "input_limit": sizing.input_limit, "lag_fo4": lags,
                                  "table": sizing.table}, source)
        except SpecError as error:
            raise LimitsError(f"{source}: {error}") from None
        try:
            results = sizer.size_all(spec)
        except SpecError as error:
            raise LimitsError(str(error)) from None
        chosen = next(result for result in results if result.design == spec.design)
        found.append((name, sizer.sizes_text(spec, chosen, f"python -m kumo.limits, the sizer on {source}")))
    return found


def gates_of(name, text):
    """Topology, device widths in um and stage of every gate of a sizes file.

    The fingers that the file gives must be those that the PCell draws, so that the variant is the
    gate that was sized. Widths that the PCell refuses are left to the drawing, which names them.
    """
    try:
        entries = tomllib.loads(text).get("gate")
    except tomllib.TOMLDecodeError as error:
        raise LimitsError(f"{name}: not TOML ({error})") from None
    if not isinstance(entries, list) or not entries:
        raise LimitsError(f"{name}: no [[gate]] entries")
    found = []
    for number, entry in enumerate(entries, 1):
        where = f"{name}: gate {number}"
        if not isinstance(entry, dict):
            raise LimitsError(f"{where}: not a table")
        topology, devices, stage = entry.get("cell"), entry.get("devices"), entry.get("stage")
        if not isinstance(topology, str) or topology not in CELLS:
            raise LimitsError(f"{where}: cell {topology!r} is not in the topology table ({', '.join(CELLS)})")
        if isinstance(stage, bool) or not isinstance(stage, int) or stage < 1:
            raise LimitsError(f"{where}: stage: {stage!r} is not a stage number")
        # the sizes file gives the driver's inverter, and the clamp is the cell's own
        clamp = {"nSLEEP": CLAMP_UM} if topology == DRIVER else {}
        cell = CELLS[topology]
        given = [key for key in cell.units() if key not in clamp]
        if not isinstance(devices, dict) or sorted(devices) != sorted(given):
            raise LimitsError(f"{where}: devices must give {', '.join(given)} of {topology}, not {devices!r}")
        # in the cell's own device order, so that a gate has one name whatever order its file gives
        widths, fingers = {}, {}
        for key in given:
            device = devices[key] if isinstance(devices[key], dict) else {}
            width, count, finger = (device.get(field) for field in ("width_um", "fingers", "finger_um"))
            if not is_number(width) or width <= 0:
                raise LimitsError(f"{where}: devices.{key}.width_um: {width!r} is not a width in um")
            if isinstance(count, bool) or not isinstance(count, int) or count < 1:
                raise LimitsError(f"{where}: devices.{key}.fingers: {count!r} is not a count of fingers")
            if not is_number(finger) or finger <= 0:
                raise LimitsError(f"{where}: devices.{key}.finger_um: {finger!r} is not a width in um")
            widths[key], fingers[key] = float(width), (count, round(finger * 1000))
        try:
            folded = folding(cell, sizes(cell, {**widths, **clamp}))
        except TopologyError:
            folded = fingers
        for key, (count, finger) in folded.items():
            if key in clamp:
                continue
            if (count, finger) != fingers[key]:
                given = fingers[key]
                raise LimitsError(f"{where}: {key} is {given[0]} fingers of {given[1] / 1000:g} um in the sizes "
                                  f"file, but the PCell folds {widths[key]:g} um into {count} of {finger / 1000:g} um")
        drawn = {**widths, **clamp}
        found.append((topology, {key: drawn[key] for key in cell.units()}, f"{name} stage {stage}"))
    return found


def distinct(files):
    """The gates of the sizes files, one for each topology and set of widths, with where each is used."""
    found = {}
    for name, text in files:
        for topology, widths, source in gates_of(name, text):
            _, _, sources = found.setdefault((topology, tuple(sorted(widths.items()))), (topology, widths, []))
            if source not in sources:
                sources.append(source)
    return [(topology, widths, tuple(sources)) for topology, widths, sources in found.values()]


def variants(gates):
    """(topology, widths, name, sources) of the limit variants and then of the sizer's gates."""
    found = {variant_name(topology, widths): (topology, widths, ()) for topology, widths in VARIANTS}
    for topology, widths, sources in gates:
        name = variant_name(topology, widths)
        if name in found:
            if found[name][:2] == (topology, widths):
                continue
            raise LimitsError(f"{name}: two variants would take this name, {found[name][1]} and {widths} "
                              f"(from {', '.join(sources)})")
        found[name] = (topology, widths, sources)
    return [(topology, widths, name, sources) for name, (topology, widths, sources) in found.items()]


def expected_refusals(listed, names):
    """The reason of every listed refusal by variant name; each must be a gate of the run."""
    reasons = {variant_name(topology, widths): reason for topology, widths, reason in listed}
    stale = [name for name in reasons if name not in names]
    if stale:
        raise LimitsError(f"REFUSED lists {', '.join(stale)}, which no sizing gives")
    return reasons


def drawn(topology, widths, name, sources, reasons):
    """The layout of a variant, or None and the refusal where `reasons` expects the generator to refuse it."""
    expected = reasons.get(name)
    origin = f" (from {', '.join(sources)})" if sources else ""
    try:
        layout = layout_of(topology, widths, name)
    except TopologyError as error:
        if expected and expected in str(error):
            return None, str(error)
        listed = f"; REFUSED expects: {expected}" if expected else ""
        raise LimitsError(f"{name}{origin}: {error}{listed}") from None
    if expected:
        raise LimitsError(f"{name}{origin}: drawn, though REFUSED expects: {expected}")
    return layout, None


def refusals_text(refused):
    lines = ["# Written by python -m kumo.limits: the sizer's gates that the PCells refuse, with the reason"]
    for name, sources, message in refused:
        lines += [f"{name}: {message}", f"  from {', '.join(sources)}"]
    return "\n".join(lines) + "\n"


def configuration(names, out):
    base = os.path.relpath(out)
    cells = ", ".join(f'"{name}"' for name in names)
    return "\n".join([
        "# written by kumo.limits: the generator's limit variants and the sizer's gates, for signoff run --only",
        'include = "signoff/kumo.limits.toml"',
        'name = "kumo_limits"',
        "",
        "[library]",
        f"cells = [{cells}]",
        f'layout = "{base}/gds/{{cell}}.gds"',
        f'schematic = "{base}/cells/{{cell}}.spice"',
        f'lef = ["{base}/lef/{{cell}}.lef"]',
        f'verilog = "{base}/verilog/{{cell}}.v"',
        "step_ns = 200",
        "",
        *(line for name in names if name.startswith(f"{DRIVER}_")
          for line in ("[[cell]]", f'name = "{name}"', 'legal = "!SLEEP"', "")),
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the generator's limit variants and the sizer's gates with all "
                                                 "their views and a signoff configuration.")
    parser.add_argument("--out", required=True, help="folder of the variants")
    parser.add_argument("--spec", default=SPEC, help="specification whose sizings give gates (default: the macro's)")
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        kit.path("magicrc")
        files = sizes_files(args.spec)
        every = variants(distinct(files))
        reasons = expected_refusals(REFUSED, {name for _, _, name, _ in every})
        with Outputs() as outputs:
            out = outputs.folder(args.out, "--out")
            places = {view: outputs.folder(out / view, "--out") for view, _ in VIEWS}
            sizes_place = outputs.folder(out / "sizes", "--out")
            configuration_path = outputs.target(out / "kumo_limits.toml")
            refused_path = outputs.target(out / "refused.txt")
            targets = {name: {ending: outputs.target(places[view] / f"{name}{ending}") for view, ending in VIEWS}
                       for _, _, name, _ in every}
            sizes_targets = [outputs.target(sizes_place / f"{name}.sizes.toml") for name, _ in files]

            names, refused = [], []
            for count, (topology, widths, name, sources) in enumerate(every, 1):
                layout, refusal = drawn(topology, widths, name, sources, reasons)
                if layout is None:
                    refused.append((name, sources, refusal))
                    print(f"[limits {count}/{len(every)} {time.monotonic() - start:.1f} s] {name} refused: {refusal}")
                    continue
                cell, target = CELLS[topology], targets[name]
                outputs.add(target[".gds"], writer=gds_writer(layout))
                outputs.add(target[".spice"], spice(cell, widths, name))
                outputs.add(target[".v"], verilog(cell, name))
                # Magic reads the GDS from disk, so it gets a scratch copy before the batch is written
                with tempfile.TemporaryDirectory(prefix="kumo-limits-") as scratch:
                    copy = pathlib.Path(scratch) / f"{name}.gds"
                    gds_writer(layout)(str(copy))
                    text, log = lef_text(cell, copy, read_layout(copy, cell, name), name)
                outputs.add(target[".lef"], text)
                outputs.add(target[".magic.log"], log)
                names.append(name)
                print(f"[limits {count}/{len(every)} {time.monotonic() - start:.1f} s] {name}")

            for target, (_, text) in zip(sizes_targets, files):
                outputs.add(target, text)
            outputs.add(refused_path, refusals_text(refused))
            outputs.add(configuration_path, configuration(names, out))
            outputs.commit()
    except (kit.KitError, TopologyError, LefError, OutputError, LimitsError) as error:
        sys.exit(f"limits: {error}")
    print(f"limits: {len(names)} variants drawn, {len(refused)} refused ({refused_path})")
    print(f"limits: {configuration_path}")


if __name__ == "__main__":
    main()
