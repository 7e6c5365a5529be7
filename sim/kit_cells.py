"""The kit cell of the same function as each Otadia cell, and kit cell sizes
read from the kit's LEF where it lies (nothing copied)."""
import os
import re

KIT_CELL = {"INV_X1": "sg13g2_inv_1", "NAND2_X1": "sg13g2_nand2_1", "BUF_X1": "sg13g2_buf_1",
            "TIEHI": "sg13g2_tiehi", "TIELO": "sg13g2_tielo", "FILL1": "sg13g2_fill_1", "FILL2": "sg13g2_fill_2",
            "FILL4": "sg13g2_fill_4"}


def kit_sizes():
    """{macro: (width, height)} in um from sg13g2_stdcell.lef."""
    lef = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef")
    sizes = {}
    for m in re.finditer(r"MACRO\s+(\S+)(.*?)END\s+\1", open(lef).read(), re.S):
        size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", m.group(2))
        if size:
            sizes[m.group(1)] = (float(size.group(1)), float(size.group(2)))
    return sizes


def kit_gds():
    """The kit's standard-cell GDS (read where it lies)."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set")
    return os.path.join(pdk, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")
