# ================================================================================================
# poibias_layout.py   draws the poibias blocks into build/layout
# ================================================================================================
# Usage: python3 layout/poibias_layout.py [CELL ...]   (default: every cell below)
import os
import sys
from datetime import datetime

import gdstk

from core import draw_core
from kick import draw_kick
from mirror import draw_mirror
from pd import draw_pd
from primitives import OUT
from rdy import draw_rdy
from top import draw_top

CELLS = {"poibias_core": draw_core, "poibias_mirror": draw_mirror, "poibias_kick": draw_kick,
         "poibias_pd": draw_pd, "poibias_rdy": draw_rdy, "poibias": draw_top}


def main(names):
    for name in names or list(CELLS):
        if name not in CELLS:
            sys.exit(f"poibias_layout.py: no cell {name!r} (cells: {' '.join(CELLS)})")
        lib = gdstk.Library(name, unit=1e-6, precision=1e-9)
        CELLS[name](lib)
        os.makedirs(OUT, exist_ok=True)
        # A fixed timestamp keeps two builds of the same drawing byte-identical
        lib.write_gds(os.path.join(OUT, name + ".gds"), timestamp=datetime(2000, 1, 1))
        print(f"poibias_layout.py: wrote build/layout/{name}.gds")


if __name__ == "__main__":
    main(sys.argv[1:])
