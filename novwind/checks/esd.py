"""The pad's 1 A event at the slow corner, judged on pad voltage and rail voltage.

    python3 -m novwind.checks.esd cells/esd_pad.spice
"""

import argparse
import re
import sys
import tempfile
import tomllib
from pathlib import Path

from novwind import kit, process_spec, sim
from novwind.blocks.esd_pad import BENCHES, LIMITS

BENCH = BENCHES / "esd.sp"
CORNER = "ss"
BREAKDOWN_ROW = "BVDSSNHV045"
BREAKDOWN_SECTION = "2.4"

PAD_FAILED = "pad voltage over {limit:g} V"
RAIL_FAILED = "rail over the sg13_hv_nmos drain breakdown of {limit:g} V"


class EsdCheckError(RuntimeError):
    pass


def pad_limit_v(limits=LIMITS):
    """The v_pad_pos row's bound from the locked limits."""
    try:
        with open(limits, "rb") as handle:
            table = tomllib.load(handle)
    except (FileNotFoundError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise EsdCheckError(f"{limits}: {error}") from None
    rows = [row for row in table.get("spec", []) if row.get("name") == "v_pad_pos"]
    if len(rows) != 1 or not isinstance(rows[0].get("max"), (int, float)):
        raise EsdCheckError(f"{limits}: no v_pad_pos row with a max")
    return float(rows[0]["max"])


def drain_breakdown_v(text=None):
    """Minimum drain breakdown of the sg13_hv_nmos, from its section of the process specification."""
    text = process_spec.spec_text() if text is None else text
    for section, line in process_spec.headed_lines(text):
        match = re.search(rf"\b{BREAKDOWN_ROW}\s+V\s+(\d+[.,]\d+)\s", line)
        if match and section == BREAKDOWN_SECTION:
            value = float(match.group(1).replace(",", "."))
            if not 1 < value < 20:
                raise EsdCheckError(f"implausible {BREAKDOWN_ROW} of {value} V in the {process_spec.SPEC_TITLE}")
            return value
    raise EsdCheckError(f"no {BREAKDOWN_ROW} row in section {BREAKDOWN_SECTION} of the {process_spec.SPEC_TITLE}")


def judge(figures, pad_limit, rail_limit):
    """Rows of (figure, value, limit, passed) and the failures, from the esd bench's figures."""
    failures, rows = [], []
    for name, limit, message in (("v_pad_pos_v", pad_limit, PAD_FAILED), ("v_rail_peak_v", rail_limit, RAIL_FAILED)):
        if name not in figures:
            raise EsdCheckError(f"the esd bench printed no {name}")
        value = figures[name]
        passed = value <= limit
        rows.append((name, value, limit, passed))
        if not passed:
            failures.append(message.format(limit=limit))
    return rows, failures


def run(netlist, folder, corner_name=CORNER):
    known = sim.corners(LIMITS)
    if corner_name not in known:
        raise EsdCheckError(f"no corner {corner_name} in {LIMITS.name}; there are {', '.join(known)}")
    corner = known[corner_name]
    return corner, sim.run(BENCH.read_text(), corner, [netlist], folder, "esd")


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the esd bench on the pad at the slow corner and judge it")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--corner", default=CORNER)
    args = parser.parse_args(argv)
    try:
        pad_limit, rail_limit = pad_limit_v(), drain_breakdown_v()
        with tempfile.TemporaryDirectory(prefix="esd_check_") as folder:
            corner, figures = run(args.netlist, folder, args.corner)
        rows, failures = judge(figures, pad_limit, rail_limit)
    except (EsdCheckError, sim.SimulationError, kit.KitError) as error:
        print(f"esd: FAIL: cannot judge the pad: {error}")
        return 1
    print(f"esd bench at {corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C, res {corner.res}, cap {corner.cap})")
    print(f"{'figure':<16}{'value':>10}{'limit':>10}")
    for name, value, limit, passed in rows:
        print(f"{name:<16}{value:>10.3f}{limit:>10.3f}  {'pass' if passed else 'FAIL'}")
    if failures:
        print(f"esd: FAIL: {'; '.join(failures)}")
        return 1
    print("esd: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
