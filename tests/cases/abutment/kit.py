# ============================================================================
# kit.py   made-up kit libraries for the abutment check
# ============================================================================

import klayout.db as db

BOUNDARY = (189, 4)
NWELL    = (31, 0)


def draw(path, cells):
    """Write one cell per name with a prBoundary of the given size (um) and an NWell."""
    layout = db.Layout()
    layout.dbu = 0.001
    for name, (width, height) in cells.items():
        cell = layout.create_cell(name)
        if height:
            cell.shapes(layout.layer(*BOUNDARY)).insert(db.DBox(0, 0, width, height))
            cell.shapes(layout.layer(*NWELL)).insert(db.DBox(-0.24, height / 2, width + 0.24, height + 0.39))
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path
