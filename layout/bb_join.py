"""qdac_array and cbb_bank abutted, to check that their BB straps join: python3 layout/bb_join.py LAYOUT_DIR."""

import sys
from pathlib import Path

import klayout.db as db

TOP_METAL1 = (126, 0)
TOP_METAL1_PIN = (126, 2)
TOP_METAL1_TEXT = (126, 25)

# The join must run at least the bank's own height less its corners.
MIN_JOIN_UM = 200.0


class JoinError(RuntimeError):
    """The abutted straps do not join as the macro needs."""


def read(layout, path):
    """Copy the top cell of a GDS file into `layout` and give the new cell."""
    source = db.Layout()
    source.read(str(path))
    tops = source.top_cells()
    if len(tops) != 1:
        raise JoinError(f"{path}: expected one top cell, found {len(tops)}")
    cell = layout.create_cell(tops[0].name)
    cell.copy_tree(tops[0])
    return cell


def bb_strap(cell, layout):
    """The TopMetal1 shapes of a block that touch its BB pin."""
    pin = db.Region(cell.begin_shapes_rec(layout.layer(*TOP_METAL1_PIN)))
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*TOP_METAL1))).merged()
    texts = [text.string for purpose in (TOP_METAL1_PIN, TOP_METAL1_TEXT)
             for text in db.Texts(cell.begin_shapes_rec(layout.layer(*purpose))).each()]
    if "BB" not in texts:
        raise JoinError(f"{cell.name}: no BB label on TopMetal1")
    return metal.interacting(pin)


def join(folder):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("bb_join")
    array = read(layout, Path(folder) / "qdac_array.gds")
    bank = read(layout, Path(folder) / "cbb_bank.gds")

    # bank east of the array, bounding boxes touching, centred on the array's height
    a, b = array.bbox(), bank.bbox()
    shift = db.Vector(a.right - b.left, (a.top + a.bottom - b.top - b.bottom) // 2)
    top.insert(db.CellInstArray(array.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(bank.cell_index(), db.Trans(shift)))

    # length over which the two straps touch or overlap
    spine = bb_strap(array, layout)
    strap = bb_strap(bank, layout).moved(shift)
    contact = (spine.sized(1) & strap).bbox()
    length = contact.height() * layout.dbu if not contact.empty() else 0.0
    if length < MIN_JOIN_UM:
        raise JoinError(f"the BB straps join over {length:.1f} um, less than {MIN_JOIN_UM:g} um")

    # flat, so that every block's labels are the pair's own
    top.flatten(-1, True)
    return layout, length


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 layout/bb_join.py LAYOUT_DIR", file=sys.stderr)
        return 2
    try:
        layout, length = join(argv[0])
    except (JoinError, OSError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    path = Path(argv[0]) / "bb_join.gds"
    layout.write(str(path))
    print(f"wrote {path}: BB straps join over {length:.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
