"""The datasheet of a cell from its sign-off run.

    python3 -m novwind.views.datasheet CELL [--signoff build/signoff] [--out datasheets] [--no-plots]
"""

import argparse
import csv
import datetime
import fnmatch
import hashlib
import itertools
import json
import math
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIGS = ROOT / "signoff"
PENDING = CONFIGS / "pending"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
# the run's own figures are printed to 6 digits, so a plot that differs by more is not of that run
AGREEMENT = 1e-4
FIGURE_SIZE = (7.0, 4.5)
DPI = 100
FREQUENCY_TICKS = (0.1, 0.2, 0.5, 1, 2, 5, 10, 20)
CORNER_STYLES = ("tab:blue", "tab:red", "tab:green", "tab:purple", "tab:orange")

TRANSFORMER_PORTS = {
    "P1": "primary, outer end (dotted), north-west corner, TopMetal2",
    "P3": "primary, inner end through the underpass, north-west corner west of P1, TopMetal2",
    "P2": "secondary, outer end (dotted), south-east corner, TopMetal2",
    "P4": "secondary, inner end through the underpass, south-east corner east of P2, TopMetal2",
}
CELLS = {
    "fst": ("the fully symmetrical 1:1 transformer at the least-area point of the search", TRANSFORMER_PORTS),
    "fst_q": ("the fully symmetrical 1:1 transformer at the point of highest peak Q", TRANSFORMER_PORTS),
    "esd_pad": ("the ESD-protected RF pad before the balun", {
        "PAD": "RF signal, the bond pad",
        "VDD": "3.3 V IO supply, the rail that the clamp holds",
        "VSS": "ground and substrate",
    }),
    "cal_mux": ("the 2:1 transmission-gate mux that routes the balun to a calibration port", {
        "IN_A": "RF input from the balun, selected while SEL is low",
        "IN_B": "calibration input, selected while SEL is high",
        "OUT": "RF output to the receiver",
        "SEL": "select, VSS or VDD",
        "VDD": "3.3 V IO supply, bulk of every pmos",
        "VSS": "ground, bulk of every nmos",
    }),
}

# conditions of use that no row of the cell bounds, printed under its corners
USE = {
    "esd_pad": "VDD must ramp from 0 V to its supply in 20 us or longer; a faster ramp can turn the clamp on for "
               "the length of the ramp.",
}


class DatasheetError(RuntimeError):
    pass


@dataclass
class Value:
    row: str
    corner: str
    label: str
    value: float
    unit: str
    netlist: str

    @property
    def where(self):
        return f"{self.corner} {self.label}".strip()


@dataclass
class Row:
    spec: dict
    values: list
    drawn: bool = False
    worst: Value = None
    margin: float = None
    bound: float = None

    @property
    def name(self):
        return self.spec["name"]

    @property
    def stretch(self):
        return bool(self.spec.get("stretch"))

    @property
    def met(self):
        return self.margin >= 0


@dataclass
class Run:
    report: dict
    when: datetime.datetime
    digest: str

    @property
    def verdict(self):
        return f"SIGNOFF {self.report['verdict']}"

    @property
    def ident(self):
        return f"{self.report['version']}-{self.report['verdict']}-{self.when:%Y%m%dT%H%M%SZ}-{self.digest}"


# configuration and limits

def _toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise DatasheetError(f"no file {_shown(path)}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{_shown(path)} cannot be read: {error}") from None


def _shown(path):
    resolved = Path(path).resolve()
    return resolved.relative_to(ROOT).as_posix() if resolved.is_relative_to(ROOT) else str(path)


def configuration(name):
    """The cell's configuration with its included limits merged in."""
    config = _toml(CONFIGS / f"{name}.toml")
    included = config.get("include", [])
    included = [included] if isinstance(included, str) else included
    limits = {"corner": [], "spec": []}
    for path in included:
        table = _toml(ROOT / path)
        for key in limits:
            limits[key] += table.get(key, [])
    # the project's own rows, which the configuration adds to the locked ones
    for key in limits:
        limits[key] += config.get(key, [])
    if not limits["spec"] or not limits["corner"]:
        raise DatasheetError(f"the limits of {name} hold no [[spec]] or no [[corner]] entries")
    cells = config.get("cell", [])
    chosen = [cell for cell in cells if cell.get("name") == name] or (cells if len(cells) == 1 else [])
    if len(chosen) != 1:
        raise DatasheetError(f"signoff/{name}.toml has no [[cell]] that the datasheet can take as {name}")
    config["name"] = config.get("name", name)
    return config, limits, chosen[0]


