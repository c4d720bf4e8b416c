import math

from novwind.model.fst import K_LP, K_RP, ModelError

PORTS = ("P1", "P2", "P3", "P4", "SUB")


def ladder(l_series, r_dc):
    """Two-branch skin ladder of one half coil (the transformer paper's equation (3)):
    L1 in series with R_par, which is shunted by R_ser in series with L2."""
    r_parallel = (1 + 1 / K_RP) * r_dc / 2
    r_series = K_RP * r_parallel
    l_first = l_series / (2 + 2 * K_LP * (1 + K_RP) ** -2)
    l_second = K_LP * l_first
    return l_first, l_second, r_parallel, r_series


def _node(model, coil, name):
    first, second = model.coils[coil].ports
    return {"first": first, "centre": f"c{coil + 1}", "second": second}[name]


def capacitances(model):
    """Lumped capacitors (fF) between the model's nodes, and the oxide capacitor of each
    substrate block."""
    between = {}
    oxide = {}
    for capacitor in model.capacitors:
        for (node_a, node_b), weight in capacitor.nodes.items():
            value = capacitor.total * weight
            if capacitor.kind == "substrate":
                node = _node(model, capacitor.coils[0], node_a)
                oxide[node] = oxide.get(node, 0.0) + value
                continue
            a = _node(model, capacitor.coils[0], node_a)
            b = _node(model, capacitor.coils[1], node_b)
            if a == b:
                continue
            key = tuple(sorted((a, b)))
            between[key] = between.get(key, 0.0) + value
    return between, oxide


def _value(name, value, unit):
    if not math.isfinite(value) or value <= 0:
        raise ModelError(f"element {name} would be {value}{unit}, not a finite positive value")
    return f"{value:.6g}{unit}"


def emit(model, name=None):
    """ngspice text of one corner's subcircuit."""
    name = name or f"fst_{model.corner_name}"
    lines = [f"* {name}: fst transformer model at the {model.corner_name} stack corner, "
             f"made by novwind.model.fst from {model.gds}",
             f"* k {model.k:.5f} from the Neumann sum over the drawing (closed form {model.k_closed_form:.5f}, "
             f"not used)",
             f".subckt {name} {' '.join(PORTS)}"]
    inductors = []
    for index, coil in enumerate(model.coils):
        number = index + 1
        first, second = coil.ports
        l_first, l_second, r_parallel, r_series = ladder(coil.l_series, coil.r_dc)
        lines.append(f"* coil {coil.name}: L_DC {coil.l_dc:.5g} nH plus lead {coil.l_lead:.5g} nH, "
                     f"R_DC {coil.r_dc:.5g} ohm")
        for half, (start, end) in zip("ab", ((first, f"c{number}"), (f"c{number}", second))):
            inner = f"n{number}{half}"
            branch = f"n{number}{half}s"
            lines += [
                f"L{number}{half}1 {start} {inner} {_value(f'L{number}{half}1', l_first, 'n')}",
                f"R{number}{half}p {inner} {end} {_value(f'R{number}{half}p', r_parallel, '')}",
                f"R{number}{half}s {inner} {branch} {_value(f'R{number}{half}s', r_series, '')}",
                f"L{number}{half}2 {branch} {end} {_value(f'L{number}{half}2', l_second, 'n')}",
            ]
        inductors.append([f"L{number}{half}{part}" for half in "ab" for part in "12"])

    if not math.isfinite(model.k) or not -1 < model.k < 1 or model.k == 0:
        raise ModelError(f"element K would be {model.k}, not a coupling in (-1, 0) or (0, 1)")
    lines.append("* every ladder inductor is coupled to its counterpart in the other coil")
    for count, (one, other) in enumerate(zip(*inductors), start=1):
        lines.append(f"K{count} {one} {other} {model.k:.6f}")

    between, oxide = capacitances(model)
    lines.append("* capacitance between the coils and within each coil")
    for count, ((a, b), value) in enumerate(sorted(between.items()), start=1):
        lines.append(f"Cc{count} {a} {b} {_value(f'Cc{count}', value, 'f')}")

    lines.append("* oxide capacitance and substrate block at each coil node")
    # check every oxide capacitor before the shares, because one bad value spoils them all
    for count, (node, value) in enumerate(sorted(oxide.items()), start=1):
        _value(f"Cox{count}", value, "f")
    total = sum(oxide.values())
    for count, (node, value) in enumerate(sorted(oxide.items()), start=1):
        share = value / total
        block = f"s{count}"
        lines += [
            f"Cox{count} {node} {block} {_value(f'Cox{count}', value, 'f')}",
            f"Rsub{count} {block} SUB {_value(f'Rsub{count}', model.substrate['r_sub'] / share, '')}",
            f"Csub{count} {block} SUB {_value(f'Csub{count}', model.substrate['c_sub'] * share, 'f')}",
        ]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
