import os
import re
import subprocess
from pathlib import Path

import numpy as np

from mixdac.post import RecordError, check_operating_point

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
CIRCUITS = ROOT / "circuits"
TIME_LIMIT = 1800

_INCLUDE = re.compile(r"""^\.include\s+["']?([^"'\s]+)["']?\s*$""", re.IGNORECASE)
_SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
_DEVICE = re.compile(r"sky130_fd_pr__\w+", re.IGNORECASE)
_OWN_CORNER = re.compile(r"^\s*(\.lib\s|\.param\s+vdd\s*=)", re.IGNORECASE)
_SIM_ARGS = re.compile(r'(sim_args\s*=\s*\[\s*")([^"]+)(")', re.IGNORECASE)

# lines that make a run worthless, beside the operating point's fallback
_ERRORS = re.compile(
    r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|doanalyses|"
    r"unable to open|no such vector|could not find|unknown subckt|undefined parameter|"
    r"is not a valid .* line|too (few|many) parameters for subcircuit",
    re.IGNORECASE | re.MULTILINE)
_FAILED_MEASURE = re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+\S+.*\bfailed\b", re.IGNORECASE | re.MULTILINE)


class SpiceError(RecordError):
    pass


def _joined(text):
    """Lines with continuations folded in and comments left out."""
    lines = []
    for line in text.splitlines():
        stripped = re.sub(r"\s(;|\$\s).*", "", line).strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    return lines


def subcircuits(text):
    """{lower-case name: (name, text)} of every .subckt block."""
    found = {}
    block = None
    for line in text.splitlines():
        start = _SUBCKT.match(line.strip())
        if start and block is None:
            block = [start[1], [line]]
        elif block is not None:
            block[1].append(line)
            if line.strip().lower().startswith(".ends"):
                found[block[0].lower()] = (block[0], "\n".join(block[1]))
                block = None
    if block is not None:
        raise SpiceError(f".subckt {block[0]} has no .ends")
    return found


def used_subcircuits(text):
    """Names of the subcircuits that the instance lines of text call."""
    used = set()
    for line in _joined(text):
        if line[0] in "xX":
            words = [word for word in line.split() if "=" not in word]
            if len(words) > 1 and not _DEVICE.fullmatch(words[-1]):
                used.add(words[-1].lower())
    return used


def _expand(path, root, inside, lines):
    """Lines of a bench file with bench files that it includes read in.

    The circuits that an included bench file pulls in are left out, because
    the netlist of the configuration's cells stands for them.
    """
    for line in path.read_text().splitlines():
        match = _INCLUDE.match(line.strip())
        if not match:
            lines.append(line)
            continue
        name = match[1]
        if name.startswith("$"):
            lines.append(line)
            continue
        target = (path.parent / name).resolve()
        if target.parent == CIRCUITS.resolve() or target.parent == (root / "circuits").resolve():
            if inside:
                continue
            lines.append(f'.include "{target}"')
        elif target.is_file():
            _expand(target, root, True, lines)
        else:
            raise SpiceError(f"{path} includes {name}, which is missing")
    return lines


