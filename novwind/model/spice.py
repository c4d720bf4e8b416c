import math
import re
from pathlib import Path

from novwind import sim

# a DC operating point of the model takes well under a second
RUN_LIMIT_S = 120
_RESULT = re.compile(r"^\s*result\s*=\s*(\S+)\s*$", re.MULTILINE)
# ngspice only warns when it drops an element line it cannot parse, and still exits 0
_ERRORS = re.compile(r"^(error|.*\berror\b:)|no such vector|singular matrix|could not find|unknown subckt"
                     r"|is not a valid \w+ instance line|can't find model", re.IGNORECASE | re.MULTILINE)


class SpiceError(RuntimeError):
    pass


def run(deck, folder, name="deck"):
    """Run one ngspice deck in batch mode, single threaded, in its own folder."""
    try:
        return sim.batch(deck, folder, name, "cir", RUN_LIMIT_S, _ERRORS)
    except sim.SimulationError as error:
        raise SpiceError(str(error)) from None


def result(output):
    found = _RESULT.findall(output)
    if len(found) != 1:
        raise SpiceError(f"ngspice printed {len(found)} results, not one")
    try:
        value = float(found[0])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise SpiceError(f"ngspice printed '{found[0]}', not a number")
    return value


def dc_resistance(subckt, name, first, second, folder):
    """Resistance (ohm) between two ports of a subcircuit, the other ports left open."""
    subckt = Path(subckt).resolve()
    ports = ("P1", "P2", "P3", "P4", "SUB")
    opens = [f"Ropen{port} {port} 0 1e12" for port in ports if port not in (first, second)]
    deck = "\n".join([
        f"* DC resistance from {first} to {second}",
        f".include {subckt}",
        f"X1 {' '.join(ports)} {name}",
        f"Itest 0 {first} dc 1m",
        f"Vreturn {second} 0 dc 0",
        *opens,
        ".control",
        "set num_threads=1",
        "op",
        f"let r = v({first}) / 1m",
        "echo result = $&r",
        ".endc",
        ".end",
    ])
    return result(run(deck + "\n", folder, f"dc_{first}_{second}"))
