import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from novwind import kit

DECK = "libs.tech/klayout/tech/lvs/run_lvs.py"
MATCH = "Netlists match"
MISMATCH = "Netlists don't match"


@dataclass
class Verdict:
    passed: bool
    message: str

    def line(self):
        return f"kit LVS: PASS ({self.message})" if self.passed else f"kit LVS: FAIL: {self.message}"


# KLayout's SPICE reader runs out of memory (over 16 GB) on a parameter with no value, so such a
# schematic is refused here, and the deck runs under an address-space limit in any case
EMPTY_VALUE = re.compile(r"\b\w+=(\s|$)")
ADDRESS_SPACE = 8 << 30


def empty_value_line(netlist):
    for number, line in enumerate(Path(netlist).read_text(errors="replace").splitlines(), 1):
        if not line.lstrip().startswith("*") and EMPTY_VALUE.search(line):
            return number
    return None


def _limit_memory():
    resource.setrlimit(resource.RLIMIT_AS, (ADDRESS_SPACE, ADDRESS_SPACE))


def judge(log, status=0):
    # the deck exits 0 on a mismatch too, so only its own words count
    matched = any(MATCH in line and "Congratulations" in line for line in log.splitlines())
    mismatched = any(MISMATCH in line for line in log.splitlines())
    if matched and not mismatched:
        return Verdict(True, "netlists match")
    if mismatched:
        return Verdict(False, "netlists don't match")
    if status:
        errors = [line.strip() for line in log.splitlines() if "ERROR" in line]
        return Verdict(False, f"the deck failed with status {status}" + (f": {errors[0]}" if errors else ""))
    return Verdict(False, "the deck printed no verdict")


def run(gds, netlist, run_dir, top="fst", timeout=600):
    for path, what in ((gds, "layout"), (netlist, "schematic")):
        if not Path(path).is_file():
            return Verdict(False, f"no {what} at {path}")
    line = empty_value_line(netlist)
    if line:
        return Verdict(False, f"the schematic has a parameter with no value at line {line}")
    try:
        deck = kit.kit_root() / DECK
    except kit.KitError as error:
        return Verdict(False, str(error))
    if not deck.is_file():
        return Verdict(False, f"the kit has no LVS deck at {DECK}")

    python = os.environ.get("PYTHON_EXE", sys.executable)
    # the deck's summary reads every log in its folder, so a stale one must go
    run_dir = Path(run_dir)
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    command = [python, str(deck), f"--layout={Path(gds).resolve()}", f"--netlist={Path(netlist).resolve()}",
               f"--run_dir={run_dir.resolve()}", f"--topcell={top}", "--run_mode=deep"]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout, preexec_fn=_limit_memory)
    except subprocess.TimeoutExpired:
        return Verdict(False, f"the deck did not finish in {timeout} s")
    except OSError as error:
        return Verdict(False, f"the deck could not start: {error}")
    log = result.stdout + result.stderr
    (run_dir / "kit_lvs.out").write_text(log)
    return judge(log, result.returncode)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="novwind-kit-lvs", description="the kit's KLayout LVS deck on one block")
    parser.add_argument("gds")
    parser.add_argument("netlist")
    parser.add_argument("run_dir")
    parser.add_argument("--top", default="fst")
    arguments = parser.parse_args(argv)
    verdict = run(arguments.gds, arguments.netlist, arguments.run_dir, arguments.top)
    print(verdict.line())
    return 0 if verdict.passed else 1


if __name__ == "__main__":
    sys.exit(main())
