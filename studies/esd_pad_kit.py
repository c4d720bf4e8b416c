import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent))

import esd_pad_runs as runs
from novwind import sim

# five times the 2000 points that a 200 ns event takes at its 0.1 ns step; a transient that needs more
# is reported with its count and the time it reached
POINTS = 10000
# a hang guard only: a run still going after this fails the study
GUARD_S = 7200
WORKERS = min(3, runs.WORKERS)
REFERENCES = {"kit analog pad": "kit_pad.spice", "kit analog pad with the kit supply pad": "kit_pad_ring.spice"}
EVENTS = ("+1 A", "-1 A", "ramp")
FIGURES = ("v_pad_pos_v", "v_rail_peak_v", "v_pad_neg_v", "i_ramp_peak_ma", "i_leak_na", "i_vdd_ua", "c_pad_ff")


def _one(job):
    label, wrapper, bench, corner = job
    folder = Path(runs.tempfile.mkdtemp(prefix="esd_kit_"))
    cells = [runs.io_netlist(), runs.BENCHES / wrapper]
    deck = (runs.BENCHES / bench).read_text()
    if bench == "esd.sp":
        return sim.run_counted(deck, corner, cells, folder, "esd", POINTS, limit_s=GUARD_S).transients
    return sim.run(deck, corner, cells, folder, Path(bench).stem, limit_s=GUARD_S)


def shown(figures):
    return ", ".join(f"{key} {figures[key]:.4g}" for key in FIGURES if key in figures) or "no figure"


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

    # the slow pulse runs go first, those with the supply pad ahead
    order = sorted(range(len(jobs)), key=lambda index: (jobs[index][2] != "esd.sp", jobs[index][1] == "kit_pad.spice"))
    with ProcessPoolExecutor(WORKERS) as pool:
        done = dict(zip(order, pool.map(_one, [jobs[index] for index in order])))
    results = [done[index] for index in range(len(jobs))]

    lines = [runs.stamp("esd_pad_kit.py") + ": the kit's analog pad (sg13g2_IOPadAnalog) on the",
             f"esd_pad benches; leakage at 85 C and 3.3 V as its row; every transient stops after {POINTS} time",
             "points, and one that stops short of its end time is listed with the time it reached and no figure"]
    for (label, _, bench, corner), result in zip(jobs, results):
        where = f"{corner.name} {corner.temp:g} C {corner.vdd:g} V"
        if bench != "esd.sp":
            lines.append(f"{label:<40} {bench:<12} {where:<18} {shown(result)}")
            continue
        if len(result) != len(EVENTS):
            raise sim.SimulationError(f"esd.sp ran {len(result)} transients, not the {len(EVENTS)} events")
        for event, transient in zip(EVENTS, result):
            state = transient.describe()
            if transient.finished:
                state = f"{shown(transient.figures)}; {state}"
            lines.append(f"{label:<40} {bench + ' ' + event:<12} {where:<18} {state}")
    runs.publish(__file__, lines)


if __name__ == "__main__":
    main()
