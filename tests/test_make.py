import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TARGET = "build/extract/esd_pad.spice"
GDS = "build/gds/esd_pad.gds"
LINKED = ["novwind", "designs", "pyproject.toml", "setup.py"]

# the present module also takes designs/esd_pad.toml and stops on its usage error, before reading the layout
def make(scratch, *arguments):
    # kept clear of the flags of any make that runs pytest
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    command = [shutil.which("make"), "--no-print-directory", "-f", str(ROOT / "Makefile"), "-C", str(scratch),
               f"PYTHON={sys.executable}", *arguments]
    return subprocess.run(command, capture_output=True, text=True, env=environment, timeout=300)


@pytest.fixture(scope="module", params=["garbled", "missing"])
def failed(request, tmp_path_factory):
    assert shutil.which("make"), "make is not on the path"
    scratch = tmp_path_factory.mktemp(f"make_{request.param}")
    for name in LINKED:
        (scratch / name).symlink_to(ROOT / name)

    # a stale netlist, then the stamp and the layout, each newer than everything it depends on
    inputs = [ROOT / "pyproject.toml", ROOT / "setup.py", ROOT / "designs" / "esd_pad.toml"]
    inputs += list((ROOT / "novwind").rglob("*.py"))
    base = max(path.stat().st_mtime for path in inputs)
    stale = scratch / TARGET
    stale.parent.mkdir(parents=True)
    stale.write_text("* stale netlist\n.subckt esd_pad PAD VDD VSS\n.ends esd_pad\n")
    os.utime(stale, (base + 1, base + 1))
    stamp = scratch / "build" / "deps.stamp"
    stamp.touch()
    os.utime(stamp, (base + 2, base + 2))

    # a missing layout is taken as old, so make runs the extraction on it instead of drawing the pad
    if request.param == "garbled":
        layout = scratch / GDS
        layout.parent.mkdir(parents=True)
        layout.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
        os.utime(layout, (base + 3, base + 3))
        options = []
    else:
        options = ["-o", GDS]

    planned = make(scratch, "-n", *options, TARGET)
    assert planned.returncode == 0, planned.stderr
    assert planned.stdout.splitlines() == [
        f"rm -f {TARGET}", f"{sys.executable} -m novwind.extract.esd_pad {GDS} {TARGET}"]

    return scratch, make(scratch, *options, TARGET)


def test_failed_extraction_leaves_no_netlist(failed):
    scratch, result = failed
    assert result.returncode != 0, result.stdout + result.stderr
    assert f"{TARGET}] Error" in result.stderr
    assert not (scratch / TARGET).exists()


def test_failed_extraction_says_why_and_writes_nothing(failed):
    scratch, result = failed
    printed = [line for line in result.stderr.splitlines() if not line.startswith("make")]
    assert len(printed) == 1 and printed[0].startswith("esd_pad extraction:"), result.stderr
    assert not any((scratch / "build" / "extract").iterdir())