def write_deck(template, directory, header, netlist, root=ROOT, circuits=CIRCUITS, replace=None):
    """Write a template from benches/ as a deck that ngspice runs in directory.

    Subcircuits that neither the netlist nor the deck defines (the clock buffer
    and last stages beside a cell's own subcircuit) are copied from circuits/.
    """
    template, directory = Path(template), Path(directory)
    for path, what in ((header, "SIGNOFF_HEADER"), (netlist, "SIGNOFF_NETLIST")):
        if not path or not Path(path).is_file():
            raise SpiceError(f"{what} ({path}) is not a file")
    if not template.is_file():
        raise SpiceError(f"deck template {template} is missing")

    text = "\n".join(_expand(template, Path(root), False, []))
    if "$SIGNOFF_HEADER" not in text:
        # a plain deck, as signoff runs it: the header brings the models and vdd
        title, *rest = text.splitlines()
        rest = [line for line in rest if not _OWN_CORNER.match(line)]
        text = "\n".join([title, '.include "$SIGNOFF_HEADER"', '.include "$SIGNOFF_NETLIST"'] + rest)
    text = text.replace("$SIGNOFF_HEADER", str(Path(header).resolve()))
    text = text.replace("$SIGNOFF_NETLIST", str(Path(netlist).resolve()))
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(Path(root).resolve()), text)
    for name, value in (replace or {}).items():
        if name not in text:
            raise SpiceError(f"{template.name} has no {name} to replace")
        text = text.replace(name, value)
    text = _linked_cosim(text, directory)

    defined = dict(subcircuits(Path(netlist).read_text()))
    included = [Path(m[1]) for m in (_INCLUDE.match(line.strip()) for line in text.splitlines()) if m]
    for path in included:
        if path.resolve() in (Path(header).resolve(), Path(netlist).resolve()):
            continue
        for key, (name, _) in subcircuits(path.read_text()).items():
            if key in defined:
                raise SpiceError(f"{name} is defined both by the netlist and by {path.name}")
            defined[key] = (name, "")
    defined.update(subcircuits(text))

    library = {}
    for path in sorted(Path(circuits).glob("*.spice")):
        library.update(subcircuits(path.read_text()))
    added = []
    wanted = used_subcircuits(text) | {key for path in included for key in used_subcircuits(path.read_text())}
    wanted |= {key for _, body in defined.values() for key in used_subcircuits(body)}
    while missing := sorted(wanted - set(defined)):
        for key in missing:
            if key not in library:
                raise SpiceError(f"no definition of subcircuit {key} in the netlist, the deck or {circuits}")
            defined[key] = library[key]
            added.append(library[key][1])
            wanted |= used_subcircuits(library[key][1])

    lines = text.splitlines()
    body = lines[:1] + ["* subcircuits from circuits/ that the netlist lacks"] + added + lines[1:] if added else lines
    directory.mkdir(parents=True, exist_ok=True)
    deck = directory / template.name
    deck.write_text("\n".join(body) + "\n")
    return deck


def _linked_cosim(text, directory):
    """ngspice lowers the case of a path in sim_args, so the file is linked into the run folder."""

    def link(match):
        target = Path(match[2])
        if not target.is_absolute():
            return match[0]
        place = Path(directory) / f"cosim_{target.name}"
        Path(directory).mkdir(parents=True, exist_ok=True)
        if place.is_symlink() or place.exists():
            place.unlink()
        place.symlink_to(target)
        return f"{match[1]}./{place.name}{match[3]}"

    return _SIM_ARGS.sub(link, text)


def check_log(text, name="ngspice"):
    """Fail on an error, a failed measurement or a transient operating point."""
    if not text.strip():
        raise SpiceError(f"{name}: the log is empty")
    error = _ERRORS.search(text)
    if error:
        line = text[text.rfind("\n", 0, error.start()) + 1:text.find("\n", error.start())]
        raise SpiceError(f"{name}: {line.strip()}")
    failed = _FAILED_MEASURE.search(text)
    if failed:
        raise SpiceError(f"{name}: a measurement failed ({failed[0].strip()})")
    try:
        check_operating_point(text)
    except RecordError as error:
        raise SpiceError(f"{name}: {error}") from None
    if not re.search(r"Doing analysis|No\. of Data Rows", text):
        raise SpiceError(f"{name}: the log shows no analysis")


def run(deck, directory, time_limit=TIME_LIMIT):
    """Run a deck with ngspice -b in directory and check its log; return the log's text."""
    deck, directory = Path(deck), Path(directory)
    log = directory / (deck.stem + ".log")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        with open(log, "w") as handle:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, stdout=handle,
                                  stderr=subprocess.STDOUT, env=environment, timeout=time_limit)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{deck.name} ran past {time_limit} s") from None
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise SpiceError(f"{deck.name}: ngspice exited with {done.returncode}; see {log}")
    check_log(text, deck.name)
    return text


def read_table(path, columns):
    """Columns of a wrdata table with a header line of names, such as an ac record."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path} is missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise SpiceError(f"{path} holds fewer than two rows")
    names = lines[0].split()
    missing = [name for name in columns if name not in names]
    if missing:
        raise SpiceError(f"{path} has no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if len(tokens) != len(names):
            raise SpiceError(f"{path} line {number} has {len(tokens)} values, expected {len(names)}")
        try:
            rows.append([float(token) for token in tokens])
        except ValueError:
            raise SpiceError(f"{path} line {number} holds a value that is not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"{path} holds a non-finite value")
    return {name: data[:, names.index(name)] for name in columns}
