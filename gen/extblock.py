# EXTBlock over rppd

import sys

import klayout.db as db

# SG13G2 Layout Rules (Rev. 0.4), in um
SAL_C = 0.20    # 5.13 Sal.c   min SalBlock extension over GatPoly
RPPD_B = 0.18   # 6.3  Rppd.b  min pSD enclosure of GatPoly (the PCell's head EXTBlock)
EXTB_B = 0.31   # 5.12 EXTB.b  min EXTBlock space or notch

GATPOLY = (5, 0)
NSD = (7, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)


def region(layout, cell, key):
    """The shapes of one layer drawn in the cell itself."""
    index = layout.find_layer(*key)
    if index is None:
        return db.Region()
    return db.Region(cell.shapes(index))


# Draw EXTBlock over rppd as the kit's PCell does, since Magic's GDS of this
# kit has none although its cifout rules name one, and without it neither the
# kit's DRC deck nor Magic reading the GDS back for LVS sees a resistor. Put it
# in the cell that holds the bodies, since Magic recognises rppd cell by cell
# when it reads a GDS.
def extblock(layout, cell):
    """EXTBlock that the cell's own rppd need; empty when it has none."""
    dbu = layout.dbu
    salblock = region(layout, cell, SALBLOCK)
    bodies = (region(layout, cell, POLYRES)
              .interacting(salblock)
              .not_interacting(region(layout, cell, NSD)))
    if bodies.is_empty():
        return bodies

    # Refuse bodies without pSD
    # Magic drops the pSD on a second gds write in one run.
    bare = bodies.not_interacting(region(layout, cell, PSD))
    if not bare.is_empty():
        raise ValueError(f"cell {cell.name}: {bare.count()} rppd body(ies) without pSD "
                         f"(14/0) near {bare.bbox()}; write one cell a Magic run")

    # Body as its SalBlock, heads grown by Rppd.b
    heads = region(layout, cell, GATPOLY).interacting(bodies)
    block = salblock & bodies.sized(int(round(SAL_C / dbu)))
    block += heads.sized(int(round(RPPD_B / dbu)))

    # Close gaps below EXTB.b between neighbouring bars
    half = int(round(EXTB_B / 2 / dbu))
    return block.merged().sized(half).sized(-half)


# Add EXTBlock to each file
def main(paths):
    if not paths:
        print("usage: extblock.py FILE.gds [FILE.gds ...]", file=sys.stderr)
        return 1
    for path in paths:
        print(f"extblock: {path}")
        layout = db.Layout()
        layout.read(path)
        changed = False
        for cell in layout.each_cell():
            try:
                block = extblock(layout, cell)
            except ValueError as error:
                print(f"extblock: {path}: {error}", file=sys.stderr)
                return 1
            if block.is_empty():
                continue
            if (block - region(layout, cell, EXTBLOCK)).is_empty():
                print(f"  {cell.name}: nothing to add")
                continue

            # Merge with the cell's own EXTBlock, so a second run adds nothing
            layer = layout.layer(*EXTBLOCK)
            block = (block + db.Region(cell.shapes(layer))).merged()
            cell.shapes(layer).clear()
            cell.shapes(layer).insert(block)
            changed = True
            area = block.area() * layout.dbu ** 2
            print(f"  {cell.name}: EXTBlock {block.count()} polygon(s), {area:.3f} um2")
        if changed:
            layout.write(path)
        else:
            print("  no rppd without EXTBlock, file left as it was")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
