"""Shared by the cal_mux studies: design variants and parallel bench runs."""

import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

# the pad's study helpers serve the mux as they are
from esd_pad_runs import publish, stamp, variant  # noqa: E402,F401

from novwind import sim  # noqa: E402
from novwind.blocks import cal_mux  # noqa: E402

DESIGN = ROOT / "designs" / "cal_mux.toml"
LIMITS = cal_mux.LIMITS
BENCHES = cal_mux.BENCHES
WORKERS = 2


def corners():
    return sim.corners(LIMITS)


def design():
    return cal_mux.read(DESIGN)


def netlist(design_table):
    return cal_mux.netlist(design_table, "a study variant")


def _one(job):
    text, bench, corner = job
    folder = Path(tempfile.mkdtemp(prefix="cal_mux_study_"))
    path = folder / "cal_mux.spice"
    path.write_text(text)
    deck = Path(bench) if Path(bench).is_absolute() else BENCHES / bench
    return sim.run(deck.read_text(), corner, [path], folder, deck.stem)


def run_all(jobs):
    """Each job is (netlist text, bench file name or path, corner); figures come back in order."""
    with ProcessPoolExecutor(WORKERS) as pool:
        return list(pool.map(_one, jobs))
