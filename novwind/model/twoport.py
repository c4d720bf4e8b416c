import argparse
import math
import re
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf

from novwind.model import spice

PORTS = ("P1", "P2", "P3", "P4", "SUB")
START_HZ = 1e8
STOP_HZ = 20e9
# a coil that has not resonated by 20 GHz is swept on to here, and no further
LAST_HZ = 100e9
POINTS_PER_DECADE = 200
K_HZ = 1e9
Z0 = 50.0
# figures the bench reads, in the order printed
FIGURES = ("l_pri_nh", "l_sec_nh", "l_mismatch_pct", "k", "srf_pri_ghz", "srf_sec_ghz", "q_pri_peak", "q_sec_peak")
# the two ends of each two-port, the first one driven as port 1
TWO_PORTS = {"pri": ("P1", "P3"), "sec": ("P2", "P4"), "xfmr": ("P1", "P2")}
GROUNDED = {"pri": (), "sec": (), "xfmr": ("P3", "P4")}


class ExtractionError(RuntimeError):
    pass


@dataclass
class Coil:
    frequency: np.ndarray
    impedance: np.ndarray
    l_nh: float
    srf_ghz: float
    q_peak: float
    q_peak_ghz: float

    @property
    def inductance_nh(self):
        return self.impedance.imag / (2 * math.pi * self.frequency) * 1e9

    @property
    def quality(self):
        return self.impedance.imag / self.impedance.real


@dataclass
class Figures:
    primary: Coil
    secondary: Coil
    k: float
    k_paper: float
    networks: dict

    def values(self):
        return {
            "l_pri_nh": self.primary.l_nh,
            "l_sec_nh": self.secondary.l_nh,
            "l_mismatch_pct": 100 * abs(self.primary.l_nh - self.secondary.l_nh)
            / ((self.primary.l_nh + self.secondary.l_nh) / 2),
            "k": self.k,
            "srf_pri_ghz": self.primary.srf_ghz,
            "srf_sec_ghz": self.secondary.srf_ghz,
            "q_pri_peak": self.primary.q_peak,
            "q_sec_peak": self.secondary.q_peak,
        }


