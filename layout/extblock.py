"""extblock.py GDS: add EXTBlock (111/0) over every rppd body of a Magic-written GDS, in place."""
# Magic writes rppd without EXTBlock on IHP SG13G2, and the kit's LVS deck needs it.
# An rppd body is PolyRes in a cell that also holds SalBlock and pSD.  The block
# reaches 0.61 um along the body, past the contact heads that stand 0.43 um beyond
# PolyRes, because Rppd.d asks 0.18 um over the poly.
import sys
import klayout.db as db

POLYRES, SALBLOCK, PSD, EXTBLOCK = (128, 0), (28, 0), (14, 0), (111, 0)


def main(path):
    ly = db.Layout()
    ly.read(path)
    dbu = ly.dbu
    idx = {k: ly.find_layer(*k) for k in (POLYRES, SALBLOCK, PSD, EXTBLOCK)}
    if idx[POLYRES] is None:
        print(f"extblock: no PolyRes in {path}: nothing to add")
        return 0
    ext = idx[EXTBLOCK] if idx[EXTBLOCK] is not None else ly.layer(*EXTBLOCK)
    added = 0
    for cell in ly.each_cell():
        bodies = list(cell.shapes(idx[POLYRES]).each())
        if not bodies:
            continue
        has = lambda k: idx[k] is not None and not cell.shapes(idx[k]).is_empty()
        if not (has(SALBLOCK) and has(PSD)):
            continue
        if not cell.shapes(ext).is_empty():
            continue
        for s in bodies:
            b = s.bbox()
            # the long side is the resistor's length
            wide = b.width() < b.height()
            dx, dy = (0.18, 0.61) if wide else (0.61, 0.18)
            cell.shapes(ext).insert(b.enlarged(int(round(dx / dbu)), int(round(dy / dbu))))
            added += 1
    if added == 0:
        print(f"extblock: PolyRes found but no rppd body in {path}", file=sys.stderr)
        return 1
    ly.write(path)
    print(f"extblock: {added} EXTBlock shapes added over rppd in {path}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: extblock.py GDS", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1]))
