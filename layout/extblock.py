# ==============================================================================
# extblock.py      adds the EXTBlock that Magic leaves off rppd
# ==============================================================================
import sys

import klayout.db as db

PSD = (14, 0)
EXTBLOCK = (111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    psd = layout.layer(*PSD)
    extblock = layout.layer(*EXTBLOCK)
    count = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd_"):
            continue
        region = db.Region(cell.shapes(psd))
        if region.is_empty():
            sys.exit(f"{path}: {cell.name} holds no pSD to mark")
        cell.shapes(extblock).insert(region.merged())
        count += 1
    if count == 0:
        sys.exit(f"{path}: no rppd cell found")
    layout.write(path)
    print(f"{path}: EXTBlock added to {count} rppd cells")


if __name__ == "__main__":
    main(sys.argv[1])
