import pathlib
import re
from dataclasses import dataclass

from kumo.char.runner import spice_number
from kumo.topology import CELLS

KIT_OF = {"kumo_inv_1": "sg13g2_inv_1", "kumo_nand2_1": "sg13g2_nand2_1",
          "kumo_nand4f_1": "sg13g2_nand4_1", "kumo_nor2_1": "sg13g2_nor2_1"}
KIT_OUTPUT = "Y"
SUPPLIES = ("VDD", "VSS")

PARAMETER = re.compile(r"([A-Za-z_]\w*)=(.*)")


class NetlistError(ValueError):
    """A netlist, LEF or cell function that the benches cannot use, named in one line."""


@dataclass(frozen=True)
class Element:
    name: str
    nodes: tuple
    model: str                    # of an X line; empty for R and C
    value: float                  # of an R or C line; None for X
    parameters: tuple             # (name, value)
    number: int                   # of its first line in the file


@dataclass(frozen=True)
class Netlist:
    cell: str
    path: pathlib.Path
    ports: tuple
    inputs: tuple
    output: str
    function: str                 # Verilog expression of the output
    body: tuple                   # the lines between .subckt and .ends, continuation lines joined
    elements: tuple               # Element of each line of the body

    @property
    def capacitors(self):
        return tuple(element for element in self.elements if element.name[0] in "cC")


# FILE READING

@dataclass(frozen=True)
class Card:
    words: tuple                  # (line number, word)
    lines: dict                   # line number to the line as written

    @property
    def number(self):
        return self.words[0][0]

    @property
    def text(self):
        return " ".join(line.strip().lstrip("+").strip() for line in self.lines.values())


def refuse(path, card, number, why):
    raise NetlistError(f"{why} on line {number} of {path}: {card.lines[number].strip()!r}")


def file_cards(path):
    try:
        text = pathlib.Path(path).read_text(errors="replace")
    except FileNotFoundError:
        raise NetlistError(f"no netlist {path}") from None
    except OSError as error:
        raise NetlistError(f"{path}: cannot read it ({error.strerror})") from None
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        words = tuple((number, word) for word in stripped.lstrip("+").split())
        if stripped.startswith("+"):
            if not found:
                raise NetlistError(f"a continuation line with no line before it on line {number} of {path}: "
                                   f"{stripped!r}")
            found[-1] = Card(found[-1].words + words, {**found[-1].lines, number: line})
        else:
            found.append(Card(words, {number: line}))
    return found


def names(path, card, words):
    """Node, port and model names, none with a comma, which ngspice reads as a space."""
    for number, word in words:
        if "," in word:
            refuse(path, card, number, f"{word!r} holds a comma, which ngspice reads as a space")
    return tuple(word for _, word in words)


def parameters(path, card, words):
    values = []
    for number, word in words:
        found = PARAMETER.fullmatch(word)
        if not found:
            refuse(path, card, number, f"{word!r} is no name=value parameter")
        try:
            values.append((found.group(1).lower(), spice_number(found.group(2))))
        except ValueError as error:
            refuse(path, card, number, str(error))
    return tuple(values)


def element(path, card):
    """An X device with its name=value parameters, or an R or C with its value and any parameters."""
    words = card.words
    name = words[0][1]
    if name[0] in "xX":
        head = next((index for index, (_, word) in enumerate(words) if "=" in word), len(words))
        if head < 3:
            refuse(path, card, card.number, "an X line needs nodes and a model before its parameters")
        return Element(name, names(path, card, words[1:head - 1]), names(path, card, words[head - 1:head])[0], None,
                       parameters(path, card, words[head:]), card.number)
    if len(words) < 4 or any("=" in word for _, word in words[1:4]):
        refuse(path, card, card.number, f"{name} needs two nodes and a value")
    try:
        value = spice_number(words[3][1])
    except ValueError as error:
        refuse(path, card, words[3][0], str(error))
    return Element(name, names(path, card, words[1:3]), "", value, parameters(path, card, words[4:]), card.number)


