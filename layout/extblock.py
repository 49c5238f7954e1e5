# rppd's EXTBlock (111/0), which Magic leaves out of its GDS: each rppd cell's pSD (14/0) again
import sys
import klayout.db as db

gds = sys.argv[1]
ly = db.Layout()
ly.read(gds)
psd = ly.layer(14, 0)
ext = ly.layer(111, 0)
n = 0
for cell in ly.each_cell():
    if cell.name.startswith("rppd"):
        cell.shapes(ext).insert(db.Region(cell.shapes(psd)).merged())
        n += 1
if n == 0:
    sys.exit(f"{gds}: no rppd cell")
ly.write(gds)
print(f"{gds}: EXTBlock on {n} rppd cells")
