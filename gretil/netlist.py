# ---------------------------------------------------------------------------
# netlist.py    SPICE reader and the project's circuit rules
# ---------------------------------------------------------------------------

import dataclasses
import re
from pathlib import Path

KIT_DEVICES = {
    "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__res_high_po",
    "sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2",
}
JUNCTIONS = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    """The file can't be read as the project's SPICE."""


@dataclasses.dataclass
class Element:
    name: str
    nodes: list
    model: str
    params: dict
    line: int


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list = dataclasses.field(default_factory=list)


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def _logical_lines(text):
    """(line number, text) with comments dropped and continuations joined."""
    joined = []
    for number, raw in enumerate(text.split("\n"), 1):
        line = re.sub(r"\s[;$].*$", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
        else:
            joined.append((number, line))
    return joined


def parse(text):
    """{lower-case name: Subcircuit} of every .subckt in the text."""
    found, inside = {}, None
    for number, line in _logical_lines(text):
        words = re.sub(r"\s*=\s*", "=", line).split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside:
                raise NetlistError(f"line {number}: .subckt inside {inside.name}")
            if len(words) < 2:
                raise NetlistError(f"line {number}: .subckt with no name")
            inside = Subcircuit(words[1], [word for word in words[2:] if "=" not in word])
        elif keyword == ".ends":
            if not inside:
                raise NetlistError(f"line {number}: .ends with no .subckt")
            found[inside.name.lower()] = inside
            inside = None
        elif inside and not keyword.startswith("."):
            positional = [word for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if not positional:
                raise NetlistError(f"line {number}: element {words[0]} has no nodes")
            if keyword[0] == "x":
                inside.elements.append(Element(words[0], positional[:-1], positional[-1].lower(), params, number))
            else:
                inside.elements.append(Element(words[0], positional, "", params, number))
    if inside:
        raise NetlistError(f"the file ends inside .subckt {inside.name}")
    return found


def read(path):
    return parse(Path(path).read_text())


# ---------------------------------------------------------------------------
# Rules
# ---------------------------------------------------------------------------

def problems(subcircuit, own):
    """What breaks the rules of a leaf block. own holds the project's subcircuit names."""
    found = []
    for element in subcircuit.elements:
        where = f"{subcircuit.name} line {element.line}: {element.name}"
        if not element.model:
            found.append(f"{where} is an ideal element")
        elif element.model in own:
            if "m" in element.params:
                found.append(f"{where} puts m= on the project's own {element.model}")
        elif element.model not in KIT_DEVICES:
            found.append(f"{where} uses {element.model}, which is no kit device of this design")
        elif "fet" in element.model:
            missing = [key for key in JUNCTIONS if key not in element.params]
            if missing:
                found.append(f"{where} has no {', '.join(missing)}")
    return found
