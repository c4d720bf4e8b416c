import os
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import gdstk

from novwind import kit

LIBRARY = "SG13_dev"
KLAYOUT_FOLDER = "libs.tech/klayout"
TIMEOUT_S = 300

# the generated script: each request becomes a static top cell of a fixed name, so that the
# GDS read back is the same for the same requests; klayout ends a SystemExit with status 0 and
# says nothing, so failures are raised as errors
SCRIPT = """
import json
import pya

requests = json.loads({requests!r})
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
library = pya.Library.library_by_name({library!r})
if library is None:
    raise RuntimeError("no PCell library {library}")
for name, pcell, parameters in requests:
    if library.layout().pcell_declaration(pcell) is None:
        raise RuntimeError(f"the library has no PCell {{pcell}}")
    variant = layout.create_cell(pcell, {library!r}, parameters)
    if variant is None:
        raise RuntimeError(f"PCell {{pcell}} refused {{parameters}}")
    static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
    static.name = name
for cell in list(layout.each_cell()):
    if cell.name not in {{request[0] for request in requests}} and cell.is_top():
        layout.delete_cell(cell.cell_index())
layout.write({output!r})
"""


class PcellError(RuntimeError):
    pass


@dataclass(frozen=True)
class Request:
    name: str
    pcell: str
    parameters: tuple

    def as_list(self):
        return [self.name, self.pcell, dict(self.parameters)]


def request(name, pcell, **parameters):
    # the PCells take their sizes as strings, such as '10u'
    return Request(name, pcell, tuple(sorted((key, str(value)) for key, value in parameters.items())))


def generate(requests, work=None):
    requests = list(dict.fromkeys(requests))
    names = [item.name for item in requests]
    if len(set(names)) != len(names):
        raise PcellError(f"two different PCell requests share a name: {names}")
    folder = kit.kit_root() / KLAYOUT_FOLDER
    with tempfile.TemporaryDirectory(dir=work) as scratch:
        script = Path(scratch) / "pcells.py"
        output = Path(scratch) / "pcells.gds"
        import json
        script.write_text(SCRIPT.format(requests=json.dumps([item.as_list() for item in requests]),
                                        library=LIBRARY, output=str(output)))
        environment = dict(os.environ, KLAYOUT_PATH=str(folder), HOME=scratch)
        try:
            result = subprocess.run(["klayout", "-zz", "-r", str(script)], capture_output=True, text=True,
                                    env=environment, timeout=TIMEOUT_S)
        except FileNotFoundError:
            raise PcellError("klayout is not on the path, so the kit's PCells cannot be placed") from None
        except subprocess.TimeoutExpired:
            raise PcellError(f"klayout did not place the PCells within {TIMEOUT_S} s") from None
        if result.returncode or not output.is_file():
            lines = (result.stdout + result.stderr).strip().splitlines()
            errors = [line.strip() for line in lines if line.lstrip().startswith("ERROR")] or lines[-3:]
            raise PcellError(f"klayout could not place the PCells (exit {result.returncode}): {' | '.join(errors)}")
        library = gdstk.read_gds(str(output))
    cells = {cell.name: cell for cell in library.cells}
    missing = [name for name in names if name not in cells]
    if missing:
        raise PcellError(f"klayout wrote no cell for {', '.join(missing)}")
    return cells
