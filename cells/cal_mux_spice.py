"""Write the cal_mux subcircuit from its design file, as SPICE or, for an output named .cdl, as the
CDL that the kit's KLayout LVS deck reads.

    python3 cells/cal_mux_spice.py designs/cal_mux.toml cells/cal_mux.spice
    python3 cells/cal_mux_spice.py designs/cal_mux.toml cells/cal_mux.cdl
"""

import argparse
import sys
from pathlib import Path

# the project's own novwind, not whichever checkout was installed last
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from novwind import kit  # noqa: E402
from novwind.blocks import cal_mux  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the cal_mux subcircuit from its design file")
    parser.add_argument("design", type=Path)
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)
    try:
        text = cal_mux.netlist(cal_mux.read(args.design), args.design.as_posix(), cdl=args.output.suffix == ".cdl")
    except (cal_mux.DesignError, kit.KitError) as error:
        print(f"cal_mux_spice: {error}", file=sys.stderr)
        return 2
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
