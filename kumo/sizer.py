import argparse
import math
import pathlib
import sys
import tomllib
from dataclasses import dataclass, replace
from fractions import Fraction

from kumo import effort, topology
from kumo.designs import ADDRESS_BITS, DESIGNS, design_named, sized
from kumo.effort import EffortError
from kumo.files import OutputError, Outputs

# The note's example: 16 words of 32 bits, 3 unit transistors a bit, address inputs limited to 10 units
NOTE = {
    "name": "note",
    "words": 16,
    "bits": 32,
    "units_per_bit": 3,
    "input_limit": 10,
    "lag_fo4": [0, 0, 0, 0],
    "table": "note",
}
DEFAULTS = {"wire": 0, "input_wire": 0, "design": "INV;NAND4;INV"}
REQUIRED = ("words", "bits", "units_per_bit", "input_limit", "lag_fo4", "table")

# Bounds of a specification, far inside the range where the solver holds the chain formula
LEAST_CAPACITANCE = 1e-3        # C_u, of units_per_bit and input_limit
MOST_CAPACITANCE = 1e6          # C_u, of units_per_bit, input_limit and wire
MOST_ELECTRICAL = 1e6           # H = load / input_limit
MOST_LAG_FO4 = 100


class SpecError(ValueError):
    """A specification that cannot be sized, named by its field."""


@dataclass(frozen=True)
class Spec:
    name: str
    words: int
    bits: int
    units_per_bit: float
    wire: float
    input_limit: float
    lag_fo4: tuple
    table: effort.Table
    design: object
    source: str
    input_wire: float = 0.0       # units of each address input's own wiring, held inside input_limit

    @property
    def load(self):
        return self.bits * self.units_per_bit + self.wire

    @property
    def gate_limit(self):
        """What the first gate of the path may present, once the input's own wiring is counted."""
        return self.input_limit - self.input_wire

    @property
    def address_bits(self):
        return round(math.log2(self.words))

    def lags(self):
        """Lag of each address bit in tau."""
        return {bit: lag * float(self.table.fo4) for bit, lag in enumerate(self.lag_fo4)}

    def fields(self):
        """The fields that set the sizing problem, for a refusal of its solution."""
        named = ["bits", "units_per_bit", "wire", "input_limit"] + (["input_wire"] if self.input_wire else [])
        named += [f"lag_fo4[{bit}]" for bit, lag in enumerate(self.lag_fo4) if lag]
        if self.table.name not in effort.CATALOGUES:
            named.append("table")
        return named


# SPECIFICATION
def whole(fields, key, least, below=None):
    value = fields[key]
    if isinstance(value, bool) or not isinstance(value, int):
        raise SpecError(f"{key}: {value!r} is not a whole number")
    if value < least:
        raise SpecError(f"{key}: {value} {below or f'is below {least}'}")
    return value


def real(fields, key, least=None, above=None, most=None):
    value = fields[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"{key}: {value!r} is not a number")
    if above is not None and value <= above:
        raise SpecError(f"{key}: {value:g} must be above {above:g}")
    if least is not None and value < least:
        raise SpecError(f"{key}: {value:g} must be at least {least:g}")
    if most is not None and value > most:
        raise SpecError(f"{key}: {value:g} must be at most {most:g}")
    return float(value)


