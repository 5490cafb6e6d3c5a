#!/usr/bin/env python3
"""Heltra leg array, step 1 of 2: the kit's device geometry.

Run with a Python that has KLayout's module (make gds uses $PYTHON_EXE). It makes
the four devices of a leg from IHP's SG13G2 PCells, one PCell at a time, and
writes them as plain cells to build/gds/leg_devices.gds; layout/leg_array.py
(gdstk) places and wires them. Sizes are those of analog/leg_pu.sp and
analog/leg_pd.sp:
  pu_sw  sg13_lv_pmos w=10u l=0.13u ng=2  (pull-up switch)
  pu_r   rppd w=2u l=10.2u                (pull-up resistor)
  pd_sw  sg13_lv_nmos w=8u l=0.13u ng=2   (pull-down switch)
  pd_r   rppd w=2u l=12.2u                (pull-down resistor)
The PCells' annotation text (layer 63) is left out; every other shape is kept.
"""
import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

import klayout.db as kdb  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)

DEVICES = (
    ("pu_sw", "pmos", {"w": "10u", "l": "0.13u", "ng": 2}),
    ("pu_r", "rppd", {"w": "2u", "l": "10.2u"}),
    ("pd_sw", "nmos", {"w": "8u", "l": "0.13u", "ng": 2}),
    ("pd_r", "rppd", {"w": "2u", "l": "12.2u"}),
)
SKIP = {(63, 0)}   # TEXT: the PCells' annotation


def main(out):
    lib = kdb.Layout()
    lib.dbu = 0.001
    for name, pcell, params in DEVICES:        # one PCell at a time
        src = lib.create_cell(pcell, "SG13_dev", params)
        if src is None:
            sys.exit(f"devices: the kit has no PCell {pcell}")
        dst = lib.create_cell(name)
        for li in lib.layer_indexes():
            info = lib.get_info(li)
            if (info.layer, info.datatype) in SKIP:
                continue
            for it in src.begin_shapes_rec(li):
                if it.shape().is_text():
                    continue
                dst.shapes(li).insert(it.shape().polygon.transformed(it.trans()))
        if dst.bbox().empty():
            sys.exit(f"devices: the PCell {pcell} {params} drew nothing")
    keep = [lib.cell(n).cell_index() for n, _, _ in DEVICES]
    opt = kdb.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.select_all_layers()
    opt.clear_cells()
    for ci in keep:
        opt.add_cell(ci)
    opt.write_context_info = False
    lib.write(out, opt)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/leg_devices.gds")
