import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent))

import esd_pad_runs as runs

# one unit of each, 35 um2 of junction; the antenna diodes at the kit analog pad's finger size
UNITS = {
    "diodevdd_2kv": "X1 K A K diodevdd_2kv",
    "dpantenna": "X1 A K dpantenna l=1.26u w=27.78u",
    "diodevss_2kv": "X1 A K A diodevss_2kv",
    "dantenna": "X1 A K dantenna l=1.26u w=27.78u",
}
CURRENTS = ("1m", "10m", "100m", "250m", "500m", "1")


def main():
    corner = runs.corners()["tt"]
    jobs = [(f".subckt unit A K\n{line}\n.ends unit\n", "diode.sp", corner) for line in UNITS.values()]
    results = runs.run_all(jobs)
    lines = [runs.stamp("esd_pad_diodes.py") + ": forward drop (V) of one unit, current forced into",
             f"its anode, at {corner.name} ({corner.temp:g} C); a quarter of 1 A is one of four diodevdd units",
             "unit          " + "".join(f"{current + 'A':>10}" for current in CURRENTS)]
    for name, figures in zip(UNITS, results):
        lines.append(f"{name:<14}" + "".join(f"{figures[f'v_at_{current}']:>10.4g}" for current in CURRENTS))
    runs.publish(__file__, lines)


if __name__ == "__main__":
    main()