def subcircuits(path):
    """Every .subckt of a file by its name in lower case, as (ports, body, elements).

    Every line is read, whichever .subckt is wanted, since ngspice reads the whole file. A card that
    the extraction does not write is refused with its file and line, as is a value that is not a
    SPICE number: ngspice would read 1,1123e-16 or 1.1123a-16 as some other number and carry on.
    """
    path = pathlib.Path(path)
    found = {}
    opened = None                 # the .subckt card being read
    for card in file_cards(path):
        keyword = card.words[0][1].lower()
        if keyword == ".subckt":
            if opened is not None:
                refuse(path, card, card.number, f".subckt inside .subckt {name}")
            if len(card.words) < 2 or "=" in card.words[1][1]:
                refuse(path, card, card.number, ".subckt without a name")
            parameters(path, card, [(number, word) for number, word in card.words[2:] if "=" in word])
            opened, name = card, card.words[1][1]
            ports = names(path, card, [(number, word) for number, word in card.words[2:] if "=" not in word])
            body, elements = [], []
        elif keyword == ".ends":
            if opened is None:
                refuse(path, card, card.number, ".ends without a .subckt")
            if len(card.words) > 1 and card.words[1][1].lower() != name.lower():
                refuse(path, card, card.number, f"it ends {card.words[1][1]}, but the open .subckt is {name}")
            found[name.lower()] = (ports, tuple(body), tuple(elements))
            opened = None
        elif keyword == ".global":
            continue
        elif opened is None:
            refuse(path, card, card.number, "a line outside any .subckt")
        elif keyword[0] in "xrc":
            body.append(card.text)
            elements.append(element(path, card))
        else:
            refuse(path, card, card.number, "not a line that signoff extract writes")
    if opened is not None:
        raise NetlistError(f".subckt {name} on line {opened.number} of {path} has no .ends")
    return found


# NETLISTS

def counterpart(cell):
    """Our cell that a kit cell stands beside, whose function and inputs it shares."""
    for ours, theirs in KIT_OF.items():
        if theirs == cell:
            return CELLS[ours]
    return None


def subckt(path, cell):
    """Port order, body and elements of one .subckt of a file whose every line reads."""
    found = subcircuits(path).get(cell.lower())
    if found is None:
        raise NetlistError(f"{path} has no .subckt {cell}")
    return found


def read_netlist(path, cell, logic=None):
    """A cell's netlist with its pins and function: ours from the topology table, or `logic` (a
    topology Cell) for a cell of neither; a kit cell takes its function from our counterpart and its
    inputs from its ports."""
    ports, body, elements = subckt(path, cell)
    if logic is None and cell in CELLS:
        logic = CELLS[cell]
    if logic is not None:
        inputs, output, function = logic.inputs, logic.output, logic.function
    else:
        ours = counterpart(cell)
        if ours is None:
            raise NetlistError(f"{cell}: neither in the topology table nor the kit's counterpart of one of ours")
        inputs = tuple(port for port in ports if port not in (KIT_OUTPUT, *SUPPLIES))
        output, function = KIT_OUTPUT, ours.function
        if sorted(inputs) != sorted(ours.inputs):
            raise NetlistError(f"{path}: {cell} has inputs {' '.join(inputs)}, "
                               f"not those of {ours.name} ({' '.join(ours.inputs)})")
    expected = {*inputs, *SUPPLIES} | ({output} if logic is None or logic.output_port else set())
    if set(ports) != expected:
        raise NetlistError(f"{path}: .subckt {cell} has ports {' '.join(ports)}, not {' '.join(sorted(expected))}")
    return Netlist(cell, pathlib.Path(path), ports, tuple(inputs), output, function, body, elements)


def lef_area(path, cell):
    """Width times height of the MACRO's SIZE, in um2."""
    try:
        lines = pathlib.Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read it ({error.strerror or error})") from None
    inside = False
    for line in lines:
        words = line.replace(";", " ").split()
        if words[:1] == ["MACRO"]:
            inside = words[1:2] == [cell]
        elif inside and words[:1] == ["SIZE"]:
            try:
                if len(words) != 4 or words[2] != "BY":
                    raise ValueError
                return float(words[1]) * float(words[3])
            except ValueError:
                raise NetlistError(f"{path}: cannot read the SIZE of {cell}: {line.strip()!r}") from None
    raise NetlistError(f"{path} has no SIZE for MACRO {cell}")


# LOGIC

def evaluate(function, values):
    """A Verilog expression of ~ & ^ | over 0 and 1; Python's bitwise operators bind the same way."""
    if not re.fullmatch(r"[\w\s~&|^()]+", function) or set(re.findall(r"[A-Za-z_]\w*", function)) - set(values):
        raise NetlistError(f"cannot evaluate the function {function!r}")
    return eval(function, {"__builtins__": {}}, dict(values)) & 1


def state_name(netlist, values):
    return "&".join(name if values[name] else f"!{name}" for name in netlist.inputs)
