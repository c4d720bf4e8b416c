import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent))

import esd_pad_runs as runs
from novwind import sim

# the kit pad's 1 A events are slow to converge, so each run stops at this limit and keeps what it printed
LIMIT_S = 900
REFERENCES = {"kit analog pad": "kit_pad.spice", "kit analog pad with the kit supply pad": "kit_pad_ring.spice"}
FIGURES = ("v_pad_pos_v", "v_rail_peak_v", "v_pad_neg_v", "i_ramp_peak_ma", "i_leak_na", "i_vdd_ua", "c_pad_ff")


def _one(job):
    label, wrapper, bench, corner = job
    folder = Path(runs.tempfile.mkdtemp(prefix="esd_kit_"))
    cells = [runs.io_netlist(), runs.BENCHES / wrapper]
    deck = (runs.BENCHES / bench).read_text()
    try:
        return label, corner.name, sim.run(deck, corner, cells, folder, Path(bench).stem, limit_s=LIMIT_S), ""
    except sim.SimulationError as error:
        seen = folder / f"{Path(bench).stem}.log"
        return label, corner.name, sim.figures(seen.read_text()) if seen.exists() else {}, str(error)


def main():
    known = runs.corners()
    jobs = []
    for name in ("tt", "ss"):
        corner = known[name]
        jobs.append(("kit analog pad", "kit_pad.spice", "dc.sp", corner))
        jobs.append(("kit analog pad", "kit_pad.spice", "dc.sp", corner.with_(temp=85, vdd=3.3)))
        jobs.append(("kit analog pad", "kit_pad.spice", "ac.sp", corner))
        for label, wrapper in REFERENCES.items():
            jobs.append((label, wrapper, "esd.sp", corner))
    with ProcessPoolExecutor(runs.WORKERS) as pool:
        results = list(pool.map(_one, jobs))
    lines = [runs.stamp("esd_pad_kit.py") + ": the kit's analog pad (sg13g2_IOPadAnalog) on the",
             "esd_pad benches; leakage at 85 C and 3.3 V as its row; each run stops after "
             f"{LIMIT_S} s and keeps what it printed"]
    for (label, _, bench, corner), (_, name, figures, error) in zip(jobs, results):
        where = f"{name} {corner.temp:g} C {corner.vdd:g} V"
        shown = ", ".join(f"{key} {figures[key]:.4g}" for key in FIGURES if key in figures) or "no figure"
        lines.append(f"{label:<40} {bench:<7} {where:<18} {shown}" + (f"; stopped: {error}" if error else ""))
    runs.publish(__file__, lines)


if __name__ == "__main__":
    main()
