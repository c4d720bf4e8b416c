"""Batch ngspice on the kit's corner libraries: one run folder a run, one thread."""

import dataclasses
import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

from novwind import kit

MODEL_FOLDER = "libs.tech/ngspice/models"
OSDI_FOLDER = "libs.tech/ngspice/osdi"
IO_NETLIST = "libs.ref/sg13g2_io/spice/sg13g2_io.spi"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "bcs", "wcs")

# a hung run is stopped here; the 20 us supply ramp itself takes about 2 s
RUN_LIMIT_S = 600
FIGURE = re.compile(r"^\s*([A-Za-z]\w*)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
# ngspice warns and goes on for a dropped line or a failed measure
ERRORS = re.compile(r"^(error|.*\berror\b:)|no such vector|singular matrix|could not find|unknown subckt|timestep too small"
                    r"|is not a valid \w+ instance line|can't find model|meas\w*: failed|Undefined parameter"
                    r"|can't evaluate|not available", re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"

    def __post_init__(self):
        if self.process not in PROCESSES:
            raise SimulationError(f"corner {self.name}: process {self.process!r} is not one of {', '.join(PROCESSES)}")
        for part in ("res", "cap"):
            if getattr(self, part) not in PASSIVES:
                raise SimulationError(f"corner {self.name}: {part} {getattr(self, part)!r} is not one of {', '.join(PASSIVES)}")
        for part in ("vdd", "temp"):
            value = getattr(self, part)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SimulationError(f"corner {self.name}: {part} must be a number, not {value!r}")

    def with_(self, **changes):
        return dataclasses.replace(self, **changes)


def corners(limits):
    """The [[corner]] entries of a limits file, by name."""
    try:
        with open(limits, "rb") as handle:
            table = tomllib.load(handle)
    except FileNotFoundError:
        raise SimulationError(f"{limits}: no such limits file") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SimulationError(f"{limits}: {error}") from None
    found = {}
    for entry in table.get("corner", []):
        if entry.get("name") in found:
            raise SimulationError(f"{limits}: corner {entry['name']} is given twice")
        try:
            found[entry["name"]] = Corner(entry["name"], entry["process"], entry["vdd"], entry["temp"],
                                          entry.get("res", "typ"), entry.get("cap", "typ"))
        except KeyError as error:
            raise SimulationError(f"{limits}: a corner lacks {error}") from None
    if not found:
        raise SimulationError(f"{limits}: no [[corner]] entries")
    return found


def header(corner, kit_name=kit.KIT_NAME):
    models = kit.kit_root(kit_name) / MODEL_FOLDER
    diode = corner.process if corner.process in ("ss", "ff") else "tt"
    sections = {"MOSlv": f"mos_{corner.process}", "MOShv": f"mos_{corner.process}", "RES": f"res_{corner.res}",
                "CAP": f"cap_{corner.cap}", "HBT": "hbt_typ", "DIO": f"dio_{diode}"}
    lines = [f".lib {models}/corner{name}.lib {section}" for name, section in sections.items()]
    lines += [f".temp {corner.temp}", f".param vdd={corner.vdd}"]
    return lines


def spiceinit(kit_name=kit.KIT_NAME):
    osdi = sorted((kit.kit_root(kit_name) / OSDI_FOLDER).glob("*.osdi"))
    if not osdi:
        raise SimulationError(f"the kit has no compiled models in {OSDI_FOLDER}")
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", *(f"osdi '{path}'" for path in osdi)]) + "\n"


def compose(deck, corner, cells, params=None):
    """The deck with the corner's models and the cells put in after its title line."""
    title, _, body = deck.partition("\n")
    lines = [title, *header(corner)]
    lines += [f".param {name}={value}" for name, value in (params or {}).items()]
    lines += [f'.include "{Path(path).resolve()}"' for path in cells]
    return "\n".join(lines) + "\n" + body


def batch(deck, folder, name, suffix="sp", limit_s=RUN_LIMIT_S, errors=ERRORS, environment=None):
    """Run a whole deck in ngspice's batch mode in its own folder, one thread; returns what it printed."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not installed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.{suffix}").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1", **(environment or {}))
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.{suffix}"], cwd=folder, capture_output=True, text=True,
                              timeout=limit_s, env=environment)
    except subprocess.TimeoutExpired as error:
        # keep what it printed before the stop, so that a study can say how far it came
        partial = error.stdout.decode(errors="replace") if isinstance(error.stdout, bytes) else error.stdout or ""
        (folder / f"{name}.log").write_text(partial)
        raise SimulationError(f"ngspice ran past {limit_s} s on {name}") from None
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    if done.returncode != 0 or errors.search(output):
        reason = next((line for line in output.splitlines() if errors.search(line)), f"exit {done.returncode}")
        raise SimulationError(f"ngspice failed on {name}: {reason.strip()}")
    return output


def run(deck, corner, cells, folder, name="bench", params=None, limit_s=RUN_LIMIT_S):
    """Run a bench deck at one corner in its own folder; returns its figures."""
    folder = Path(folder)
    for path in cells:
        if not Path(path).is_file():
            raise SimulationError(f"{path}: no such netlist")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    try:
        output = batch(compose(deck, corner, cells, params), folder, name, limit_s=limit_s,
                       environment={"SPICE_USERINIT_DIR": str(folder.resolve())})
    except SimulationError as error:
        raise SimulationError(f"{error} at {corner.name}") from None
    return figures(output)


def figures(output):
    """The 'name = number' lines of a bench's output; anything else that looks like one fails."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        if not NUMBER.fullmatch(text):
            raise SimulationError(f"{name} = {text} is not a number")
        value = float(text)
        if not math.isfinite(value):
            raise SimulationError(f"{name} = {text} is not a finite number")
        if name in found:
            raise SimulationError(f"{name} is printed twice")
        found[name] = value
    return found