def ports(name, cell):
    if name not in CELLS:
        raise DatasheetError(f"no description or port roles for {name}; the datasheet knows {', '.join(CELLS)}")
    roles = CELLS[name][1]
    found = cell.get("ports", "").split()
    if not found:
        raise DatasheetError(f"the [[cell]] of {name} lists no ports")
    missing = [port for port in found if port not in roles]
    if missing:
        raise DatasheetError(f"no role for port {', '.join(missing)} of {name}")
    return [(port, roles[port]) for port in found]


def pending(name, path=None):
    """Rows of the pending list whose key names the cell, as (key, reason)."""
    path = Path(path or PENDING)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DatasheetError(f"no pending list at {_shown(path)}") from None
    configs = {config.stem for config in CONFIGS.glob("*.toml") if not config.stem.endswith(".limits")}
    rows = []
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        parts = key.split(":")
        owner = parts[0] if parts[0] in configs or "*" in parts[0] or len(parts) < 2 else parts[1]
        if fnmatch.fnmatchcase(name, owner):
            rows.append((key, reason.strip()))
    return rows


# the run

def read_report(path):
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"no report.json at {_shown(path)}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{_shown(path)} is not JSON: {error}") from None
    if not isinstance(report, dict):
        raise DatasheetError(f"{_shown(path)} holds no report")
    for key, kind in (("version", str), ("name", str), ("verdict", str), ("inputs", dict), ("checks", dict),
                      ("figures", dict)):
        if not isinstance(report.get(key), kind):
            raise DatasheetError(f"{_shown(path)} has no {key}")
    if not report["inputs"] or not all(isinstance(value, str) for value in report["inputs"].values()):
        raise DatasheetError(f"{_shown(path)} lists no input hashes")
    spec = report["checks"].get("spec")
    if "spec" in report.get("not_run", []) or not isinstance(spec, dict):
        raise DatasheetError(f"{_shown(path)} is of a run without the spec check")
    if not isinstance(spec.get("items"), list) or not isinstance(spec.get("notes"), list):
        raise DatasheetError(f"the spec check in {_shown(path)} has no items or notes")
    listing = "".join(f"{name} {value}\n" for name, value in sorted(report["inputs"].items()))
    digest = hashlib.sha256(listing.encode()).hexdigest()[:8]
    when = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc).replace(microsecond=0)
    return Run(report, when, digest)


def read_values(path, corner_names):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DatasheetError(f"no values.csv at {_shown(path)}") from None
    except UnicodeDecodeError:
        raise DatasheetError(f"{_shown(path)} is not text") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != COLUMNS:
        raise DatasheetError(f"{_shown(path)} does not begin with the columns {','.join(COLUMNS)}")
    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(COLUMNS):
            raise DatasheetError(f"{_shown(path)} line {number} has {len(fields)} fields, not {len(COLUMNS)}")
        row, where, text, unit, netlist = (item.strip() for item in fields)
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise DatasheetError(f"{_shown(path)} line {number}: {row} at {where} is {text!r}, not a number")
        corner, _, label = where.partition(" ")
        if corner not in corner_names:
            corner, label = "", where
        values.append(Value(row, corner, label.strip(), value, unit, netlist))
    if not values:
        raise DatasheetError(f"{_shown(path)} holds no values")
    return values


# the specification table

def margin(spec, value):
    """Signed margin of one value to the row's nearer limit, and that limit."""
    sides = []
    if "max" in spec:
        sides.append((spec["max"] - value, spec["max"]))
    if "min" in spec:
        sides.append((value - spec["min"], spec["min"]))
    if not sides:
        raise DatasheetError(f"row {spec['name']} has neither min nor max")
    return min(sides, key=lambda side: side[0])


