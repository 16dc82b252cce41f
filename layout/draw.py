"""Draws the first integrator's cells, ota and int1_sc, into GDS.

Run with the klayout module's Python ($PYTHON_EXE layout/draw.py build/gds), because the
kit's device PCells are made through KLayout; gdstk places and wires them.
"""

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).parent))

from devices import Kit  # noqa: E402
import int1_sc  # noqa: E402
import ota  # noqa: E402


def write(cell, path):
    library = gdstk.Library()
    library.add(cell, *cell.dependencies(True))
    library.write_gds(str(path))
    print(path)


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    out.mkdir(parents=True, exist_ok=True)
    kit = Kit(out.parent / "pcells")
    write(ota.draw(kit), out / "ota.gds")
    write(int1_sc.draw(kit), out / "int1_sc.gds")
