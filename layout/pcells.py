# Run inside KLayout: klayout -zz -rd spec=DEVICES.json -rd out=PCELLS.gds -r layout/pcells.py
# Writes each device of the JSON list {name: [pcell, {parameter: value}]} as a plain cell of that name.
import json

import pya

devices = json.load(open(spec))
kit = pya.Layout()
kit.dbu = 0.001
kit.technology_name = "sg13g2"
result = pya.Layout()
result.dbu = 0.001

# ONE PCELL AT A TIME
for name, (pcell, parameters) in devices.items():
    made = kit.create_cell(pcell, "SG13_dev", parameters)
    if made is None:
        raise SystemExit(f"SG13_dev has no PCell {pcell}")
    result.create_cell(name).copy_tree(made)

result.write(out)