def worst(spec, values):
    """The value of least margin; the first in the run's order wins a tie."""
    found = None
    for value in values:
        amount, bound = margin(spec, value.value)
        if found is None or amount < found[1]:
            found = (value, amount, bound)
    return found


def _expected_labels(spec):
    if "samples" in spec:
        return {f"sample {index}" for index in range(1, int(spec["samples"]) + 1)}
    if "at" in spec:
        lists = [value if isinstance(value, list) else [value] for value in spec["at"].values()]
        return len(list(itertools.product(*lists)))
    return {""}


def spec_table(limits, values, cells):
    corner_names = [corner["name"] for corner in limits["corner"]]
    names = [spec["name"] for spec in limits["spec"]]
    stray = sorted({value.row for value in values} - set(names))
    if stray:
        raise DatasheetError(f"values.csv holds row {', '.join(stray)}, which the limits do not list")
    seen = set()
    for value in values:
        if (value.row, value.where) in seen:
            raise DatasheetError(f"values.csv gives {value.row} at {value.where} twice")
        seen.add((value.row, value.where))

    rows = []
    for spec in limits["spec"]:
        name = spec["name"]
        if "statistic" in spec:
            raise DatasheetError(f"row {name} is judged on its samples' {spec['statistic']}, "
                                 "which the datasheet does not compute")
        mine = [value for value in values if value.row == name]
        if not mine:
            raise DatasheetError(f"values.csv has no value for row {name}")
        unit = spec.get("unit", "")
        for value in mine:
            if value.unit != unit:
                raise DatasheetError(f"values.csv gives {name} at {value.where} in {value.unit or 'no unit'!r}, "
                                     f"not in {unit or 'no unit'!r}")

        # layout figures such as the bounding box hold at every corner
        if spec.get("figure", "").partition(".")[0] in cells:
            if len(mine) != 1:
                raise DatasheetError(f"values.csv gives the layout row {name} {len(mine)} times, not once")
            rows.append(Row(spec, mine, drawn=True))
            continue

        expected = spec.get("corners", corner_names)
        unknown = sorted({value.where for value in mine if value.corner not in expected})
        if unknown:
            raise DatasheetError(f"values.csv gives row {name} at {', '.join(unknown)}, "
                                 f"not at one of its corners {', '.join(expected)}")
        labels = _expected_labels(spec)
        for corner in expected:
            here = [value.label for value in mine if value.corner == corner]
            if not here:
                raise DatasheetError(f"values.csv has no value for row {name} at corner {corner}")
            if isinstance(labels, int):
                if len(here) != labels:
                    raise DatasheetError(f"values.csv gives row {name} at {corner} under {len(here)} conditions, "
                                         f"not the {labels} of its 'at'")
            elif set(here) != labels:
                lacking = sorted(labels - set(here), key=lambda label: (len(label), label))
                extra = sorted(set(here) - labels)
                raise DatasheetError(f"values.csv gives row {name} at {corner} "
                                     + (f"without {', '.join(repr(label) for label in lacking)}" if lacking else
                                        f"with {', '.join(repr(label) for label in extra)} as well"))
        rows.append(Row(spec, mine))

    for row in rows:
        row.worst, row.margin, row.bound = worst(row.spec, row.values)
    return rows


def judgements(run):
    """What signoff said of each row: pass or fail from its items, met or missed from its notes."""
    spec = run.report["checks"]["spec"]
    found = {}
    for item in spec["items"]:
        if isinstance(item, dict) and "name" in item:
            found[item["name"]] = "met" if item.get("status") == "pass" else "missed"
    for note in spec["notes"]:
        if isinstance(note, str) and note.startswith("stretch row "):
            name, _, rest = note[len("stretch row "):].partition(", ")
            found[name] = rest.partition(":")[0]
    return found


