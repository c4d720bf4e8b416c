import math
import os
import re
import shutil
import subprocess
from pathlib import Path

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
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not installed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.cir").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=folder, capture_output=True, text=True,
                              timeout=RUN_LIMIT_S, env=environment)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice ran past {RUN_LIMIT_S} s on {name}") from None
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    if done.returncode != 0 or _ERRORS.search(output):
        reason = next((line for line in output.splitlines() if _ERRORS.search(line)), f"exit {done.returncode}")
        raise SpiceError(f"ngspice failed on {name}: {reason.strip()}")
    return output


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
