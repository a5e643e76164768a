"""ngspice runs of the project's decks outside sign-off, one folder and one thread each."""

import math
import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS = Path("signoff/backend.limits.toml")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


def corners(limits=LIMITS):
    try:
        data = tomllib.loads(Path(limits).read_text())
    except FileNotFoundError:
        raise SimulationError(f"{limits}: no limits file")
    except tomllib.TOMLDecodeError as error:
        raise SimulationError(f"{limits}: not TOML ({error})")
    found = {}
    for entry in data.get("corner", []):
        try:
            found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                          entry.get("res", "typ"), entry.get("cap", "typ"))
        except (KeyError, TypeError, ValueError) as error:
            raise SimulationError(f"{limits}: corner {entry.get('name', '?')} is incomplete ({error!r})")
    if not found:
        raise SimulationError(f"{limits}: no [[corner]] entries")
    return found


def select(names=None, limits=LIMITS):
    """The corners of the given names, in that order, or every corner of the limits file."""
    found = corners(limits)
    names = list(names or found)
    unknown = [name for name in names if name not in found]
    if unknown:
        raise SimulationError(f"unknown corner {', '.join(unknown)}; corners: {', '.join(found)}")
    return {name: found[name] for name in names}


def model_dir():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (path / "models").is_dir():
        raise SimulationError(f"{path}: no ihp-sg13g2 ngspice models")
    return path


def header(corner, seed=None):
    """Model sections of one corner; with a seed, the sections that draw device mismatch."""
    models = model_dir() / "models"
    # a sample draws the mismatch of resistors and capacitors too, as sign-off's samples do
    end = "_mismatch" if seed is not None else ""
    sections = {"cornerMOSlv.lib": f"mos_{corner.process}{end}",
                "cornerRES.lib": f"res_{corner.res}{end}", "cornerCAP.lib": f"cap_{corner.cap}{end}"}
    lines = [f"* run at {corner.name}, {corner.vdd:g} V, {corner.temp:g} C"
             + (f", mismatch seed {seed}" if seed is not None else "")]
    lines += [f".lib {models / library} {section}" for library, section in sections.items()]
    lines.append(f".temp {corner.temp:g}")
    lines.append(f".param vdd={corner.vdd:g}")
    return "\n".join(lines) + "\n"


def parse_figures(text):
    """Figures printed as 'name = number'; a line that looks like one but does not parse is an error."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise SimulationError(f"unparsed figure line: {line.strip()!r}")
        if not math.isfinite(number):
            raise SimulationError(f"figure {name} is not a finite number: {line.strip()!r}")
        figures[name] = number
    return figures


def compose(deck_text, netlists, corner, params=None, seed=None):
    """The deck with models, cells and parameters; parameters are set again after the deck's own defaults."""
    lines = deck_text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise SimulationError("a deck starts with a title line")
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not ends:
        raise SimulationError("the deck has no .end line")
    overrides = [f".param {key}={value}" for key, value in (params or {}).items()]
    if seed is not None:
        # a reset draws the mismatch again, so the generator is seeded before every draw, the first included
        if not any(line.strip().lower() == ".control" for line in lines):
            raise SimulationError("a mismatch sample needs a deck with a .control block")
        lines = [f"{line}\nsetseed {seed}\nreset" if line.strip().lower() == ".control"
                 else f"setseed {seed}\n{line}" if line.strip().lower() == "reset" else line for line in lines]
    includes = [f".include {Path(netlist).resolve()}" for netlist in netlists]
    body = lines[1:ends[-1]]
    return "\n".join([lines[0], header(corner, seed).rstrip("\n"), *includes, *overrides, *body, *overrides, ".end"]) + "\n"


def run_deck(deck, netlists, corner, workdir, params=None, seed=None):
    """Run one deck with the cells' netlists at one corner; return its printed figures and log.

    A seed draws one mismatch sample; the same seed draws the same sample.
    """
    if seed is not None and (not isinstance(seed, int) or isinstance(seed, bool) or seed < 1):
        raise SimulationError(f"mismatch seed {seed!r} is not a whole number of at least 1")
    deck = Path(deck)
    workdir = Path(workdir)
    if not deck.is_file():
        raise SimulationError(f"{deck}: no deck")
    for netlist in netlists:
        if not Path(netlist).is_file():
            raise SimulationError(f"{netlist}: no netlist")
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    workdir.mkdir(parents=True, exist_ok=True)
    # the kit's start-up file, and one thread for each run
    init = (model_dir() / ".spiceinit").read_text()
    seeding = f"set rndseed={seed}\n" if seed is not None else ""
    (workdir / ".spiceinit").write_text(init.rstrip("\n") + "\nset num_threads=1\n" + seeding)
    (workdir / "run.sp").write_text(compose(deck.read_text(), netlists, corner, params, seed))
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=workdir, capture_output=True, text=True, env=environment)
    log = result.stdout + result.stderr
    (workdir / "run.log").write_text(log)
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise SimulationError(f"ngspice failed in {workdir}: {errors[:3] or result.returncode}")
    return parse_figures(log), log
