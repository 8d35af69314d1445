# ----------------------------------------------------------------------------
# circuit.py    Transistors and capacitors of a SPICE netlist
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass

KIT_PREFIX = "sky130_fd_pr__"
POLARITY   = {"nfet_01v8": "n", "pfet_01v8": "p"}

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*$", re.I)


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Transistor:
    name:   str
    kind:   str     # nfet_01v8 or pfet_01v8
    drain:  str
    gate:   str
    source: str
    bulk:   str
    w:      float   # um
    l:      float   # um
    line:   int

    @property
    def polarity(self):
        return POLARITY[self.kind]

    def nets(self):
        return tuple(map(net_of, (self.drain, self.gate, self.source, self.bulk)))


@dataclass(frozen=True)
class Capacitor:
    name:   str
    first:  str
    second: str
    farads: float


@dataclass(frozen=True)
class Resistor:
    name:   str
    first:  str
    second: str
    ohms:   float


def number(text, where="value"):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"{where}: {text!r} is not a number")
    return float(match[1]) * SUFFIX.get((match[2] or "").lower(), 1.0)


def net_of(node):
    """The net of a node; an extracted net's other pieces are NET__*."""
    return node.split("__")[0].lower()


def logical_lines(text):
    """(first line number, text) of each statement, with continuations joined and comments dropped."""
    return [(first, statement) for first, last, statement in spans(text)]


def spans(text):
    """(first line, last line, joined text) of each statement, lines counted from 1."""
    found = []
    for line_number, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise NetlistError(f"line {line_number}: continuation with nothing before it")
            first, _, statement = found[-1]
            found[-1] = (first, line_number, statement + " " + line[1:].strip())
        else:
            found.append((line_number, line_number, line.strip()))
    return found


def parameters(tokens, where):
    found = {}
    for token in tokens:
        if "=" not in token:
            continue
        key, value = token.split("=", 1)
        found[key.lower()] = value
    return found


def transistor(line_number, statement):
    """The kit transistor of an X statement, None for another subcircuit, NetlistError when garbled."""
    tokens = statement.replace(" = ", "=").split()
    where = f"line {line_number}"
    models = [token for token in tokens[1:] if token.lower().startswith(KIT_PREFIX)]
    if not models:
        return None
    model = models[0]
    kind = model[len(KIT_PREFIX):].lower()
    if "fet" not in kind:
        return None
    if kind not in POLARITY:
        raise NetlistError(f"{where}: {model} is a transistor the tool has no table for")
    nodes = tokens[1:tokens.index(model)]
    if len(nodes) != 4:
        raise NetlistError(f"{where}: {tokens[0]} needs drain, gate, source and bulk, not {len(nodes)} nodes")
    found = parameters(tokens[tokens.index(model) + 1:], where)
    for key in ("w", "l"):
        if key not in found:
            raise NetlistError(f"{where}: {tokens[0]} has no {key}")
        if "{" in found[key]:
            raise NetlistError(f"{where}: {tokens[0]} gives {key} as an expression")
    if "m" in found or "mult" in found:
        raise NetlistError(f"{where}: {tokens[0]} carries a multiplier, which the tool does not read")
    return Transistor(name=tokens[0], kind=kind, drain=nodes[0], gate=nodes[1], source=nodes[2], bulk=nodes[3],
                      w=number(found["w"], where), l=number(found["l"], where), line=line_number)


def rewritten(text, replaced):
    """text with statements replaced: {first line: (last line, [new lines])}, lines counted from 1.

    Comment lines inside a replaced statement are kept ahead of its new lines.
    """
    lines = text.splitlines()
    out, index = [], 0
    while index < len(lines):
        number = index + 1
        if number in replaced:
            last, new = replaced[number]
            out += [line for line in lines[index + 1:last] if not line.startswith("+")]
            out += new
            index = last
        else:
            out.append(lines[index])
            index += 1
    return "\n".join(out) + "\n"


def transistors(text):
    found = []
    for line_number, statement in logical_lines(text):
        if statement[0] in "xX":
            device = transistor(line_number, statement)
            if device is not None:
                found.append(device)
    return found


def two_terminal(text, letter, word, build):
    found = []
    for line_number, statement in logical_lines(text):
        if statement[0].lower() != letter:
            continue
        tokens = statement.split()
        if len(tokens) < 4:
            raise NetlistError(f"line {line_number}: {word} {tokens[0]} needs two nodes and a value")
        found.append(build(tokens[0], tokens[1], tokens[2], number(tokens[3], f"line {line_number}")))
    return found


def capacitors(text):
    return two_terminal(text, "c", "capacitor", Capacitor)


def resistors(text):
    return two_terminal(text, "r", "resistor", Resistor)


def subcircuit(text, cell):
    """The body of .subckt cell, as text; NetlistError when it is missing or not closed."""
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if line.split()[:2] and line.split()[0].lower() == ".subckt" and line.split()[1:2] == [cell]), None)
    if start is None:
        raise NetlistError(f"no .subckt {cell}")
    for index in range(start + 1, len(lines)):
        if lines[index].strip().lower().startswith(".ends"):
            return "\n".join(lines[start:index + 1]) + "\n"
    raise NetlistError(f".subckt {cell} has no .ends")


def resistance_between(parts, first, second):
    """Resistance (ohm) between two groups of nodes of one net, each group taken as shorted.

    parts are the resistors of the net. Groups that share a node, or a net
    with no resistors (a schematic), give 0.
    """
    import numpy

    first, second = {node.lower() for node in first}, {node.lower() for node in second}
    if first & second or not parts:
        return 0.0
    nodes = sorted({node.lower() for part in parts for node in (part.first, part.second)} | first | second)

    # Each group is merged into one node, and the second is held at 0 V.
    merged = {node: ("A" if node in first else "B" if node in second else node) for node in nodes}
    links = {}
    for part in parts:
        a, b = merged[part.first.lower()], merged[part.second.lower()]
        links.setdefault(a, set()).add(b)
        links.setdefault(b, set()).add(a)
    reached, frontier = {"A"}, ["A"]
    while frontier:
        for neighbour in links.get(frontier.pop(), ()):
            if neighbour not in reached:
                reached.add(neighbour)
                frontier.append(neighbour)
    if "B" not in reached:
        raise NetlistError(f"the groups {sorted(first)} and {sorted(second)} are not joined by resistors")
    names = sorted(reached - {"B"})
    index = {name: position for position, name in enumerate(names)}
    conductance = numpy.zeros((len(names), len(names)))
    for part in parts:
        a, b = merged[part.first.lower()], merged[part.second.lower()]
        if a == b or a not in reached:
            continue
        if part.ohms <= 0:
            raise NetlistError(f"{part.name} has {part.ohms} ohm")
        g = 1.0 / part.ohms
        for x, y in ((a, b), (b, a)):
            if x != "B":
                conductance[index[x], index[x]] += g
                if y != "B":
                    conductance[index[x], index[y]] -= g
    drive = numpy.zeros(len(names))
    drive[index["A"]] = 1.0
    return float(numpy.linalg.solve(conductance, drive)[index["A"]])
