# runs inside klayout: klayout -zz -r cacmatch/pcells.py -rd out=FILE -rd w=2.0 -rd l=2.0 -rd name=CELL
import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("the kit's SG13_dev library is not loaded; is KLAYOUT_PATH set to the kit's klayout folder?")

unit = layout.create_cell("cmim", "SG13_dev", {"w": f"{float(w)}u", "l": f"{float(l)}u"})
if unit is None:
    raise SystemExit("the SG13_dev cmim PCell could not be made")

# a plain static copy, so gdstk sees an ordinary cell
static = layout.create_cell(name)
static.copy_shapes(unit)
for index in [c.cell_index() for c in layout.each_cell() if c.cell_index() != static.cell_index()]:
    layout.delete_cell(index)
layout.write(out)
