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
TRANSIENT = re.compile(r"^\s*tran\b", re.IGNORECASE)
REACHED = re.compile(r"^transient_reached (\S+) (\S+) (\S+)\s*$", re.MULTILINE)
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15}
FIGURE = re.compile(r"^\s*([A-Za-z]\w*)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
# ngspice warns and goes on for a dropped line or a failed measure
FAILURES = (r"^(error|.*\berror\b:)|no such vector|singular matrix|could not find|unknown subckt"
            r"|is not a valid \w+ instance line|can't find model|meas\w*: failed|Undefined parameter"
            r"|can't evaluate|not available")
ERRORS = re.compile(FAILURES + "|timestep too small", re.IGNORECASE | re.MULTILINE)
# a count-limited run lists a transient that ngspice gives up on as unfinished
COUNTED_ERRORS = re.compile(FAILURES, re.IGNORECASE | re.MULTILINE)
GAVE_UP = re.compile(r"timestep too small;[^\n]*?(?:trouble with (\S+ \S+))?\s*$", re.IGNORECASE | re.MULTILINE)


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


@dataclasses.dataclass(frozen=True)
class Transient:
    end: float
    limit: int
    points: int
    reached: float
    figures: dict = dataclasses.field(default_factory=dict)
    cause: str = ""

    @property
    def finished(self):
        # a run that ends on exactly its last allowed point is counted as stopped
        return self.points < self.limit and self.reached >= self.end * (1 - 1e-5)

    def describe(self):
        if self.finished:
            return f"finished: {self.points} points, {self.end:g} s"
        text = f"unfinished: {self.points} points, reached {self.reached:.4g} s of {self.end:g} s"
        return f"{text}, {self.cause}" if self.cause else text


@dataclasses.dataclass(frozen=True)
class Counted:
    figures: dict
    transients: list

    @property
    def finished(self):
        return all(transient.finished for transient in self.transients)


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise SimulationError(f"{text} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def limit_points(deck, points):
    """The deck with every transient of its control block stopped after a number of time points.

    ngspice drops a pending stop on reset and keeps an unspent one for the next analysis, so each
    transient gets its own stop just before it and a delete just after it. A stop that falls on the
    last point of a transient leaves a pause pending, which would halt the next transient after its
    first point, so a one-point ac analysis takes it up and the bench's own plot is set back."""
    if isinstance(points, bool) or not isinstance(points, int) or points < 2:
        raise SimulationError(f"a point count must be a whole number of at least 2, not {points!r}")
    lines = []
    ends = []
    control = False
    for line in deck.splitlines():
        word = line.strip().lower()
        if word.startswith(".control"):
            control = True
        elif word.startswith(".endc"):
            control = False
        if not (control and TRANSIENT.match(line)):
            lines.append(line)
            continue
        fields = line.split()
        if len(fields) < 3:
            raise SimulationError(f"{line.strip()}: a transient without an end time")
        ends.append(spice_number(fields[2]))
        lines += [f"stop after {points}", line,
                  "let transient_points = length(time)", "let transient_reached = time[length(time) - 1]",
                  "echo transient_reached $&transient_points $&transient_reached $curplot", "delete all",
                  f"if transient_points >= {points}", "set transient_plot = $curplot", "ac lin 1 1 1",
                  "setplot $transient_plot", "end"]
    if not ends:
        raise SimulationError("a point count was given, but the deck has no transient in its control block")
    return "\n".join(lines) + "\n", ends


def read_counted(output, ends, points):
    """The figures of a count-limited run, dropping those printed after a transient that stopped."""
    marks = list(REACHED.finditer(output))
    if len(marks) != len(ends):
        raise SimulationError(f"{len(ends)} transients were run, but {len(marks)} reported how far they came")
    figures(output)
    gave_up = list(GAVE_UP.finditer(output))

    # a transient that fails before its first point leaves the plot of the one before it current
    plots = [mark.group(3) for mark in marks]
    if len(set(plots)) != len(plots):
        raise SimulationError(f"transients share a plot ({', '.join(plots)}), so one of them did not run")

    # figures before the first transient stand, those after a transient only if it finished
    found = figures(output[:marks[0].start()])
    transients = []
    for index, (mark, end) in enumerate(zip(marks, ends)):
        try:
            done, reached = float(mark.group(1)), float(mark.group(2))
        except ValueError:
            raise SimulationError(f"{mark.group(0).strip()}: not a count and a time") from None
        if not (done.is_integer() and math.isfinite(reached)):
            raise SimulationError(f"{mark.group(0).strip()}: not a count and a time")
        transient = Transient(end, points, int(done), reached)

        # one that ended short of both its count and its end time is one that ngspice gave up on, in order
        if done < points and not transient.finished:
            if not gave_up:
                raise SimulationError(f"a transient ended at {reached:g} s of {end:g} s after {int(done)} points "
                                      "with no reason given")
            where = gave_up.pop(0).group(1)
            transient = dataclasses.replace(transient, cause="timestep too small" + (f" in {where}" if where else ""))
        if transient.finished:
            stop = marks[index + 1].start() if index + 1 < len(marks) else len(output)
            transient = dataclasses.replace(transient, figures=figures(output[mark.end():stop]))
            found.update(transient.figures)
        transients.append(transient)
    if gave_up:
        raise SimulationError(f"ngspice gave up on more transients than ended short: {gave_up[0].group(0).strip()}")
    return Counted(found, transients)


def _simulate(deck, corner, cells, folder, name, params, limit_s, errors=ERRORS):
    folder = Path(folder)
    for path in cells:
        if not Path(path).is_file():
            raise SimulationError(f"{path}: no such netlist")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    try:
        return batch(compose(deck, corner, cells, params), folder, name, limit_s=limit_s, errors=errors,
                     environment={"SPICE_USERINIT_DIR": str(folder.resolve())})
    except SimulationError as error:
        raise SimulationError(f"{error} at {corner.name}") from None


def run(deck, corner, cells, folder, name="bench", params=None, limit_s=RUN_LIMIT_S, points=None):
    """Run a bench deck at one corner in its own folder; returns its figures.

    Given a point count, every transient stops after that many time points, and a run in which
    one stops fails."""
    if points is None:
        return figures(_simulate(deck, corner, cells, folder, name, params, limit_s))
    result = run_counted(deck, corner, cells, folder, name, points, params, limit_s)
    for transient in result.transients:
        if not transient.finished:
            raise SimulationError(f"{name} at {corner.name}: {transient.describe()}")
    return result.figures


def run_counted(deck, corner, cells, folder, name, points, params=None, limit_s=RUN_LIMIT_S):
    """Run a bench deck with every transient stopped after a number of time points.

    Returns the figures of the transients that reached their end time and, for each transient,
    its count and the time it reached. The wall-clock limit is only a guard against a hung run."""
    limited, ends = limit_points(deck, points)
    output = _simulate(limited, corner, cells, folder, name, params, limit_s, COUNTED_ERRORS)
    return read_counted(output, ends, points)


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
