import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
variant = layout.create_cell("nmosHV", "SG13_dev", {"w": w, "l": l, "ng": ng})
if variant is None:
    raise SystemExit("the kit's nmosHV PCell is not available")

# STATIC COPY
unit = layout.create_cell(cell)
unit.copy_shapes(variant)

options = pya.SaveLayoutOptions()
options.write_context_info = False
options.select_cell(unit.cell_index())
layout.write(output, options)
