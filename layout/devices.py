import json
import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", KIT)
sys.path[:0] = [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library


def main():
    requests = json.load(open(sys.argv[1]))
    layout = db.Layout()
    layout.dbu = 0.001

    # ONE PCELL AT A TIME
    for name, pcell, params in requests:
        device = layout.create_cell(pcell, "SG13_dev", params)
        if device is None:
            sys.exit(f"devices: no PCell {pcell}")
        cell = layout.create_cell(name)
        cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))
        cell.flatten(True)
        if cell.bbox().empty():
            sys.exit(f"devices: {name} came out empty")

    # FLAT CELLS ONLY
    keep = {layout.cell(name).cell_index() for name, _, _ in requests}
    for index in [c.cell_index() for c in layout.each_cell()]:
        if index not in keep:
            layout.delete_cell(index)
    layout.write(sys.argv[2])


main()
