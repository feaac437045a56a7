import json
import os
import sys

klayout_tech = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(klayout_tech, "python"))
sys.path.append(os.path.join(klayout_tech, "python", "pycell4klayout-api", "source", "python"))

import pya
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library


def main(request_path, gds_path):
    request = json.load(open(request_path))
    library = pya.Library.library_by_name("SG13_dev")
    layout = pya.Layout()
    layout.dbu = 0.001

    # one pcell at a time, each flattened into a static cell of its own name
    for name, device in request.items():
        declaration = library.layout().pcell_declaration(device["pcell"])
        if declaration is None:
            sys.exit(f"no pcell {device['pcell']} in SG13_dev")
        values = {parameter.name: parameter.default for parameter in declaration.get_parameters()}
        values.update(device["params"])
        variant = layout.create_cell(device["pcell"], "SG13_dev", values)
        static = layout.create_cell(name)
        static.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
        static.flatten(True)
        if static.bbox().empty():
            sys.exit(f"pcell {device['pcell']} drew nothing for {name}")

    layout.cleanup()
    layout.write(gds_path)


if __name__ == "__main__":
    main(*sys.argv[1:3])
