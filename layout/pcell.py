# Kit device cell
import sys

import pya

# Read the arguments
parameters = dict(item.split("=", 1) for item in parameters.split(";") if item)  # noqa: F821
# The SG13_dev library is registered only when KLAYOUT_PATH names the kit's KLayout folder.
library = pya.Library.library_by_name("SG13_dev")
if library is None:
    print("error: the SG13_dev library is not loaded; set KLAYOUT_PATH", file=sys.stderr)
    sys.exit(1)
declaration = library.layout().pcell_declaration(device)  # noqa: F821
if declaration is None:
    print(f"error: the kit has no device {device}", file=sys.stderr)  # noqa: F821
    sys.exit(1)
unknown = set(parameters) - {item.name for item in declaration.get_parameters()}
if unknown:
    print(f"error: {device} has no parameters {sorted(unknown)}", file=sys.stderr)  # noqa: F821
    sys.exit(1)

# Draw the device and flatten it into one cell
layout = pya.Layout()
layout.dbu = 0.001
variant = layout.create_cell(device, "SG13_dev", parameters)  # noqa: F821
top = layout.create_cell("device")
top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
top.flatten(True)
if top.bbox().empty():
    print(f"error: {device} drew nothing", file=sys.stderr)  # noqa: F821
    sys.exit(1)

# Write it alone
options = pya.SaveLayoutOptions()
options.select_cell(top.cell_index())
options.write_context_info = False
layout.write(output, options)  # noqa: F821
print(f"wrote {output}")  # noqa: F821
