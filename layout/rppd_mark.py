# ----------------------------------------------------------------------------
# rppd_mark.py   adds EXTBlock over rppd resistors in a GDS
# ----------------------------------------------------------------------------
import sys

import klayout.db as db

POLYRES  = (128, 0)
PSD      = (14, 0)
EXTBLOCK = (111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    polyres = layout.layer(*POLYRES)
    psd = layout.layer(*PSD)
    extblock = layout.layer(*EXTBLOCK)
    count = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        # Magic writes the marker of neither rppd nor rhigh; the resistor's
        # own pSD is the area that the kit's PCell covers with EXTBlock.
        marker = db.Region(cell.shapes(psd)).interacting(bodies).merged()
        cell.shapes(extblock).insert(marker)
        count += marker.count()
    if count == 0:
        sys.exit(f"rppd_mark: no rppd body in {path}")
    layout.write(path)
    print(f"rppd_mark: {count} EXTBlock shapes added to {path}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: rppd_mark.py GDS")
    main(sys.argv[1])
