import math
from dataclasses import dataclass

from kumo.effort import PINS, EffortError, Gate, size


@dataclass(frozen=True)
class Stage:
    gate: str
    branching: int = 1      # copies of this gate on the net that drives it


@dataclass(frozen=True)
class Design:
    number: int
    stages: tuple

    @property
    def name(self):
        return ";".join(stage.gate.upper() for stage in self.stages)

    @property
    def branching(self):
        return math.prod(stage.branching for stage in self.stages)


def design(number, *stages):
    return Design(number, tuple(Stage(*stage) if isinstance(stage, tuple) else Stage(stage) for stage in stages))


# The note's eight 4:16 decoders. An address line feeds 8 NAND4s; in the NAND2 designs it feeds 2
# predecoding NAND2s, and each predecoded line 4 NAND2s of the second level.
DESIGNS = (
    design(1, ("nand4", 8), "inv"),
    design(2, "inv", ("nand4", 8), "inv"),
    design(3, "inv", ("nand4", 8), "inv", "inv"),
    design(4, ("nand2", 2), "inv", ("nand2", 4), "inv"),
    design(5, "inv", ("nand2", 2), "inv", ("nand2", 4), "inv"),
    design(6, ("nand2", 2), "inv", ("nand2", 4), "inv", "inv", "inv"),
    design(7, "inv", ("nand2", 2), "inv", ("nand2", 4), "inv", "inv", "inv"),
    design(8, ("nand2", 2), "inv", ("nand2", 4), "inv", "inv", "inv", "inv", "inv"),
)
ADDRESS_BITS = 4


def design_named(name):
    for candidate in DESIGNS:
        if candidate.name == name:
            return candidate
    raise EffortError(f"design {name!r} is none of {', '.join(item.name for item in DESIGNS)}")


def tree(design, bits=ADDRESS_BITS):
    """The gates of one word's decoder: every input of a gate has its own copy of the stages before it.

    Input A of each gate takes the highest address bits, so the late bit 3 reaches the favoured input.
    """
    def build(position, group):
        stage = design.stages[position]
        pins = PINS[stage.gate]
        if len(group) % len(pins):
            raise EffortError(f"{design.name}: {len(group)} address bits do not split over the "
                              f"{len(pins)} inputs of {stage.gate}")
        share = len(group) // len(pins)
        parts = [group[place * share:(place + 1) * share] for place in range(len(pins))]
        if position == 0:
            if share != 1:
                raise EffortError(f"{design.name}: its first gate decodes {len(pins)} of the {len(group)} "
                                  f"address bits")
            return Gate(stage.gate, stage.branching, tuple(part[0] for part in parts))
        return Gate(stage.gate, stage.branching, tuple(build(position - 1, part) for part in parts))
    return build(len(design.stages) - 1, tuple(reversed(range(bits))))


def sized(design, table, load, limit, lags=None):
    return size(tree(design), table, load, limit, lags)
