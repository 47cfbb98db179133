# Device cells from the kit's PCells
#
# Run by layout/tia.py as
#   klayout -zz -r layout/pcells.py -rd spec=DEVICES.json -rd out=FOLDER
# with KLAYOUT_PATH at the kit's libs.tech/klayout. Each entry of the JSON file
# ({"name": ["pcell", {"w": "1u", ...}]}) becomes FOLDER/name.gds, flattened.
import json
import os

import pya

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("pcells: library SG13_dev not found, set KLAYOUT_PATH to the kit's libs.tech/klayout")

with open(spec) as handle:  # noqa: F821 (set by -rd)
    devices = json.load(handle)

os.makedirs(out, exist_ok=True)  # noqa: F821
for name, (pcell, parameters) in devices.items():
    layout = pya.Layout()
    layout.dbu = 0.001
    holder = layout.create_cell("holder")
    device = layout.create_cell(pcell, "SG13_dev", parameters)
    if device is None:
        raise SystemExit(f"pcells: {pcell} gave no cell for {name}")
    holder.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    holder.flatten(True)
    holder.name = name
    for index in [cell.cell_index() for cell in layout.each_cell() if cell.cell_index() != holder.cell_index()]:
        layout.delete_cell(index)
    layout.write(os.path.join(out, f"{name}.gds"))  # noqa: F821
    print(f"pcells: {name} ({pcell} {parameters})")
