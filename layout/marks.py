"""Add the marker layers that Magic leaves out of the kit's poly resistors.

Magic writes rppd and rhigh without EXTBlock (111/0), and rhigh without nSD
(7/0); the kit's own cells carry them and its LVS needs them. EXTBlock goes
over each resistor's pSD (14/0), as in the kit's PCells, drawn in the top cell
and merged across gaps under its 0.31 um spacing (EXTB.b), so that resistors
side by side share one block; an rhigh gets nSD over its salicide block
(28/0). Usage: python3 layout/marks.py CELL.gds
"""
import sys

import klayout.db as db

PSD, NSD, SALBLOCK, EXTBLOCK = (14, 0), (7, 0), (28, 0), (111, 0)


def mark(path):
    layout = db.Layout()
    layout.read(path)
    layer = {key: layout.layer(*key) for key in (PSD, NSD, SALBLOCK, EXTBLOCK)}
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"{path}: {len(tops)} top cells")
    top = tops[0]
    block = db.Region()
    marked = 0
    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in ("rppd", "rhigh"):
            continue
        psd = db.Region(cell.shapes(layer[PSD]))
        if psd.is_empty():
            raise SystemExit(f"{path}: resistor cell {cell.name} has no pSD to mark")
        if kind == "rhigh":
            cell.shapes(layer[NSD]).insert(db.Region(cell.shapes(layer[SALBLOCK])))
        # every placement of this cell in the top cell
        for inst in top.each_inst():
            if inst.cell_index == cell.cell_index():
                block += psd.transformed(inst.cplx_trans)
        marked += 1
    gap = int(round(0.16 / layout.dbu))
    top.shapes(layer[EXTBLOCK]).insert(block.sized(gap).sized(-gap).merged())
    layout.write(path)
    print(f"{path}: {marked} resistor cells marked")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: marks.py CELL.gds")
    mark(sys.argv[1])
