import os
import shutil
import subprocess
from pathlib import Path

import pytest

from novwind import cli

ROOT = Path(__file__).resolve().parent.parent
REFERENCE = ROOT / "tests" / "cases" / "fst_reference.toml"
PARAMETERS = ["--turns", "4", "--width", "4.99", "--space", "3.01", "--inner", "100", "--lower", "Metal5"]
OUTPUTS = ["fst.gds", "fst_nominal.sp", "fst_thin.sp", "fst_thick.sp", "fst_report.txt"] + [
    f"fst_{corner}_{kind}.s2p" for corner in ("nominal", "thin", "thick") for kind in ("pri", "sec", "xfmr")]


def run(arguments, capsys):
    status = cli.main(["fst"] + arguments)
    captured = capsys.readouterr()
    return status, captured.out, captured.err


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    # the installed command, with the checkout ahead of any other copy of the library
    command = shutil.which("novwind")
    assert command, "the novwind command is not on the path; run make"
    out = tmp_path_factory.mktemp("cli") / "first"
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    done = subprocess.run([command, "fst", "--design", str(REFERENCE), "--out", str(out)], capture_output=True,
                          text=True, env=environment, timeout=600)
    assert done.returncode == 0, done.stderr
    return out, done.stdout


def test_command_writes_every_output(generated):
    out, printed = generated
    assert sorted(path.name for path in out.iterdir()) == sorted(OUTPUTS)
    for step in ("drawing the layout", "modelling the three stack corners", "two-port extraction at the thick corner"):
        assert f"novwind fst: {step}" in printed
    report = (out / "fst_report.txt").read_text()
    assert report in printed
    assert "box 158.99 x 157.98 um" in report
    assert [line.split()[0] for line in report.splitlines()[3:6]] == ["nominal", "thin", "thick"]


def test_same_parameters_give_the_same_bytes(generated, tmp_path, capsys):
    out, _ = generated
    status, _, err = run(PARAMETERS + ["--out", str(tmp_path / "second")], capsys)
    assert status == 0, err
    for name in OUTPUTS:
        assert (tmp_path / "second" / name).read_bytes() == (out / name).read_bytes(), name


def test_files_already_in_the_folder_stay(tmp_path, capsys):
    out = tmp_path / "out"
    out.mkdir()
    (out / "notes.txt").write_text("kept\n")
    status, _, err = run(["--design", str(REFERENCE), "--out", str(out)], capsys)
    assert status == 0, err
    assert (out / "notes.txt").read_text() == "kept\n"
    status, _, err = run(["--turns", "0", "--width", "4.99", "--space", "3.01", "--inner", "100",
                          "--out", str(out)], capsys)
    assert status == 1
    assert (out / "notes.txt").read_text() == "kept\n" and len(list(out.iterdir())) == len(OUTPUTS) + 1


@pytest.mark.parametrize("change, message", [
    ({"--width": "1.5"}, "TM2.a"),
    ({"--space": "1.9", "--width": "6.1"}, "TM2.b"),
    ({"--width": "4.995"}, "multiple of 10 nm"),
    ({"--space": "3.012"}, "off the 5 nm grid"),
    ({"--inner": "100.003"}, "off the 5 nm grid"),
    ({"--lower": "Metal9"}, "is not one of"),
    ({"--space": "2.5"}, "pitch"),
    ({"--inner": "40"}, "too small for the steps"),
    ({"--turns": "0"}, "turns must be a whole number from 1 to 10"),
    ({"--turns": "11"}, "turns must be a whole number from 1 to 10"),
    ({"--kit": "nokit"}, "unknown kit 'nokit'"),
])
def test_bad_parameters_are_refused_and_nothing_is_written(tmp_path, capsys, change, message):
    arguments = dict(zip(PARAMETERS[::2], PARAMETERS[1::2]))
    arguments.update(change)
    out = tmp_path / "out"
    status, printed, err = run([item for pair in arguments.items() for item in pair] + ["--out", str(out)], capsys)
    assert status == 1
    assert message in err
    assert not out.exists()
    assert "novwind fst: drawing" not in printed


def test_missing_kit_is_refused(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    status, _, err = run(PARAMETERS + ["--out", str(tmp_path / "out")], capsys)
    assert status == 1 and "PDK_ROOT is not set" in err and not (tmp_path / "out").exists()


def test_empty_kit_folder_is_refused(tmp_path, capsys, monkeypatch):
    empty = tmp_path / "pdk"
    empty.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(empty))
    status, _, err = run(PARAMETERS + ["--out", str(tmp_path / "out")], capsys)
    assert status == 1 and "not found under PDK_ROOT" in err and not (tmp_path / "out").exists()


def test_design_and_parameters_together_are_refused(tmp_path, capsys):
    status, _, err = run(["--design", str(REFERENCE), "--turns", "4", "--out", str(tmp_path / "out")], capsys)
    assert status == 1 and "either --design or the parameters" in err


def test_missing_parameter_is_named(tmp_path, capsys):
    status, _, err = run(["--turns", "4", "--width", "4.99", "--out", str(tmp_path / "out")], capsys)
    assert status == 1 and "missing --space, --inner" in err


def test_garbled_design_file_is_refused(tmp_path, capsys):
    design = tmp_path / "design.toml"
    design.write_text("[fst\nturns = ")
    status, _, err = run(["--design", str(design), "--out", str(tmp_path / "out")], capsys)
    assert status == 1 and "cannot be read" in err
