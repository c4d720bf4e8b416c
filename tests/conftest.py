from pathlib import Path

import klayout.db as db
import pytest

from novwind import kit
from novwind.blocks import fst

ROOT = Path(__file__).resolve().parent.parent


REFERENCE = ROOT / "tests" / "cases" / "fst_reference.toml"


@pytest.fixture(scope="session")
def design():
    return fst.FstParameters.from_toml(REFERENCE)


@pytest.fixture(scope="session")
def fst_gds(tmp_path_factory, design):
    path = tmp_path_factory.mktemp("fst") / "fst.gds"
    fst.write_gds(fst.build(design), path)
    return path


VARIANTS = [(2, 60.0, "Metal4"), (3, 70.0, "Metal5"), (5, 110.0, "Metal4"), (6, 130.0, "Metal3"), (7, 150.0, "Metal5")]


@pytest.fixture(scope="session")
def fst_variant(tmp_path_factory, design):
    # other turn counts and lower metals, each built once
    import dataclasses

    built = {}

    def variant(turns, inner_diameter_um, lower_metal):
        key = (turns, inner_diameter_um, lower_metal)
        if key not in built:
            parameters = dataclasses.replace(design, turns=turns, inner_diameter_um=inner_diameter_um, lower_metal=lower_metal)
            built[key] = tmp_path_factory.mktemp("variant") / "fst.gds"
            fst.write_gds(fst.build(parameters), built[key])
        return built[key]
    return variant


@pytest.fixture
def garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    return path


def read_layout(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cells()[0]


def region(layout, cell, layer):
    result = db.Region(cell.begin_shapes_rec(layout.layer(*layer)))
    result.merge()
    return result


def kit_drc(gds, top, run_dir):
    # the kit's own deck, density left to the finished tile; one thread, because the deck took no
    # longer on the pad with eight and once crashed (exit 11) with them while other runs shared the cores
    import os
    import subprocess

    import klayout.rdb as rdb

    deck = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
    python = os.environ.get("PYTHON_EXE", "python3")
    result = subprocess.run([python, str(deck), f"--path={gds}", f"--topcell={top}", f"--run_dir={run_dir}",
                             "--no_density", "--mp=1", "--density_thr=1"], capture_output=True, text=True, timeout=600)
    reports = list(Path(run_dir).glob("*_full.lyrdb"))
    assert reports, f"kit DRC wrote no report (exit {result.returncode}):\n{result.stdout[-2000:]}{result.stderr[-2000:]}"
    database = rdb.ReportDatabase()
    database.load(str(reports[0]))
    return {category.name(): category.num_items() for category in database.each_category() if category.num_items()}


def bridge_east_crossing(layout, top):
    """Join the two coils with TopMetal2 across the lanes of the outermost east crossing."""
    region = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("TopVia2"))))
    east = max((polygon.bbox() for polygon in region.each() if abs(polygon.bbox().center().y) < 1000),
               key=lambda box: box.center().x)
    top.shapes(layout.layer(*kit.layer("TopMetal2"))).insert(db.Box(east.left - 4000, -500, east.right, 500))


def patched_layout(patch, tmp_path):
    # the library and the design are copied, so the patch never touches the checkout
    import os
    import shutil
    import subprocess

    patch = Path(patch) if Path(patch).is_absolute() else ROOT / patch
    if not patch.is_file():
        pytest.fail(f"no patch at {patch}")
    if shutil.which("patch") is None:
        pytest.fail("the patch tool is not on the path")
    copy = Path(tmp_path) / "project"
    for folder in ("novwind", "designs"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))

    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "--no-backup-if-mismatch",
                              "--reject-file=-", "--input", str(patch)], cwd=copy, capture_output=True, text=True)
    if applied.returncode:
        pytest.fail(f"{patch.name} does not apply (exit {applied.returncode}):\n{applied.stdout}{applied.stderr}")

    gds = copy / "build" / "gds" / "fst.gds"
    environment = dict(os.environ, PYTHONPATH=str(copy))
    built = subprocess.run(["python3", "-m", "novwind.blocks.fst", str(REFERENCE), str(gds)], cwd=copy,
                           env=environment, capture_output=True, text=True, timeout=600)
    if built.returncode or not gds.is_file():
        pytest.fail(f"the copy patched with {patch.name} does not build (exit {built.returncode}):\n"
                    f"{built.stdout[-2000:]}{built.stderr[-2000:]}")
    return gds


def without_key(monkeypatch, module, name, key):
    """Patch module.name to return its dictionary less one key, as a kit with a value missing."""
    real = getattr(module, name)

    def patched(*args, **kwargs):
        values = dict(real(*args, **kwargs))
        del values[key]
        return values

    monkeypatch.setattr(module, name, patched)
