"""Write the esd_pad subcircuit from its design file, as SPICE or, for an output named .cdl, as the
CDL that the kit's KLayout LVS deck reads.

    python3 cells/esd_pad_spice.py designs/esd_pad.toml cells/esd_pad.spice
    python3 cells/esd_pad_spice.py designs/esd_pad.toml cells/esd_pad.cdl
"""

import argparse
import sys
from pathlib import Path

# the project's own novwind, not whichever checkout was installed last
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from novwind import kit  # noqa: E402
from novwind.blocks import esd_pad  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the esd_pad subcircuit from its design file")
    parser.add_argument("design", type=Path)
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)
    try:
        text = esd_pad.netlist(esd_pad.read(args.design), args.design.as_posix(), cdl=args.output.suffix == ".cdl")
    except (esd_pad.DesignError, kit.KitError) as error:
        print(f"esd_pad_spice: {error}", file=sys.stderr)
        return 2
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