def agree(run, rows):
    """The table must say what the run said: the same worst figure and the same judgement of each row."""
    said = judgements(run)
    figures = run.report["figures"]
    for row in rows:
        if row.name not in said or said[row.name] not in ("met", "missed"):
            raise DatasheetError(f"report.json does not judge row {row.name}")
        if (said[row.name] == "met") != row.met:
            raise DatasheetError(f"the run judged row {row.name} {said[row.name]}, but its worst value "
                                 f"{row.worst.value:g} at {row.worst.where} has a margin of {row.margin:g}")
        figure = figures.get(f"spec.{row.name}")
        if not isinstance(figure, (int, float)) or isinstance(figure, bool):
            raise DatasheetError(f"report.json has no figure spec.{row.name}")
        if not math.isclose(figure, row.worst.value, rel_tol=AGREEMENT, abs_tol=1e-12):
            raise DatasheetError(f"report.json gives spec.{row.name} = {figure:g}, but the worst value in "
                                 f"values.csv is {row.worst.value:g}; the two files are not of one run")


# plots

def _close(name, corner, plotted, run_value, what):
    if not math.isclose(plotted, run_value, rel_tol=AGREEMENT):
        raise DatasheetError(f"the plot's {what} at {corner} is {plotted:.6g}, but the run's {name} is "
                             f"{run_value:.6g}; the plot is not of the run's inputs")


def _run_value(rows, name, corner):
    row = next((row for row in rows if row.name == name), None)
    if row is None:
        raise DatasheetError(f"no row {name} to compare the plot with")
    return next(value.value for value in row.values if value.corner == corner)


def _same_file(run, path):
    relative = _shown(path)
    listed = run.report["inputs"].get(relative)
    if listed is None:
        return
    if not Path(path).is_file():
        raise DatasheetError(f"no file {relative}, which the run read")
    if hashlib.sha256(Path(path).read_bytes()).hexdigest() != listed:
        raise DatasheetError(f"{relative} has changed since the run")


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    pyplot.rcParams.update({"font.size": 9})
    return pyplot


def _save(pyplot, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    pyplot.close(figure)


def transformer_plots(name, cell, limits, rows, run, work):
    from novwind.model import drawn, fst, subckt, twoport

    gds = ROOT / cell["layout"]
    _same_file(run, gds)
    drawing = drawn.read(gds)
    drawing.path = _shown(gds)
    curves = []
    for corner in limits["corner"]:
        stack = corner.get("params", {}).get("stack")
        model = fst.build(drawing, stack)
        path = work / f"{name}_{corner['name']}.sp"
        path.write_text(subckt.emit(model))
        primary, _ = twoport.coil(path, "pri", work / corner["name"])
        secondary, _ = twoport.coil(path, "sec", work / corner["name"])
        k, _, network = twoport.coupling(path, work / corner["name"])
        for row, plotted, what in (("l_primary", primary.l_nh, "L of P1-P3 at 1 GHz"),
                                   ("l_secondary", secondary.l_nh, "L of P2-P4 at 1 GHz"),
                                   ("coupling", k, "k at 1 GHz"),
                                   ("q_primary", primary.q_peak, "peak Q of P1-P3"),
                                   ("q_secondary", secondary.q_peak, "peak Q of P2-P4")):
            _close(row, corner["name"], plotted, _run_value(rows, row, corner["name"]), what)
        z = network.z
        reactance = z[:, 0, 0].imag * z[:, 1, 1].imag
        inductive = (z[:, 0, 0].imag > 0) & (z[:, 1, 1].imag > 0)
        coupling = z[:, 1, 0].imag / (reactance.clip(min=1e-30) ** 0.5)
        curves.append((corner["name"], primary, secondary, network.f, coupling, inductive))

    pyplot = _pyplot()
    images = []
    for quantity, label, pick in (("inductance", "L (nH)", lambda coil: coil.inductance_nh),
                                  ("quality", "Q", lambda coil: coil.quality)):
        caption = f"{label.split()[0]} of each coil against frequency"
        figure, axes = pyplot.subplots(figsize=FIGURE_SIZE)
        for (corner, primary, secondary, _, _, _), colour in zip(curves, CORNER_STYLES):
            for coil, style, ends in ((primary, "-", "P1-P3"), (secondary, "--", "P2-P4")):
                below = (coil.frequency <= coil.srf_ghz * 1e9) & (coil.frequency <= twoport.STOP_HZ)
                axes.plot(coil.frequency[below] / 1e9, pick(coil)[below], style, color=colour,
                          label=f"{ends} {corner}")
        _axes(axes, label)
        path = f"{name}_{quantity}.png"
        _save(pyplot, figure, work / path)
        images.append((path, caption))
    figure, axes = pyplot.subplots(figsize=FIGURE_SIZE)
    for (corner, _, _, frequency, coupling, inductive), colour in zip(curves, CORNER_STYLES):
        # the ratio swings far outside 0 to 1 just below resonance, so each curve stops where it first leaves
        valid = inductive & (coupling > 0) & (coupling <= 1) & (frequency <= twoport.STOP_HZ)
        end = int(valid.argmin()) if not valid.all() else len(valid)
        axes.plot(frequency[:end] / 1e9, coupling[:end], "-", color=colour, label=corner)
    _axes(axes, "k")
    _save(pyplot, figure, work / f"{name}_coupling.png")
    images.append((f"{name}_coupling.png", "k against frequency"))

    text = ("L and Q of each coil (Im(1/Y11) / (2 pi f) and Im(1/Y11) / Re(1/Y11), the other coil open) "
            "and k (Im Z21 / sqrt(Im Z11 Im Z22) of P1 against P2 with P3 and P4 grounded) against frequency "
            f"from 0.1 to 20 GHz at the three stack corners, from the model of {drawing.path}. L and Q end at each "
            "coil's self-resonance, and k where it first leaves 0 to 1 or Z11 or Z22 stops being inductive, which "
            "happens just below resonance. At every corner L, k at 1 GHz and "
            f"the peak Q of these sweeps agree with the run's rows within {100 * AGREEMENT:g} %.")
    return images, text


def _axes(axes, label, log=True):
    if log:
        axes.set_xscale("log")
        axes.set_xlim(0.1, 20)
        axes.set_xticks(FREQUENCY_TICKS, [f"{tick:g}" for tick in FREQUENCY_TICKS])
        axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel(label)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2)