def spec_of(fields, source):
    """A checked specification from the fields of a TOML file (or of the note's example)."""
    unknown = sorted(set(fields) - set(REQUIRED) - set(DEFAULTS) - {"name"})
    if unknown:
        raise SpecError(f"{', '.join(unknown)}: no such field (fields: name, {', '.join(REQUIRED)}, "
                        f"{', '.join(DEFAULTS)})")
    missing = [key for key in REQUIRED if key not in fields]
    if missing:
        raise SpecError(f"{', '.join(missing)}: missing")
    fields = DEFAULTS | fields

    name = fields.get("name", pathlib.Path(source).stem)
    if not isinstance(name, str) or not name.replace("_", "").isalnum():
        raise SpecError(f"name: {name!r} is not a name of letters, digits and underscores")
    words = whole(fields, "words", 2, "is fewer than two words")
    if words & (words - 1):
        raise SpecError(f"words: {words} is not a power of two")
    if words != 2 ** ADDRESS_BITS:
        raise SpecError(f"words: the note's eight designs decode {ADDRESS_BITS} address bits "
                        f"({2 ** ADDRESS_BITS} words), not {round(math.log2(words))}")
    bits = whole(fields, "bits", 1)
    units = real(fields, "units_per_bit", above=0, least=LEAST_CAPACITANCE, most=MOST_CAPACITANCE)
    wire = real(fields, "wire", least=0, most=MOST_CAPACITANCE)
    limit = real(fields, "input_limit", above=0, least=LEAST_CAPACITANCE, most=MOST_CAPACITANCE)
    input_wire = real(fields, "input_wire", least=0, most=MOST_CAPACITANCE)
    gate = limit - input_wire
    if gate < LEAST_CAPACITANCE:
        raise SpecError(f"input_wire: {input_wire:g} units leaves less than {LEAST_CAPACITANCE:g} of the input_limit "
                        f"of {limit:g} units to the gate")
    try:
        load = bits * units + wire
    except OverflowError:       # a count of bits beyond any float
        load = math.inf
    if limit > load:
        raise SpecError(f"input_limit: {limit:g} units is above the load of {load:g} units")
    if load / gate > MOST_ELECTRICAL:
        raise SpecError(f"bits, units_per_bit, wire, input_limit{', input_wire' if input_wire else ''}: "
                        f"H = {load:g} / {gate:g} = {load / gate:g} must be at most {MOST_ELECTRICAL:g}")

    lags = fields["lag_fo4"]
    if not isinstance(lags, list) or len(lags) != ADDRESS_BITS:
        raise SpecError(f"lag_fo4: {lags!r} is not a list of {ADDRESS_BITS} lags, one for each address bit "
                        f"from a0")
    for bit, lag in enumerate(lags):
        real({f"lag_fo4[{bit}]": lag}, f"lag_fo4[{bit}]", least=0, most=MOST_LAG_FO4)

    if not isinstance(fields["table"], str) or not fields["table"].strip():
        raise SpecError(f"table: {fields['table']!r} is neither {' nor '.join(effort.CATALOGUES)} nor a CSV path")
    try:
        table = effort.table_named(fields["table"])
    except EffortError as error:
        raise SpecError(f"table: {error}") from None
    if not isinstance(fields["design"], str):
        raise SpecError(f"design: {fields['design']!r} is not a design name such as INV;NAND4;INV")
    try:
        chosen = design_named(fields["design"])
    except EffortError as error:
        raise SpecError(f"design: {error}") from None
    for candidate in DESIGNS:
        for stage in candidate.stages:
            if stage.gate not in table.rows:
                raise SpecError(f"table: {table.name} has no g and p for {stage.gate}, which design "
                                f"{candidate.number} ({candidate.name}) uses")
    return Spec(name, words, bits, units, wire, limit, tuple(float(lag) for lag in lags), table, chosen,
                str(source), input_wire)


def read_spec(path):
    try:
        with open(path, "rb") as handle:
            fields = tomllib.load(handle)
    except OSError as error:
        raise SpecError(f"{path}: cannot read it ({error.strerror or error})") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpecError(f"{path}: not TOML ({error})") from None
    try:
        return spec_of(fields, path)
    except SpecError as error:
        raise SpecError(f"{path}: {error}") from None


# FIGURES
def shown(value, digits=3):
    """A Fraction of small denominator as it is, anything else to `digits` significant figures."""
    if isinstance(value, Fraction) and value.denominator <= 12:
        return str(value)
    value = float(value)
    if value == 0:
        return "0"
    places = max(digits - 1 - math.floor(math.log10(abs(value))), 0)
    text = f"{round(value, places):.{places}f}"
    return text.rstrip("0").rstrip(".") if "." in text else text


@dataclass(frozen=True)
class Result:
    design: object
    sizing: effort.Sizing

    @property
    def path(self):
        return self.sizing.critical

    @property
    def logical_effort(self):
        return self.sizing.logical_effort(self.path)

    @property
    def branching(self):
        return self.sizing.branching(self.path)

    @property
    def parasitic(self):
        return self.sizing.parasitic(self.path)

    @property
    def path_effort(self):
        return self.logical_effort * self.branching * (self.sizing.load / self.sizing.limit)

    @property
    def stage_effort(self):
        return float(self.path_effort) ** (1 / len(self.design.stages))

    @property
    def delay(self):
        return self.sizing.delay

    def clamped(self):
        return any(device["clamped"] for gate in self.sizing.gates for device in folded(gate).values())


def size_all(spec):
    try:
        return [Result(candidate, sized(candidate, spec.table, spec.load, spec.gate_limit, spec.lags()))
                for candidate in DESIGNS]
    except EffortError as error:
        raise SpecError(f"{spec.source}: {', '.join(spec.fields())}: {error}") from None


