import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

SPICEINIT = ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck")

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
RESCAP = {"typical": "nom", "high": "high", "low": "low"}

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)")
MEASURE_FAILED = re.compile(r"\bmeas(?:ure)?\s+(?:\w+\s+)?(\S+)\s.*\bfailed", re.IGNORECASE)
MEASURE_ERROR = re.compile(r"^\s*Error:\s*measure\s+(\S+)")
MISSING_VECTOR = re.compile(r"vector (\S+) is not available")
ERROR_LINES = (
    re.compile(r"\bError\b"),
    re.compile(r"\bERROR\b"),
    re.compile(r"\bfatal\b", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"is not available or has zero length"),
    re.compile(r"\bmeas(?:ure)?\b.*\bfailed", re.IGNORECASE),
    # ngspice only warns and goes on without a nodeset or initial condition on a missing node
    re.compile(r"\b(?:nodeset|ic) on non-existent node", re.IGNORECASE),
)


class SpiceError(RuntimeError):
    pass


class SignoffEnvError(RuntimeError):
    pass


# RUNNER

def run_deck(folder, deck, expect=(), name="deck", may_fail=(), init=()):
    """Run one ngspice deck in batch mode in folder and return its figures as {name: [values]}."""
    deck_path, log_path = _write_deck(folder, deck, name, init)
    returncode, log = _ngspice(deck_path)
    log_path.write_text(log)
    return _figures(log, returncode, deck_path, log_path, expect, may_fail)


def _write_deck(folder, deck, name, init):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck if deck.endswith("\n") else deck + "\n")
    (folder / ".spiceinit").write_text("\n".join((*SPICEINIT, *init)) + "\n")
    return deck_path, folder / f"{name}.log"


def _ngspice(deck_path):
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck_path.name],
            cwd=deck_path.parent,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            stdin=subprocess.DEVNULL,
            text=True,
            errors="replace",
        )
    except FileNotFoundError as error:
        raise SpiceError("ngspice is not on PATH") from error
    return result.returncode, result.stdout


def _figures(log, returncode, deck_path, log_path, expect, may_fail):
    errors = error_lines(log, may_fail)
    if returncode != 0:
        raise SpiceError(f"ngspice exited with {returncode} on {deck_path} (log {log_path}):\n"
                         + "\n".join(errors or log.splitlines()[-20:]))
    if errors:
        raise SpiceError(f"ngspice reported errors on {deck_path} (log {log_path}):\n"
                         + "\n".join(errors))

    figures, garbled = parse_figures(log)
    for figure in expect:
        if figure in garbled:
            raise SpiceError(f"figure {figure} is garbled in {log_path}: {garbled[figure]}")
        if figure not in figures:
            raise SpiceError(f"figure {figure} is missing from {log_path}")
    return figures


def check_run_log(folder, may_fail=()):
    """Read a plain deck's run.log and fail on any line that error_lines picks out."""
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise SpiceError(f"{path} was not written")
    log = path.read_text(errors="replace")
    errors = error_lines(log, may_fail)
    if errors:
        raise SpiceError(f"ngspice reported errors in {path}:\n" + "\n".join(errors))
    return log


def error_lines(log, may_fail=()):
    allowed = {name.lower() for name in may_fail}
    found = []
    for line in log.splitlines():
        if not any(pattern.search(line) for pattern in ERROR_LINES):
            continue
        measure = (MEASURE_ERROR.search(line) or MEASURE_FAILED.search(line)
                   or MISSING_VECTOR.search(line))
        if measure and measure.group(1).lower() in allowed:
            continue
        found.append(line.strip())
    return found


def parse_figures(log):
    """Return ({name: [floats]}, {name: [unreadable values]}) for lines `name = number`."""
    figures = {}
    garbled = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        figure, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            garbled.setdefault(figure, []).append(text)
            continue
        if not math.isfinite(value):
            garbled.setdefault(figure, []).append(text)
            continue
        figures.setdefault(figure, []).append(value)
    return figures, garbled


# SIGNOFF ENVIRONMENT

@dataclass(frozen=True)
class SignoffEnv:
    header: Path
    netlist: Path
    folder: Path
    corner: str
    process: str
    temp: float
    vdd: float
    seed: int | None  # None on a nominal run, where signoff leaves SIGNOFF_SEED empty