def _until(text, marker, addition, bench):
    """The deck up to the first line that starts with marker, with the addition and the deck's end put there."""
    lines = text.splitlines()
    index = next((index for index, line in enumerate(lines) if line.strip().lower().startswith(marker)), None)
    if index is None:
        raise DatasheetError(f"{bench} has no line starting {marker!r} to cut the plotted part at")
    return "\n".join(lines[:index] + addition + [".endc", ".end"]) + "\n"


def _columns(path, count):
    import numpy as np

    if not path.is_file():
        raise DatasheetError(f"ngspice wrote no {path.name}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise DatasheetError(f"{path.name} cannot be read: {error}") from None
    if data.shape[1] != count or len(data) < 2 or not np.isfinite(data).all():
        raise DatasheetError(f"{path.name} holds {data.shape[1]} columns, not {count} finite ones")
    return data


def _corners(config, limits):
    from novwind import sim

    included = config.get("include")
    path = ROOT / (included if isinstance(included, str) else included[0])
    known = sim.corners(path)
    return [known[corner["name"]] for corner in limits["corner"]]


def _three_corners(name, config, limits, rows, work, deck, netlist, output, figure, plotted):
    """The plot deck at tt, ss and ff, each run's printed figure and plotted peak held to the run's row."""
    from novwind import sim

    stem, wave, width = output
    row, printed_name, words = figure
    plotted_words, peak = plotted
    results = []
    for corner in _corners(config, limits):
        if corner.name not in ("tt", "ss", "ff"):
            continue
        folder = work / corner.name
        printed = sim.run(deck, corner, [netlist], folder, stem)
        data = _columns(folder / wave, width)
        if printed_name not in printed:
            raise DatasheetError(f"the plotted {stem} deck printed no {printed_name}")
        run_value = _run_value(rows, row, corner.name)
        _close(row, corner.name, printed[printed_name], run_value, words)
        _close(row, corner.name, peak(data), run_value, plotted_words)
        results.append((corner.name, data))
    if len(results) != 3:
        raise DatasheetError(f"{name} has no tt, ss and ff corners to plot")
    return results


def pad_plots(name, cell, config, limits, rows, run, work):
    bench = ROOT / "benches" / "esd_pad" / "esd.sp"
    netlist = ROOT / cell["extracted"]
    for path in (bench, netlist):
        _same_file(run, path)
    # the bench's first event is the +1 A one; the rest is cut off at its first alterparam
    deck = _until(bench.read_text(), "alterparam", ["wrdata waveform.txt v(PAD) v(VDD)"], _shown(bench))
    traces = _three_corners(name, config, limits, rows, work, deck, netlist, ("esd_wave", "waveform.txt", 4),
                            ("v_pad_pos", "v_pad_pos_v", "peak pad voltage"),
                            ("highest plotted pad voltage", lambda data: float(data[:, 1].max())))

    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=FIGURE_SIZE)
    for (corner, data), colour in zip(traces, CORNER_STYLES):
        axes.plot(data[:, 0] * 1e9, data[:, 1], "-", color=colour, label=f"PAD {corner}")
        axes.plot(data[:, 2] * 1e9, data[:, 3], "--", color=colour, label=f"VDD {corner}")
    axes.set_xlabel("time (ns)")
    _axes(axes, "voltage (V)", log=False)
    _save(pyplot, figure, work / f"{name}_v_pad.png")
    text = ("The pad and the VDD rail while +1 A is forced into PAD for 100 ns with 10 ns edges, VSS grounded "
            f"and VDD unpowered, at tt, ss and ff on {_shown(netlist)}, by the first event of the esd bench. "
            f"The peak of each trace agrees with the run's v_pad_pos within {100 * AGREEMENT:g} %.")
    return [(f"{name}_v_pad.png", "v_pad and VDD against time during the +1 A event")], text