def folded(gate, shape=None):
    """Devices of the gate's cell at its drive, each in whole fingers on the grid, none under 0.3 um and none
    under STRAPPED_NM in a row whose inner nodes are strapped. With `shape`, the fingers are counted as
    that cell folds them, which the wordline driver needs."""
    cell = topology.cell_named(effort.CELLS[gate.kind])
    scale = gate.drive / effort.UNIT_INPUT
    widths = {key: units * scale * topology.UNIT_UM * 1000 for key, units in cell.units().items()}
    counts = {key: topology.finger_count(shape or cell, key, width) for key, width in widths.items()}
    strapped = topology.strapped_rows(cell, counts)
    found = {}
    for key, width in widths.items():
        fingers = counts[key]
        least = topology.STRAPPED_NM if key[0] in strapped else topology.MIN_FINGER_NM
        finger = round(width / fingers / topology.GRID_NM) * topology.GRID_NM
        clamped = finger < least
        finger = max(finger, least)
        found[key] = {"fingers": fingers, "finger_um": finger / 1000, "width_um": fingers * finger / 1000,
                      "clamped": clamped}
    return found


# REPORT
def report(spec, results):
    chosen = next(result for result in results if result.design == spec.design)
    sizing = chosen.sizing
    load, limit = spec.load, spec.gate_limit
    electrical = load / limit
    branching = chosen.branching
    rho = effort.best_stage_effort(spec.table.p_inv)
    wiring = f", of which its own wiring takes {shown(spec.input_wire)}" if spec.input_wire else ""
    lines = [
        f"{spec.name}: {spec.words} words of {spec.bits} bits at {shown(spec.units_per_bit)} units a bit and "
        f"{shown(spec.wire)} units of wire, a load of {shown(load)} units; each address input may drive "
        f"{shown(spec.input_limit)} units{wiring}",
        f"table {spec.table.name}: p_inv = {shown(spec.table.p_inv)}, FO4 = {shown(spec.table.fo4)} tau; "
        "lag in FO4 of a0 to a3: " + ", ".join(shown(lag) for lag in spec.lag_fo4),
        "",
        f"H = {shown(electrical)}   B = {shown(branching)}   F with G = 1: {shown(electrical * branching)}",
        f"stage count: {shown(effort.best_stages(electrical * branching))} at the note's rho = {effort.RHO}, "
        f"{shown(effort.best_stages(electrical * branching, rho))} at rho = {shown(rho)} for p_inv = "
        f"{shown(spec.table.p_inv)}",
        "",
        f"{spec.design.name}, latest path from a{chosen.path.bit} through input "
        + ", ".join(pin for gate, pin in chosen.path.steps if len(gate.inputs) > 1) + ":",
        f"G = {shown(chosen.logical_effort)}   F = {shown(chosen.path_effort)}   N = {len(spec.design.stages)}   "
        f"f = {shown(chosen.stage_effort)}   P = {shown(chosen.parasitic)}   D = {shown(chosen.delay)} tau",
        "",
        f"{'stage':<6}{'gate':<7}{'input':<7}{'branching':>10}{'size':>8}{'drive':>8}{'effort':>8}{'delay':>8}",
    ]
    for number, (gate, pin) in enumerate(chosen.path.steps, 1):
        stage_effort = sizing.load_of(gate) / gate.drive
        lines.append(f"{number:<6}{gate.kind:<7}{pin:<7}{gate.branching:>10}{shown(sizing.input_of(gate, pin)):>8}"
                     f"{shown(gate.drive / effort.UNIT_INPUT):>8}{shown(stage_effort):>8}"
                     f"{shown(stage_effort + float(spec.table.effort(gate.kind, pin).p)):>8}")
    lines += ["size: input capacitance of the pin in C_u; drive: times the unit cell; delay in tau", "",
              "the note's eight designs:",
              f"{'':<3}{'design':<38}{'stages':>7}{'G':>7}{'P':>7}{'D':>7}  clamped"]
    best = min(results, key=lambda result: result.delay)
    for result in results:
        lines.append(f"{result.design.number:<3}{result.design.name:<38}{len(result.design.stages):>7}"
                     f"{shown(result.logical_effort):>7}{shown(result.parasitic):>7}{shown(result.delay):>7}  "
                     f"{'yes' if result.clamped() else 'no'}")
    lines.append(f"least delay: design {best.design.number}, {best.design.name}")
    return "\n".join(lines) + "\n"


