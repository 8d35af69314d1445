# ----------------------------------------------------------------------------
# allowance.py    Trial netlists from the extraction of their centre
# ----------------------------------------------------------------------------

import math
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .. import circuit, layout, netlist, project, topology
from .margins import SearchError
from .space import CELL, FORM, area_of

CONFIG = project.default("signoff/latch_sa.toml")


def drawn_width(role, sizes):
    return sizes[role]["w"] / 2 if role in layout.TWO_FINGER else sizes[role]["w"]


def scaled_junction(area, perimeter, old, new):
    """Area and perimeter of a diffusion whose extent across the gate goes from old to new.

    The diffusion's length along the channel stays, so its area scales with
    the width, and its perimeter keeps its ends and counts each side of the
    width as often as before.
    """
    if area <= 0:
        return area, perimeter
    length = area / old
    sides = max(0.0, (perimeter - 2 * length) / old)
    return length * new, sides * new + 2 * length


def resized(extracted_text, sizes, height_ratio=1.0):
    """The extracted netlist with every transistor of a role at the trial's sizes.

    Its wiring stands as the allowance of the trial's layout. A resistor that
    ends on a transistor's drain or source is mostly that terminal's contacts
    and diffusion, so it scales inversely with the drawn width (as a geometric
    mean where it joins several terminals). Every capacitor scales with the
    block's height, since the S and SB columns carry most of the wiring.
    Dummies keep the sizes that they were drawn with.
    """
    body = circuit.subcircuit(extracted_text, CELL)
    roles = {}
    for role, fingers in topology.assign(FORM, circuit.transistors(body)).items():
        for device in fingers:
            roles[device.name] = role

    replaced, terminals = {}, {}
    for first, last, statement in circuit.spans(extracted_text):
        kind = statement[0].lower()
        if kind == "x":
            device = circuit.transistor(first, statement)
            if device is None or device.name not in roles:
                continue
            role = roles[device.name]
            width, length = drawn_width(role, sizes), sizes[role]["l"]
            for node in (device.drain, device.source):
                terminals.setdefault(node.lower(), []).append(device.w / width)
            tokens = statement.split()
            values = circuit.parameters(tokens, f"line {first}")
            junctions = {}
            for area, perimeter in (("ad", "pd"), ("as", "ps")):
                if area in values and perimeter in values:
                    junctions[area], junctions[perimeter] = scaled_junction(
                        circuit.number(values[area]), circuit.number(values[perimeter]), device.w, width)
            kept = [token for token in tokens if token.split("=")[0].lower() not in {"w", "l", *junctions}]
            kept += [f"w={width:g}", f"l={length:g}"] + [f"{key}={value:.6g}" for key, value in junctions.items()]
            replaced[first] = (last, kept)
        elif kind == "c":
            tokens = statement.split()
            if len(tokens) < 4:
                raise circuit.NetlistError(f"line {first}: capacitor {tokens[0]} needs two nodes and a value")
            tokens[3] = f"{circuit.number(tokens[3], f'line {first}') * height_ratio:.6g}"
            replaced[first] = (last, tokens)
        elif kind == "r":
            replaced[first] = (last, statement.split())

    # resistors on terminals, once every terminal is known
    for first, (last, tokens) in replaced.items():
        if tokens[0][0].lower() != "r":
            continue
        if len(tokens) < 4:
            raise circuit.NetlistError(f"line {first}: resistor {tokens[0]} needs two nodes and a value")
        factors = [factor for node in tokens[1:3] for factor in terminals.get(node.lower(), [])]
        if factors:
            tokens[3] = f"{circuit.number(tokens[3], f'line {first}') * math.prod(factors) ** (1 / len(factors)):.6g}"

    return circuit.rewritten(extracted_text, {first: (last, [" ".join(tokens)])
                                              for first, (last, tokens) in replaced.items()})


# ----------------------------------------------------------------------------
# Centres
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Centre:
    """A sizing drawn and extracted, whose wiring its trials share."""
    number: int
    sized:  dict
    text:   str       # extracted netlist
    height: float     # um of its floorplan

    def netlist(self, sized):
        """The centre's extraction at the sizes of sized, its wiring scaled with the block's height."""
        return resized(self.text, sized["devices"], area_of(sized)[2] / self.height)


def extract(sized, folder, config=CONFIG):
    """Extracted netlist text of a sizing, drawn into folder and extracted there by signoff extract."""
    folder = Path(folder)
    gds, cells = folder / "gds", folder / "cells"
    for made in (gds, cells):
        made.mkdir(parents=True, exist_ok=True)
    layout.write_gds(sized, gds / f"{CELL}.gds")
    (cells / f"{CELL}.spice").write_text(netlist.render(sized, CELL, sizing_path=f"centre of {project.shown(folder)}"))
    command = ["signoff", "extract", str(config), "-D", f"gds={gds.resolve()}", "-D", f"cells={cells.resolve()}",
               "-j", "1",
               "--out", str(folder / "extract-log"), "--to", str(folder / "extracted")]
    log = folder / "extract.log"
    try:
        with open(log, "w") as stream:
            done = subprocess.run(command, cwd=project.ROOT, stdout=stream, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise SearchError("signoff is not on the PATH, so no centre can be extracted") from None
    extracted = folder / "extracted" / f"{CELL}.spice"
    if done.returncode != 0 or not extracted.is_file():
        raise SearchError(f"signoff extract of {folder} exited with {done.returncode}; see {log}")
    return extracted.read_text()


def centre(number, sized, folder, config=CONFIG):
    text = extract(sized, folder, config)
    return Centre(number, sized, text, area_of(sized)[2])
