# Kit device library

import json
import os
import sys

# Load the kit's PCell library
base = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path.insert(0, base)
sys.path.insert(0, os.path.join(base, "pycell4klayout-api/source/python"))
# The PCell code takes its KLayout branches only inside a klayout process or with this variable set
os.environ.setdefault("KLAYOUT", "1")
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# Read the request, devices.py REQUEST.json OUT.gds under $PYTHON_EXE
request, output = sys.argv[1], sys.argv[2]
with open(request) as handle:
    wanted = json.load(handle)

layout = pya.Layout()
layout.dbu = 0.001
library = layout.create_cell("ramp_core_devices")

# Draw each size once, one PCell at a time, under the name the assembler asks for
for name, (pcell, params) in sorted(wanted.items()):
    print(f"devices: {name} = {pcell} {params}", flush=True)
    variant = layout.create_cell(pcell, "SG13_dev", params)
    if variant is None:
        sys.exit(f"devices: the kit has no PCell {pcell}")
    cell = layout.create_cell(name)
    cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    cell.flatten(True)
    library.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))

layout.write(output)
print(f"devices: {len(wanted)} devices in {output}")