def beside(spec, names):
    """The drives of the specification's design on its latest path under other tables, beside its own."""
    tables = [spec.table]
    for name in names:
        try:
            table = effort.table_named(name)
        except EffortError as error:
            raise SpecError(f"--beside: {error}") from None
        absent = sorted({stage.gate for stage in spec.design.stages} - set(table.rows))
        if absent:
            raise SpecError(f"--beside: {table.name} has no g and p for {', '.join(absent)}")
        tables.append(table)
    results = []
    for table in tables:
        other = replace(spec, table=table)
        try:
            sizing = sized(spec.design, table, other.load, other.gate_limit, other.lags())
        except EffortError as error:
            raise SpecError(f"--beside: {table.name}: {error}") from None
        results.append(sizing)
    labels = [pathlib.Path(table.name).name for table in tables]
    width = max(12, *(len(label) + 2 for label in labels))
    lines = [f"{spec.design.name} under each table, drive of the latest path's gates in times the unit cell:",
             f"{'stage':<6}{'gate':<7}" + "".join(f"{label:>{width}}" for label in labels)]
    for number, stage in enumerate(spec.design.stages, 1):
        drives = [sizing.critical.steps[number - 1][0].drive / effort.UNIT_INPUT for sizing in results]
        lines.append(f"{number:<6}{stage.gate:<7}" + "".join(f"{shown(drive):>{width}}" for drive in drives))
    lines.append(f"{'D (tau)':<13}" + "".join(f"{shown(sizing.delay):>{width}}" for sizing in results))
    lines.append(f"{'latest bit':<13}" + "".join(f"{'a' + str(sizing.critical.bit):>{width}}" for sizing in results))
    return "\n".join(lines) + "\n"


# SIZES FILE for the tiler
def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{ " + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + " }"
    if isinstance(value, int):
        return str(value)
    return repr(round(float(value), 4))


def sizes_text(spec, result, command):
    sizing = result.sizing
    lines = [
        f"# Written by {command}; the tiler reads it.",
        f"name = {toml_value(spec.name)}",
        f"design = {toml_value(spec.design.name)}",
        f"table = {toml_value(spec.table.name)}",
        f"load_units = {toml_value(spec.load)}",
        f"input_limit_units = {toml_value(spec.input_limit)}",
        f"input_wire_units = {toml_value(spec.input_wire)}",
        f"lag_fo4 = {toml_value(list(spec.lag_fo4))}",
        f"delay_tau = {toml_value(sizing.delay)}",
        f"latest_bit = {sizing.critical.bit}",
    ]
    # every path runs through one gate a stage, from the input to the load
    stages, bits = {}, {}
    for path in sizing.paths:
        for stage, (gate, _) in enumerate(path.steps, 1):
            stages[id(gate)] = stage
            bits.setdefault(id(gate), set()).add(path.bit)
    # the last stage is the wordline driver, an inverter with its clamp, and is folded as the driver is
    last = max(stages.values())
    for gate in sizing.gates:
        driver = stages[id(gate)] == last and gate.kind == "inv"
        shape = topology.driver_shape() if driver else None
        lines += ["", "[[gate]]",
                  f"stage = {stages[id(gate)]}",
                  f"cell = {toml_value(topology.DRIVER if driver else effort.CELLS[gate.kind])}",
                  f"bits = {toml_value(sorted(bits[id(gate)], reverse=True))}",
                  f"drive = {toml_value(gate.drive / effort.UNIT_INPUT)}",
                  f"inputs_units = {toml_value({pin: sizing.input_of(gate, pin) for pin, _ in gate.pins()})}",
                  f"load_units = {toml_value(sizing.load_of(gate))}",
                  f"devices = {toml_value(folded(gate, shape))}"]
    return "\n".join(lines) + "\n"


# COMMAND LINE
def fail(message):
    sys.exit(f"sizer: {message}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the decoder by logical effort and compare the note's "
                                                 "eight designs.", allow_abbrev=False)
    parser.add_argument("--spec", help="TOML specification (default: the note's example)")
    parser.add_argument("--out", help="folder of NAME.sizes.toml, the sizes of the specification's design")
    parser.add_argument("--beside", nargs="+", metavar="TABLE",
                        help="tables (note, topology or a CSV) whose sizes of the design are printed beside its own")
    args = parser.parse_args(argv)
    try:
        spec = read_spec(args.spec) if args.spec else spec_of(NOTE, "note")
        with Outputs() as outputs:
            target = None
            if args.out:
                target = outputs.target(outputs.folder(args.out, "--out") / f"{spec.name}.sizes.toml")
            results = size_all(spec)
            text = report(spec, results)
            if args.beside:
                text += "\n" + beside(spec, args.beside)
            if target:
                chosen = next(result for result in results if result.design == spec.design)
                command = "python -m kumo.sizer" + (f" --spec {args.spec}" if args.spec else "")
                outputs.add(target, sizes_text(spec, chosen, command))
                outputs.commit()
    except (SpecError, EffortError, OutputError) as error:
        fail(error)
    sys.stdout.write(text)
    if target:
        print(f"sizer: {target}")


if __name__ == "__main__":
    main()
