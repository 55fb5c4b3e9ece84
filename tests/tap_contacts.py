"""Every tap region of a drawn cell holds at least one licon contact (the
intent of the kit's rule licon.16), read from the built GDS with KLayout."""

import sys

import klayout.db as db

TAP = (65, 44)
LICON = (66, 44)


def uncontacted(path, cell_name):
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(cell_name)
    if cell is None:
        raise SystemExit(f"tap_contacts: no cell {cell_name} in {path}")
    taps = db.Region(cell.begin_shapes_rec(layout.layer(*TAP))).merged()
    contacts = db.Region(cell.begin_shapes_rec(layout.layer(*LICON)))
    if taps.is_empty():
        raise SystemExit(f"tap_contacts: {cell_name} has no tap shapes, so nothing was checked")
    return taps.count(), taps.not_interacting(contacts)


def main():
    failed = False
    for argument in sys.argv[1:]:
        path, cell_name = argument.split(":")
        total, bare = uncontacted(path, cell_name)
        print(f"{cell_name}: {total} tap regions, {bare.count()} without a contact")
        for polygon in bare.each():
            box = polygon.bbox()
            print(f"  bare tap at ({box.left / 1000:.3f}, {box.bottom / 1000:.3f})")
        failed = failed or not bare.is_empty()
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
