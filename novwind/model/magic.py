import re
from dataclasses import dataclass, field
from pathlib import Path

SUBSTRATE_NETS = ("untied_substrate", "0", "sub", "vsubs", "substrate", "gnd")
SCALE = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9, "m": 1e12, "": 1e15}
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[afpnum])?f?$", re.IGNORECASE)


class NetlistError(ValueError):
    pass


@dataclass
class Capacitance:
    coils: float
    substrate: list
    other: float
    lines: int
    unknown: dict = field(default_factory=dict)


def femtofarads(text):
    match = _NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"'{text}' is not a capacitance")
    value, suffix = match.groups()
    suffix = (suffix or "").lower()
    if suffix == "meg":
        raise NetlistError(f"'{text}' is not a capacitance")
    return float(value) * SCALE[suffix]


def read(path, coils=(("P1", "P3"), ("P2", "P4"))):
    """Capacitance (fF) between the coils and from each coil to the substrate in a
    netlist extracted by Magic."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no extracted netlist at {path}")
    owner = {port.lower(): index for index, ports in enumerate(coils) for port in ports}
    result = Capacitance(0.0, [0.0] * len(coils), 0.0, 0)
    seen = set()
    inside = False
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = True
            seen.update(word.lower() for word in words[2:])
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not keyword.startswith("c"):
            continue
        if len(words) < 4 or not inside:
            raise NetlistError(f"line {number} of {path.name} is no capacitor inside the subcircuit: {line.strip()}")
        a, b = words[1].lower(), words[2].lower()
        value = femtofarads(words[3])
        result.lines += 1
        sides = [owner.get(a), owner.get(b)]
        grounds = [net in SUBSTRATE_NETS for net in (a, b)]
        if None not in sides and sides[0] != sides[1]:
            result.coils += value
        elif sides[0] is not None and grounds[1]:
            result.substrate[sides[0]] += value
        elif sides[1] is not None and grounds[0]:
            result.substrate[sides[1]] += value
        else:
            result.other += value
            for net in (a, b):
                if net not in owner and net not in SUBSTRATE_NETS:
                    result.unknown[net] = result.unknown.get(net, 0.0) + value
    missing = [port for port in owner if port not in seen]
    if missing:
        raise NetlistError(f"{path.name} has no port {', '.join(sorted(missing)).upper()}")
    if not result.lines:
        raise NetlistError(f"{path.name} holds no capacitor")
    return result
