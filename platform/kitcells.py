import sys

import pya

# source, output and cells come from klayout's -rd options
kit = pya.Layout()
kit.read(source)
names = cells.split()

missing = [name for name in names if not kit.has_cell(name)]
if missing:
    print(f"kitcells: {source} has no cell {' '.join(missing)}", file=sys.stderr)
    sys.exit(1)

own = pya.Layout()
own.dbu = kit.dbu
for name in names:
    own.create_cell(name).copy_tree(kit.cell(name))
own.write(output)
