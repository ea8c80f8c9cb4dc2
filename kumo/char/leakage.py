import itertools
from dataclasses import dataclass

from kumo.char.decks import MeasurementError, deck_start, instance, settled
from kumo.char.extracted import evaluate, state_name
from kumo.char.runner import Run


@dataclass(frozen=True)
class Leakage:
    supply_pA: float              # from the VDD pin
    inputs_pA: float              # into the high inputs

    @property
    def pA(self):
        return self.supply_pA + self.inputs_pA


def states(netlist, legal=""):
    """Every input state that `legal` allows (a Verilog expression; empty allows all), in counting order."""
    found = [dict(zip(netlist.inputs, levels)) for levels in itertools.product((0, 1), repeat=len(netlist.inputs))]
    if legal:
        found = [values for values in found if evaluate(legal, values)]
    if not found:
        raise MeasurementError(f"{netlist.cell}: no input state is legal under {legal!r}")
    return found


def drives_output(netlist):
    """Whether the cell's output is a port; a load's joined drains are an inner node."""
    return netlist.output in netlist.ports


def bits(netlist, values):
    return "".join(str(values[name]) for name in netlist.inputs)


def leakage_deck(netlist, vdd, header, legal=""):
    """One copy for each legal input state on a supply of its own, its high inputs on a second source, so
    that the current from VDD and the gate current into the high inputs are each read alone."""
    lines = deck_start(f"standby leakage of {netlist.cell}", header, netlist, vdd)
    output = drives_output(netlist)
    commands, figures = [], []
    for values in states(netlist, legal):
        key = bits(netlist, values)
        nodes = {name: (f"inputs_{key}" if level else "0") for name, level in values.items()}
        nodes.update({netlist.output: f"y_{key}", "VDD": f"vdd_{key}", "VSS": "0"})
        lines += [f"vsupply_{key} vdd_{key} 0 {vdd:g}", instance(netlist, f"state_{key}", nodes)]
        if output:
            commands += [f"let supply_{key} = -i(vsupply_{key})", f"let out_{key} = v(y_{key})",
                         f"print supply_{key} out_{key}"]
            figures += [f"supply_{key}", f"out_{key}"]
        else:
            commands += [f"let supply_{key} = -i(vsupply_{key})", f"print supply_{key}"]
            figures.append(f"supply_{key}")
        if any(values.values()):
            lines.append(f"vinputs_{key} inputs_{key} 0 {vdd:g}")
            commands += [f"let inputs_{key} = -i(vinputs_{key})", f"print inputs_{key}"]
            figures.append(f"inputs_{key}")
    lines += [".control", "op", *commands, ".endc", ".end", ""]
    return "\n".join(lines), tuple(figures)


def leakage_run(subject, legal=""):
    deck, expected = leakage_deck(subject.netlist, subject.corner.vdd, subject.header, legal)
    return Run(f"{subject.label} leakage", deck, expected)


def leakage_figures(subject, found, legal=""):
    """The Leakage of each legal state; a state with every input low has no input part, and the output is
    checked where it is a port."""
    netlist, vdd = subject.netlist, subject.corner.vdd
    currents = {}
    for values in states(netlist, legal):
        key, state = bits(netlist, values), state_name(netlist, values)
        if drives_output(netlist):
            rail = vdd if evaluate(netlist.function, values) else 0.0
            settled(found[f"out_{key}"], rail, vdd, f"{subject.label}: {netlist.output} at {state}")
        supply, inputs = found[f"supply_{key}"], found[f"inputs_{key}"] if any(values.values()) else 0.0
        if supply <= 0:
            raise MeasurementError(f"{subject.label}: a standby current of {supply:.4g} A at {state} is not drawn "
                                   f"from VDD")
        if inputs < 0:
            raise MeasurementError(f"{subject.label}: an input current of {inputs:.4g} A at {state} flows out of "
                                   f"the high inputs, not into them")
        currents[state] = Leakage(supply * 1e12, inputs * 1e12)
    return currents
