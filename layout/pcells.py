# Run by kit.py as: klayout -zz -r layout/pcells.py -rd specs=SPECS.json -rd out=DEVICES.gds -rd names=NAMES.json
import json

import pya

with open(specs) as handle:  # noqa: F821, set by -rd
    wanted = json.load(handle)

layout = pya.Layout()
layout.technology_name = "sg13g2"

# KLayout hands back the same variant for equal parameters, so each variant is made static once
# and every later name asking for it gets the first name's cell.
statics = {}  # variant cell index -> static cell name
chosen = {}  # requested name -> static cell name
for name, (pcell, parameters) in wanted.items():
    variant = layout.create_cell(pcell, "SG13_dev", parameters)
    if variant is None:
        # A RuntimeError, since KLayout exits 0 on a SystemExit with a message.
        raise RuntimeError(f"pcells: no PCell {pcell} in SG13_dev")
    index = variant.cell_index()
    if index not in statics:
        static = layout.cell(layout.convert_cell_to_static(index))
        static.name = name
        statics[index] = name
    chosen[name] = statics[index]

# Only the static copies are written, with no PCell context.
for index in statics:
    layout.delete_cell(index)
options = pya.SaveLayoutOptions()
options.write_context_info = False
layout.write(out, options)  # noqa: F821, set by -rd
with open(names, "w") as handle:  # noqa: F821, set by -rd
    json.dump(chosen, handle)