def subcircuit(path):
    """Name and port order of the one subcircuit in a netlist file."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"no subcircuit file at {path}")
    text = path.read_text(errors="replace")
    headers = re.findall(r"^\s*\.subckt\s+(\S+)((?:[ \t]+[^\s=]+)*)\s*$", text, re.IGNORECASE | re.MULTILINE)
    if len(headers) != 1:
        raise ExtractionError(f"{path.name} holds {len(headers)} .subckt lines, not one")
    name, ports = headers[0][0], headers[0][1].split()
    if not re.search(rf"^\s*\.ends\b", text, re.IGNORECASE | re.MULTILINE):
        raise ExtractionError(f"{path.name} has no .ends")
    upper = [port.upper() for port in ports]
    if sorted(upper) != sorted(PORTS):
        raise ExtractionError(f"the port order of {name} cannot be resolved: it lists {' '.join(ports) or 'no port'}, "
                              f"not each of {' '.join(PORTS)} once")
    return name, upper


def _deck(path, name, order, kind, driven, stop_hz, start_hz):
    first, second = TWO_PORTS[kind]
    nodes = {port: f"n{port.lower()}" for port in PORTS}
    nodes["SUB"] = "0"
    for port in GROUNDED[kind]:
        nodes[port] = "0"
    lines = [f"* {kind} two-port, port {driven} driven", f".include {Path(path).resolve()}",
             f"X1 {' '.join(nodes[port] for port in order)} {name}",
             f"Vone {nodes[first]} 0 dc 0 ac {1 if driven == 1 else 0}",
             f"Vtwo {nodes[second]} 0 dc 0 ac {1 if driven == 2 else 0}"]
    # a floating coil still needs a DC path for the operating point
    for port in PORTS[:4]:
        if port not in (first, second) and nodes[port] != "0":
            lines.append(f"Ropen{port} {nodes[port]} 0 1e12")
    lines += [".control", "set num_threads=1",
              f"ac dec {POINTS_PER_DECADE} {start_hz:g} {stop_hz:g}",
              "wrdata currents.txt i(Vone) i(Vtwo)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _read_currents(folder):
    path = Path(folder) / "currents.txt"
    if not path.is_file():
        raise ExtractionError("ngspice wrote no AC data")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ExtractionError(f"ngspice's AC data cannot be read: {error}") from None
    if data.shape[1] != 6 or len(data) < 2:
        raise ExtractionError(f"ngspice's AC data has {data.shape[1]} columns, not 6")
    if not np.isfinite(data).all():
        raise ExtractionError("ngspice's AC data holds a value that is not a number")
    if not np.allclose(data[:, 0], data[:, 3]):
        raise ExtractionError("ngspice's AC data has two frequency columns that differ")
    # a source's branch current flows into its positive node from outside, so the port current is its negative
    return data[:, 0], -(data[:, 1] + 1j * data[:, 2]), -(data[:, 4] + 1j * data[:, 5])


def admittance(path, kind, folder, stop_hz=STOP_HZ, start_hz=START_HZ):
    """Frequency (Hz) and Y matrix of one two-port of the subcircuit."""
    name, order = subcircuit(path)
    columns = []
    frequency = None
    for driven in (1, 2):
        run = Path(folder) / f"{kind}_{driven}"
        run.mkdir(parents=True, exist_ok=True)
        spice.run(_deck(path, name, order, kind, driven, stop_hz, start_hz), run, "ac")
        here, one, two = _read_currents(run)
        if frequency is not None and not np.allclose(here, frequency):
            raise ExtractionError("the two drives of one two-port were swept over different frequencies")
        frequency = here
        columns.append((one, two))
    y = np.empty((len(frequency), 2, 2), dtype=complex)
    y[:, 0, 0], y[:, 1, 0] = columns[0]
    y[:, 0, 1], y[:, 1, 1] = columns[1]
    return frequency, y


def network(frequency, y, name):
    axis = skrf.Frequency.from_f(frequency, unit="Hz")
    return skrf.Network(frequency=axis, s=skrf.network.y2s(y, Z0), z0=Z0, name=name)


def _crossing(frequency, values):
    # the first place where the value passes from positive to not positive
    signs = values > 0
    for index in range(1, len(values)):
        if signs[index - 1] and not signs[index]:
            f0, f1 = frequency[index - 1], frequency[index]
            v0, v1 = values[index - 1], values[index]
            return f0 + (f1 - f0) * v0 / (v0 - v1)
    return None


def _at(frequency, values, target):
    if not frequency[0] <= target <= frequency[-1]:
        raise ExtractionError(f"{target / 1e9:g} GHz lies outside the sweep")
    return float(np.interp(math.log(target), np.log(frequency), values))


def coil(path, kind, folder):
    frequency, y = admittance(path, kind, folder)
    ntw = network(frequency, y, f"{Path(path).stem}_{kind}")
    impedance = 1 / ntw.y[:, 0, 0]
    if not impedance.imag[0] > 0:
        raise ExtractionError(f"the {kind} coil is not inductive at {frequency[0] / 1e9:g} GHz")
    srf = _crossing(frequency, impedance.imag)
    if srf is None:
        # sweep on past 20 GHz before giving up; the end of a sweep is no resonance
        far, far_y = admittance(path, kind, Path(folder) / "far", LAST_HZ, STOP_HZ)
        srf = _crossing(far, (1 / far_y[:, 0, 0]).imag)
        if srf is None:
            raise ExtractionError(f"Im(1/Y11) of the {kind} coil does not cross zero below {LAST_HZ / 1e9:g} GHz, "
                                  f"so it has no self-resonance in the sweep")
    quality = impedance.imag / impedance.real
    below = frequency < srf
    peak = int(np.argmax(np.where(below, quality, -np.inf)))
    inductance = impedance.imag / (2 * math.pi * frequency) * 1e9
    return Coil(frequency, impedance, _at(frequency, inductance, K_HZ), srf / 1e9, float(quality[peak]),
                frequency[peak] / 1e9), ntw


def coupling(path, folder):
    """Signed k from Z of the transformer two-port at 1 GHz, and the paper's equation (15)."""
    frequency, y = admittance(path, "xfmr", folder)
    ntw = network(frequency, y, f"{Path(path).stem}_xfmr")
    z = ntw.z
    imag = {key: _at(frequency, z[:, i, j].imag, K_HZ) for key, (i, j) in
            {"11": (0, 0), "12": (0, 1), "21": (1, 0), "22": (1, 1)}.items()}
    if imag["11"] <= 0 or imag["22"] <= 0:
        raise ExtractionError("the transformer two-port is not inductive at 1 GHz")
    k = imag["21"] / math.sqrt(imag["11"] * imag["22"])
    ratio = imag["12"] * imag["21"] / (imag["11"] * imag["22"])
    paper = math.sqrt(ratio) if ratio >= 0 else math.nan
    return k, paper, ntw


def extract(path, folder):
    primary, primary_network = coil(path, "pri", folder)
    secondary, secondary_network = coil(path, "sec", folder)
    k, paper, transformer = coupling(path, folder)
    figures = Figures(primary, secondary, k, paper,
                      {"pri": primary_network, "sec": secondary_network, "xfmr": transformer})
    for name, value in figures.values().items():
        if not math.isfinite(value):
            raise ExtractionError(f"{name} is {value}, not a number")
    return figures


def write_touchstone(figures, folder, stem):
    written = []
    for kind, ntw in figures.networks.items():
        target = Path(folder) / f"{stem}_{kind}"
        ntw.write_touchstone(str(target), skrf_comment=False)
        written.append(target.with_suffix(".s2p"))
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m novwind.model.twoport",
                                     description="L, Q, k and SRF of a transformer subcircuit from ngspice AC runs")
    parser.add_argument("subckt")
    parser.add_argument("--run", help="run folder (a fresh temporary one by default)")
    arguments = parser.parse_args(argv)

    runs = None if arguments.run else tempfile.TemporaryDirectory(prefix="twoport_")
    folder = Path(arguments.run or runs.name)
    try:
        figures = extract(arguments.subckt, folder)
        write_touchstone(figures, Path(arguments.subckt).parent, Path(arguments.subckt).stem)
    except (ExtractionError, spice.SpiceError, OSError) as error:
        print(f"twoport: FAIL: {error}", file=sys.stderr)
        return 1
    finally:
        if runs:
            runs.cleanup()
    for name, value in figures.values().items():
        print(f"{name} = {value:.6g}")
    print(f"# k by the paper's equation (15), a magnitude: {figures.k_paper:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
