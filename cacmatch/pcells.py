# runs inside klayout: klayout -zz -r cacmatch/pcells.py -rd cells=CELLS.json -rd out=FILE
# CELLS.json lists [name, pcell, {parameter: value}] for each cell of the kit's SG13_dev library
import json

import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("the kit's SG13_dev library is not loaded; is KLAYOUT_PATH set to the kit's klayout folder?")

wanted = json.loads(open(cells).read())
statics = []
for name, pcell, parameters in wanted:
    variant = layout.create_cell(pcell, "SG13_dev", parameters)
    if variant is None:
        raise SystemExit(f"the SG13_dev {pcell} PCell could not be made")
    # a plain static copy, so gdstk sees an ordinary cell
    static = layout.create_cell(name)
    static.copy_shapes(variant)
    statics.append(static.cell_index())
for index in [c.cell_index() for c in layout.each_cell() if c.cell_index() not in statics]:
    layout.delete_cell(index)
layout.write(out)
