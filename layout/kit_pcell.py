# ================================================================================================
# kit_pcell.py   one IHP SG13G2 PCell written to its own GDS
# ================================================================================================
# Run by the klayout-enabled interpreter ($PYTHON_EXE), one device a call:
#   $PYTHON_EXE layout/kit_pcell.py OUT.gds CELLNAME PCELL key=value ...
# The PCell is flattened into a top cell named CELLNAME, so that gdstk can read it by that name.
import os
import sys

import klayout.db as db

# The kit's PCell code imports pya; the standalone module serves the same API.
sys.modules["pya"] = db
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)


def value(text):
    try:
        return int(text)
    except ValueError:
        try:
            return float(text)
        except ValueError:
            return text


def main(argv):
    if len(argv) < 4:
        sys.exit("usage: kit_pcell.py OUT.gds CELLNAME PCELL [key=value ...]")
    out, name, pcell = argv[1], argv[2], argv[3]
    params = dict(arg.split("=", 1) for arg in argv[4:])
    layout = db.Layout()
    top = layout.create_cell(name)
    device = layout.create_cell(pcell, "SG13_dev", {k: value(v) for k, v in params.items()})
    if device is None:
        sys.exit(f"kit_pcell.py: no PCell {pcell!r} in SG13_dev")
    top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    top.flatten(True)
    if top.bbox().empty():
        sys.exit(f"kit_pcell.py: PCell {pcell} {params} drew nothing")
    layout.write(out)


if __name__ == "__main__":
    main(sys.argv)
