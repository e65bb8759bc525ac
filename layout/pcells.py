"""Kit device cells for the layout."""

import json
import sys

KIT = "/ihp-sg13g2/libs.tech/klayout/python"


def main():
    import os

    root = os.environ.get("PDK_ROOT", "/opt/pdk") + KIT
    sys.path[:0] = [root, root + "/pycell4klayout-api/source/python"]
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    requests, out = json.loads(open(sys.argv[1]).read()), sys.argv[2]
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"

    # Draw each device once, one PCell at a time
    for name, kind, params in requests:
        print(f"pcell {kind} {params} as {name}", flush=True)
        variant = layout.create_cell(kind, "SG13_dev", params)
        if variant is None:
            raise SystemExit(f"SG13_dev has no PCell {kind}")
        holder = layout.create_cell(name)
        holder.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
        holder.flatten(True)

    # Keep only the flattened holders
    names = {name for name, _, _ in requests}
    for cell in list(layout.each_cell()):
        if cell.name not in names:
            layout.delete_cell(cell.cell_index())
    layout.write(out)


if __name__ == "__main__":
    main()