def mux_plots(name, cell, config, limits, rows, run, work, signoff):
    bench = ROOT / "benches" / "cal_mux" / "ron.sp"
    netlist = Path(signoff) / config["name"] / "netlists" / f"{cell['name']}.spice"
    _same_file(run, bench)
    _same_file(run, ROOT / cell["layout"])
    if not netlist.is_file():
        raise DatasheetError(f"no extraction at {_shown(netlist)}; the run's pex netlist is plotted")
    deck = _until(bench.read_text(), ".endc", ["wrdata ron_sweep.txt vin r_a r_b"], _shown(bench))
    sweeps = _three_corners(name, config, limits, rows, work, deck, netlist, ("ron_sweep", "ron_sweep.txt", 6),
                            ("r_on", "r_on_max_ohm", "worst on-resistance"),
                            ("highest plotted on-resistance", lambda data: float(max(data[:, 3].max(), data[:, 5].max()))))

    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=FIGURE_SIZE)
    for (corner, data), colour in zip(sweeps, CORNER_STYLES):
        axes.plot(data[:, 1], data[:, 3], "-", color=colour, label=f"IN_A {corner}")
        axes.plot(data[:, 1], data[:, 5], "--", color=colour, label=f"IN_B {corner}")
    axes.set_xlabel("V_in (V)")
    _axes(axes, "R_on (ohm)", log=False)
    _save(pyplot, figure, work / f"{name}_r_on.png")
    text = ("R_on of each path against its input from 0 to 3.3 V at tt, ss and ff, on the run's extraction "
            f"{_shown(netlist)}, by the ron bench with OUT held 5 mV above and below the input. The highest point "
            f"at each corner agrees with the run's r_on within {100 * AGREEMENT:g} %.")
    return [(f"{name}_r_on.png", "R_on of each path against V_in")], text


def plots(name, config, limits, cell, rows, run, work, signoff):
    if name in ("fst", "fst_q"):
        return transformer_plots(name, cell, limits, rows, run, work)
    if name == "esd_pad":
        return pad_plots(name, cell, config, limits, rows, run, work)
    if name == "cal_mux":
        return mux_plots(name, cell, config, limits, rows, run, work, signoff)
    raise DatasheetError(f"no plots are defined for {name}")


# the document

