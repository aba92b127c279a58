# ==========================================================================
# pcells.py    the kit's device PCells written to one GDS
# ==========================================================================
# Runs under the Python that has the klayout module ($PYTHON_EXE), one
# device at a time, because the kit's PCell library is not thread-safe.
import json
import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401


def main(spec_path, gds_path):
    with open(spec_path) as handle:
        devices = json.load(handle)

    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    for name, (pcell, parameters) in devices.items():
        variant = layout.create_cell(pcell, "SG13_dev", parameters)
        if variant is None:
            sys.exit(f"pcells: the kit has no PCell {pcell}")
        cell = layout.create_cell(name)
        cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))

    for name, (pcell, parameters) in devices.items():
        cell = layout.cell(name)
        cell.flatten(False)
        if cell.bbox().empty():
            sys.exit(f"pcells: {name} ({pcell} {parameters}) came out empty")

    # keep only the named cells, flat
    for cell in list(layout.each_cell()):
        if cell.name not in devices:
            layout.delete_cell(cell.cell_index())
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(gds_path, options)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
