# ----------------------------------------------------------------------------
# spice.py    Batch ngspice runs in run folders of their own
# ----------------------------------------------------------------------------

import functools
import os
import re
import shutil
import subprocess
from pathlib import Path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
LIBRARY   = "sky130A/libs.tech/combined/sky130.lib.spice"

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|Timestep too small|simulation\(s\) aborted|"
                   r"Unable to open input file|^Too (few|many) parameters for subcircuit|no such vector")
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
set numdgt=10
"""


class SimulationError(RuntimeError):
    pass


def kit_library(relative=LIBRARY):
    """The model library at relative under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set, so the kit's models can't be found")
    library = Path(root, relative)
    if not library.is_file():
        raise SimulationError(f"no model library at {library}")
    return library


@functools.lru_cache(maxsize=None)
def kit_section(section, relative=LIBRARY):
    """One section of the kit's model library as its own lines, with absolute includes.

    ngspice answers a .lib reference by reading every section of the library,
    which costs about 5 s a start against 0.3 s for the one section's lines.
    """
    library = kit_library(relative)
    lines, inside = [], False
    for line in library.read_text().splitlines():
        words = line.split()
        if words[:2] == [".lib", section]:
            inside = True
        elif inside and words[:1] == [".endl"]:
            return "\n".join(lines) + "\n"
        elif inside:
            included = re.match(r"(?i)^\.include\s+[\"']?([^\"'\s]+)", line)
            lines.append(f".include {library.parent / included[1]}" if included else line)
    raise SimulationError(f"{library}: no section {section} closed by .endl")


def header(process, vdd, temp, params=None, seed=None):
    """Model section, temperature and parameters; a seed selects one mismatch sample."""
    if process not in PROCESSES:
        raise SimulationError(f"unknown process corner {process!r}")
    section = process + ("_mm" if seed is not None else "")
    lines = [kit_section(section).rstrip("\n"),
             f".option seed={seed if seed is not None else 1}",
             f".temp {temp}",
             f".param vdd={vdd}"]
    lines += [f".param {name}={value}" for name, value in (params or {}).items()]
    return "\n".join(lines) + "\n"


def workers():
    """ngspice runs at once: one for each core that this process may use."""
    return max(1, len(os.sched_getaffinity(0)))


def failed_measures(text):
    return {(match[1] or match[2]).lower() for match in map(FAILED_MEASURE.match, text.splitlines()) if match}


def run(deck, folder, name="run", may_fail=()):
    """Run one deck in folder; returns the log text, or raises naming the deck and its log.

    A failed measure raises too, unless its name is in may_fail.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path, log = folder / f"{name}.sp", folder / f"{name}.log"
    path.write_text(deck)
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")

    # ngspice runs without a time-out, because a loaded machine must not decide
    # a result. Every analysis ends on its own counted steps.
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    text = done.stdout + done.stderr
    log.write_text(text)
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line) and not FAILED_MEASURE.match(line)]
    allowed = {measure.lower() for measure in may_fail}
    errors += [f"measure {measure} failed" for measure in sorted(failed_measures(text) - allowed)]
    if done.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit code {done.returncode}"
        raise SimulationError(f"{path}: {reason}; see {log}")
    return text


def values(text):
    """{name: last value} of the lines 'name = number'; a measure that failed is left out."""
    failed = failed_measures(text)
    found = {}
    for match in filter(None, map(VALUE.match, text.splitlines())):
        found[match[1].lower()] = float(match[2])
    return {name: value for name, value in found.items() if name not in failed}


def bench_body(bench):
    """A bench deck's text without its .end, with its includes made absolute."""
    bench = Path(bench).resolve()
    body = bench.read_text()
    body = re.sub(r"(?im)^\.end\s*$", "", body)
    return re.sub(r"(?im)^(\.include\s+)(?![/$])(\S+)", lambda match: f"{match[1]}{bench.parent / match[2]}", body)


def bench_deck(bench, cells, process="tt", vdd=1.8, temp=27, params=None, seed=None):
    """A bench deck with the kit header first, the cells included and the corner's parameters last."""
    bench = Path(bench).resolve()
    body = bench_body(bench)
    overrides = {"vdd": vdd, **(params or {})}
    tail = "\n".join(f".param {name}={value}" for name, value in overrides.items())
    return (f"* {bench.stem} at {process} {vdd} V {temp} C\n"
            f"{header(process, vdd, temp, seed=seed)}"
            f".include {Path(cells).resolve()}\n{body}\n{tail}\n.end\n")


def read_raw(path):
    """{vector name: array} of a binary ngspice raw file with real data and one plot."""
    import numpy

    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise SimulationError(f"{path}: can't be read ({error})") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SimulationError(f"{path}: not a binary ngspice raw file")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    for line in header:
        key, _, value = line.partition(":")
        fields.setdefault(key.strip(), value.strip())
    if "complex" in fields.get("Flags", ""):
        raise SimulationError(f"{path}: holds complex data, where real data is read")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        start = header.index("Variables:") + 1
        names = [header[start + index].split()[1].lower() for index in range(count)]

        # ngspice wraps a saved device value by its unit, i(@m...[id]), v(@m...[vth]).
        names = [re.sub(r"^[iv]\((@.*)\)$", r"\1", name) for name in names]
    except (KeyError, ValueError, IndexError):
        raise SimulationError(f"{path}: garbled raw file header") from None
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise SimulationError(f"{path}: holds {len(body)} bytes of data where {8 * count * points} are needed")
    table = numpy.frombuffer(body, dtype="<f8").reshape(points, count)
    return {name: table[:, index].copy() for index, name in enumerate(names)}