def _number(value):
    return f"{value:.5g}"


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(str(cell).replace("|", "\\|") for cell in row) + " |" for row in rows]


def _limit(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}{unit}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}{unit}")
    return " and ".join(parts)


def _cell_at(row, corner):
    if row.drawn:
        return _number(row.values[0].value)
    here = [value.value for value in row.values if value.corner == corner]
    if not here:
        return "not run"
    if "samples" in row.spec:
        return f"{_number(min(here))} to {_number(max(here))} over {len(here)} samples"
    if len(here) > 1:
        least = worst(row.spec, [value for value in row.values if value.corner == corner])[0]
        return f"{_number(least.value)} (worst of {len(here)})"
    return _number(here[0])


def _margin_text(row):
    unit = f" {row.spec['unit']}" if row.spec.get("unit") else ""
    share = f" ({100 * row.margin / abs(row.bound):.1f} % of the limit)" if row.bound and unit != " %" else ""
    where = "the layout" if row.drawn else row.worst.where
    return f"{_number(row.margin)}{unit}{share} at {where}"


def document(name, config, limits, cell, rows, run, pending_rows, signoff, images, plot_text):
    corner_names = [corner["name"] for corner in limits["corner"]]
    description = CELLS[name][0]
    command = f"python3 -m novwind.views.datasheet {name}"
    lines = [f"# {name}", "",
             f"{name} is {description}. Its layout is `{cell['layout']}`. This datasheet was written by "
             f"`{command}` from the sign-off run `{run.ident}` and is rebuilt, never edited by hand.", "",
             f"The run's verdict was {run.verdict}."]
    not_run = run.report.get("not_run", [])
    if not_run:
        lines[-1] += f" It left out {', '.join(not_run)}, so it is not a sign-off of the cell."
    lines += [""]

    lines += ["## Ports", ""] + _table(["port", "role"], ports(name, cell)) + [""]

    corner_rows = []
    for corner in limits["corner"]:
        extra = ", ".join(f"{key} = {value}" for key, value in corner.get("params", {}).items())
        corner_rows.append([corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                            corner.get("res", "typ"), corner.get("cap", "typ"), extra or "none"])
    lines += ["## Corners", "",
              "Every row is simulated at each corner unless the row names fewer.", ""]
    lines += _table(["corner", "process", "VDD (V)", "temperature (C)", "res", "cap", "parameters"], corner_rows)
    lines += [""] + ([USE[name], ""] if name in USE else [])

    table = []
    for row in rows:
        table.append([row.name, row.spec.get("about", ""), _limit(row.spec), "stretch" if row.stretch else "binding",
                      *(_cell_at(row, corner) for corner in corner_names),
                      _margin_text(row), "met" if row.met else "missed", f"`{run.ident}`"])
    netlists = sorted({value.netlist for row in rows for value in row.values})
    netlists = " and ".join(netlists) + (" netlist" if len(netlists) == 1 else " netlists, as the run marks each value")
    lines += ["## Specification", "",
              "Values are in the unit of the row's limit. The margin is the distance to the nearer limit, "
              "negative where a value misses it, taken at the value of least margin over the corners, samples "
              f"and conditions. A binding row gates sign-off and a stretch row does not. Every value was taken on the "
              f"{netlists} by the run in the last column.", ""]
    lines += _table(["row", "definition", "limit", "kind", *corner_names, "worst margin", "status", "run"], table)
    notes = []
    for row in rows:
        if row.drawn:
            notes.append(f"{row.name} is taken from {row.values[0].label or 'the layout'} and holds at every corner.")
        elif "at" in row.spec:
            conditions = ", ".join(f"{key} = {value}" for key, value in row.spec["at"].items())
            notes.append(f"{row.name} is simulated at {conditions} at each corner.")
        if "corners" in row.spec:
            reason = row.spec.get("reason", "the limits name no reason")
            notes.append(f"{row.name} runs at {', '.join(row.spec['corners'])} only, because {reason}.")
    if notes:
        lines += ["", *notes]
    lines += [""]

    unmet = [row for row in rows if not row.met]
    lines += ["## Unmet rows", ""]
    if unmet:
        reasons = dict(pending_rows)
        unmet_rows = []
        for row in unmet:
            key = next((key for key in reasons if key == f"stretch:{name}:{row.name}"
                        or key == f"{name}:spec:{row.name}"), None)
            unmet_rows.append([row.name, "stretch" if row.stretch else "binding", _number(row.worst.value),
                               _limit(row.spec), row.worst.where, f"`{key}`" if key else "not on the pending list"])
        lines += _table(["row", "kind", "worst", "limit", "at", "pending row"], unmet_rows)
    else:
        lines += ["Every row is met at every corner."]
    lines += [""]

    lines += ["## Open items", ""]
    if pending_rows:
        lines += [f"The rows of the project's pending list that name {name}, as the list gives them.", ""]
        lines += _table(["key", "reason"], [[f"`{key}`", reason] for key, reason in pending_rows])
    else:
        lines += [f"The project's pending list holds no row for {name}."]
    lines += [""]

    lines += ["## Plots", ""]
    if images:
        lines += [plot_text]
        for image, caption in images:
            lines += ["", f"![{caption}]({image})"]
    else:
        lines += ["The plots were left out of this build (--no-plots)."]
    lines += [""]

    inputs = [[f"`{path}`", f"`{digest[:16]}`"] for path, digest in sorted(run.report["inputs"].items())]
    lines += ["## Run", "",
              f"The run id `{run.ident}` joins signoff's version ({run.report['version']}), the verdict "
              f"({run.report['verdict']}), the UTC time at which the run wrote its report.json "
              f"({run.when:%Y-%m-%d %H:%M:%S}) and the first 8 hex digits of a SHA-256 over the run's input "
              f"hashes ({run.digest}), one `path hash` line per input in path order. The datasheet read "
              f"{_shown(Path(signoff) / config['name'])}/report.json and spec/values.csv. The run read these inputs "
              "(first 16 hex digits of each SHA-256):", ""]
    lines += _table(["input", "SHA-256"], inputs) + [""]
    return "\n".join(lines)


