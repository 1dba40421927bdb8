# Kit PCells for the core, run inside KLayout by layout/scupl_core.py
import json
import pya

library = pya.Library.library_by_name("SG13_dev", "sg13g2")
if library is None:
    raise RuntimeError("library SG13_dev not found, set KLAYOUT_PATH to the kit's libs.tech/klayout")

with open(request) as handle:
    cells = json.load(handle)

# One fresh layout for each PCell, generated one after another.
for name, (pcell, parameters) in cells.items():
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    top = layout.create_cell(name)
    device = layout.create_cell(pcell, "SG13_dev", parameters)
    if device is None:
        raise RuntimeError(f"PCell {pcell} not found in SG13_dev")
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    top.flatten(True)
    layout.write(f"{folder}/{name}.gds")
    print(name, pcell, parameters, top.dbbox())