def signoff_env(environ=None):
    environ = os.environ if environ is None else environ

    def value(key):
        text = environ.get(key, "").strip()
        if not text:
            raise SignoffEnvError(f"{key} is not set; run this bench through signoff")
        return text

    def number(key, kind):
        text = value(key)
        try:
            return kind(text)
        except ValueError:
            raise SignoffEnvError(f"{key}={text!r} is not a number") from None

    def seed():
        if "SIGNOFF_SEED" not in environ:
            raise SignoffEnvError("SIGNOFF_SEED is not set; run this bench through signoff")
        return number("SIGNOFF_SEED", int) if environ["SIGNOFF_SEED"].strip() else None

    header = Path(value("SIGNOFF_HEADER"))
    netlist = Path(value("SIGNOFF_NETLIST"))
    folder = Path(value("SIGNOFF_DIR"))
    for key, path in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not path.is_file():
            raise SignoffEnvError(f"{key} names {path}, which is not a file")
    if not folder.is_dir():
        raise SignoffEnvError(f"SIGNOFF_DIR names {folder}, which is not a folder")

    temp = number("SIGNOFF_TEMP", float)
    vdd = number("SIGNOFF_VDD", float)
    if not math.isfinite(temp) or not math.isfinite(vdd) or vdd <= 0:
        raise SignoffEnvError(f"SIGNOFF_TEMP={temp} or SIGNOFF_VDD={vdd} is out of range")

    return SignoffEnv(
        header=header,
        netlist=netlist,
        folder=folder,
        corner=value("SIGNOFF_CORNER"),
        process=value("SIGNOFF_PROCESS"),
        temp=temp,
        vdd=vdd,
        seed=seed(),
    )


# KIT HEADER

def kit_header(process="tt", temp=27, vdd=1.8, res="typical", cap="typical", seed=1):
    """Return the model include list that signoff writes for one corner."""
    if process not in PROCESSES:
        raise ValueError(f"process {process!r} is not one of {', '.join(PROCESSES)}")
    if res not in RESCAP or cap not in RESCAP:
        raise ValueError(f"res {res!r} and cap {cap!r} must each be typical, high or low")
    if (res == "typical") != (cap == "typical"):
        raise ValueError("the kit pairs typical resistors only with typical capacitors")

    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FileNotFoundError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    if not (Path(root) / "sky130A").is_dir():
        raise FileNotFoundError(f"PDK_ROOT={root} holds no sky130A folder")
    combined = Path(root) / "sky130A/libs.tech/combined"
    continuous = combined / "continuous"
    rescap = f"res_{res}__cap_{cap}"
    files = [
        continuous / f"parameters_fet_{process}.spice",
        continuous / f"parameters_res_{RESCAP[res]}.spice",
        continuous / f"parameters_cap_{RESCAP[cap]}.spice",
        *(continuous / f"models_{group}.spice"
          for group in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")),
        combined / f"corners/{process}.spice",
        combined / f"corners/{process}/specialized_cells.spice",
        combined / f"rescap/{rescap}.spice",
        combined / f"rescap/{rescap}__lin.spice",
    ]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise FileNotFoundError("kit model files are missing (check PDK_ROOT): " + ", ".join(missing))

    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        *(f".include {path}" for path in files),
        f".option seed={int(seed)}",
        f".temp {temp:g}",
        f".param vdd={vdd:g}",
    ]
    return "\n".join(lines) + "\n"


# NODES OF A NETLIST

def subcircuits(text):
    """{name: (ports, nodes, instances)} for every .subckt in text, names in lower case.

    instances maps an X instance name to its subcircuit name. Continuation lines are joined.
    """
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    found = {}
    current = None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            ports = [word.lower() for word in words[2:] if "=" not in word]
            current = (ports, set(ports), {})
            found[words[1].lower()] = current
        elif head.startswith(".ends"):
            current = None
        elif current is not None and not head.startswith("."):
            positional = [word for word in words[1:] if "=" not in word and word.lower() != "params:"]
            if head[0] == "x":
                nodes, model = positional[:-1], positional[-1].lower()
                current[2][head] = model
            elif head[0] in "rcldvi":
                nodes = positional[:2]
            elif head[0] in "efgh":
                nodes = positional[:4] if head[0] in "eg" else positional[:2]
            elif head[0] == "m":
                nodes = positional[:4]
            elif head[0] == "b":
                nodes = positional[:2]
            else:
                nodes = positional
            current[1].update(node.lower() for node in nodes)
    return found


def missing_nodes(text, top_instances, paths):
    """The dotted node paths (xcore.xstartup.s) that name no node of the netlist in text.

    top_instances maps each top-level instance name to its subcircuit.
    """
    cells = subcircuits(text)
    missing = []
    for path in paths:
        parts = path.lower().split(".")
        cell = top_instances.get(parts[0])
        ok = cell in cells
        for part in parts[1:-1]:
            if not ok:
                break
            cell = cells[cell][2].get(part)
            ok = cell in cells
        if not ok or parts[-1] not in cells[cell][1]:
            missing.append(path)
    return missing