def build(name, signoff, out, with_plots=True):
    config, limits, cell = configuration(name)
    ports(name, cell)
    folder = Path(signoff) / config["name"]
    run = read_report(folder / "report.json")
    if run.report["name"] != config["name"]:
        raise DatasheetError(f"{_shown(folder / 'report.json')} is of {run.report['name']}, not {config['name']}")
    corner_names = [corner["name"] for corner in limits["corner"]]
    values = read_values(folder / "spec" / "values.csv", corner_names)
    rows = spec_table(limits, values, {entry.get("name") for entry in config.get("cell", [])})
    agree(run, rows)
    pending_rows = pending(name)

    out = Path(out)
    with tempfile.TemporaryDirectory(prefix="datasheet_") as work:
        work = Path(work)
        images, plot_text = plots(name, config, limits, cell, rows, run, work, signoff) if with_plots else ([], "")
        text = document(name, config, limits, cell, rows, run, pending_rows, signoff, images, plot_text)
        out.mkdir(parents=True, exist_ok=True)
        for image, _ in images:
            (out / image).write_bytes((work / image).read_bytes())
    target = out / f"{name}.md"
    target.write_text(text)
    return target, images


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m novwind.views.datasheet",
                                     description="the datasheet of a cell from its sign-off run")
    parser.add_argument("cell")
    parser.add_argument("--signoff", default="build/signoff", help="folder of the sign-off runs")
    parser.add_argument("--out", default="datasheets")
    parser.add_argument("--no-plots", action="store_true", help="write the tables only")
    arguments = parser.parse_args(argv)
    from novwind import kit, sim
    from novwind.model import fst, twoport

    failures = (DatasheetError, OSError, sim.SimulationError, kit.KitError, twoport.ExtractionError) + fst.FAILURES
    try:
        target, images = build(arguments.cell, arguments.signoff, arguments.out, not arguments.no_plots)
    except failures as error:
        print(f"datasheet: FAIL: {arguments.cell}: {error}", file=sys.stderr)
        return 1
    print(f"wrote {target}" + (f" and {', '.join(image for image, _ in images)}" if images else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
