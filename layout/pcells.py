import json
import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev


def main(path, wanted):
    library = db.Library.library_by_name("SG13_dev")
    layout = db.Layout()
    layout.dbu = 0.001
    for name, (pcell, given) in wanted.items():
        declaration = library.layout().pcell_declaration(pcell)
        params = {one.name: one.default for one in declaration.get_parameters()}
        params.update(given)
        proxy = layout.create_cell(pcell, "SG13_dev", params)
        static = layout.cell(layout.convert_cell_to_static(proxy.cell_index()))
        static.name = name
        layout.delete_cell(proxy.cell_index())
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1], json.loads(sys.argv[2]))
