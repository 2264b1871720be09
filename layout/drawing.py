# Kit set-up shared by the drawing scripts, which run from the project's root
import os
import sys

kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [kit, kit + "/pycell4klayout-api/source/python"]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402, F401 (registers SG13_dev)

# guard ring around each cell (um)
RING_WIDTH = 0.78
RING_GAP = 1.0


def new_layout(cell_name):
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout, layout.create_cell(cell_name)
