import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent))

import esd_pad_runs as runs

GMIN = (None, 1e-15)


def main():
    known = runs.corners()
    text = runs.netlist(runs.design())
    deck = (runs.BENCHES / "dc.sp").read_text()
    points = [(name, gmin) for name in ("tt", "ss", "ff") for gmin in GMIN]
    folder = Path(runs.tempfile.mkdtemp(prefix="esd_gmin_"))
    jobs = []
    for name, gmin in points:
        # ngspice's gmin sits across every junction, so the bench is run once more with it lowered
        lowered = deck.replace(".control", f".option gmin={gmin}\n.control", 1) if gmin else deck
        variant = folder / f"dc_gmin_{gmin or 'default'}.sp"
        variant.write_text(lowered)
        jobs.append((text, str(variant), known[name].with_(temp=85, vdd=3.3)))
    results = runs.run_all(jobs)
    lines = [runs.stamp("esd_pad_leakage.py") + ": pad leakage at 85 C and 3.3 V with ngspice's",
             "default gmin (1e-12 S) and with gmin lowered to 1e-15 S",
             "corner  gmin S    i_leak_na  i_vdd_ua"]
    for (name, gmin), figures in zip(points, results):
        lines.append(f"{name:<6}  {gmin or 1e-12:<8.0e}  {figures['i_leak_na']:>9.3g}  {figures['i_vdd_ua']:>8.3g}")
    runs.publish(__file__, lines)


if __name__ == "__main__":
    main()
