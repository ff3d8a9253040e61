import math
import os
import sys

import klayout.db as db

# Writes the layout cases of the rules tests into the folder given as the one argument.
# Each case is one GDS whose top cell bears its name, in um on a 1 nm grid.
if len(sys.argv) != 2:
    sys.exit("usage: make_gds.py FOLDER")
out = sys.argv[1]
os.makedirs(out, exist_ok=True)

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
INDUCTOR = (27, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)
TEXT = (63, 0)


class Case:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    # Two horizontal lines of one width, the second above the first by the space and shifted
    # right so that the two run side by side over the given length.
    def pair(self, layer, x, y, width, space, run, length=None):
        length = length or run
        self.box(layer, x, y, x + length, y + width)
        shift = length - run
        self.box(layer, x + shift, y + width + space, x + shift + length, y + 2 * width + space)

    def n_plus(self, x1, y1, x2, y2):
        self.box(ACTIV, x1, y1, x2, y2)

    # A 1 um square of pSD Activ with one contact
    def tie(self, x, y, contacted=True):
        self.box(ACTIV, x, y, x + 1, y + 1)
        self.box(PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1)
        if contacted:
            self.box(CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)

    def write(self):
        path = os.path.join(out, self.name + ".gds")
        self.layout.write(path)
        return path


# LU.B
case = Case("lu_far")
case.tie(0, 0)
case.n_plus(6, 0, 8, 1)
case.n_plus(31, 0, 33, 1)
case.write()

case = Case("lu_nwell")
case.tie(0, 0)
case.n_plus(3, 0, 5, 1)
case.box(NWELL, 40, -10, 80, 10)
case.n_plus(50, 0, 52, 1)
case.box(ACTIV, 60, 0, 62, 1)
case.box(PSD, 59.9, -0.1, 62.1, 1.1)
case.write()

case = Case("lu_partial")
case.tie(0, 0)
case.n_plus(5, 0, 45, 1)
case.write()

# An uncontacted tie, and a contacted one inside NWell, each 3 um from N+. N+ under
# PWell:block lies outside the substrate and does not count.
case = Case("lu_false_ties")
case.tie(0, 0, contacted=False)
case.n_plus(4, 0, 6, 1)
case.tie(100, 0)
case.box(NWELL, 99, -1, 102, 2)
case.n_plus(104, 0, 106, 1)
case.box(PWELL_BLOCK, 199, -1, 202, 2)
case.n_plus(200, 0, 201, 1)
case.write()

# N+ whose far end lies 20 um from the tie, and 10 nm beyond
case = Case("lu_at_20um")
case.tie(0, 0)
case.n_plus(19, 0, 21, 1)
case.write()

case = Case("lu_past_20um")
case.tie(0, 0)
case.n_plus(19, 0, 21.01, 1)
case.write()

# Off the axes: N+ 21.1 um from a tie's corner but inside the octagon or square that the tie
# grows to when sized by 20 um, and N+ within 19.8 um of another tie at 22.5 degrees
case = Case("lu_diagonal")
case.tie(0, 0)
case.n_plus(20.6, 8.8, 21, 9.2)
case.tie(200, 0)
angle = math.radians(22.5)
x, y = 201 + 19.8 * math.cos(angle), 1 + 19.8 * math.sin(angle)
case.n_plus(x - 1, y - 1, x, y)
case.write()

# SPACING BESIDE WIDE LINES
case = Case("m1_wide")
case.pair(METAL1, 0, 0, 0.5, 0.2, 2)
case.box(METAL1, 0, 10, 2, 10.5)
case.box(METAL1, 0, 10.7, 2, 10.86)
case.write()

case = Case("m3_wide")
case.pair(METAL3, 0, 0, 0.5, 0.23, 2)
case.write()

case = Case("m2_5_each")
for index, layer in enumerate([METAL2, METAL3, METAL4, METAL5, METAL1]):
    case.pair(layer, 0, 10 * index, 0.5, 0.23, 2)
case.pair(TOPMETAL1, 0, 60, 2, 0.23, 2)
case.write()

case = Case("m_10um")
case.pair(METAL1, 0, 0, 12, 0.5, 15)
case.pair(METAL4, 0, 50, 12, 0.5, 15)
case.write()

case = Case("tm2_wide")
case.pair(TOPMETAL2, 0, 0, 6, 4, 60)
case.pair(TOPMETAL2, 0, 100, 6, 4, 60)
case.box(INDUCTOR, -1, 99, 61, 117)
case.write()

# JUST CLEAN
case = Case("m1_at_0p22")
case.pair(METAL1, 0, 0, 0.5, 0.22, 2)
case.write()

case = Case("m3_at_0p24")
case.pair(METAL3, 0, 0, 0.5, 0.24, 2)
case.write()

case = Case("m2_at_0p6")
case.pair(METAL2, 0, 0, 12, 0.6, 15)
case.write()

case = Case("tm2_at_5um")
case.pair(TOPMETAL2, 0, 0, 6, 5, 60)
case.write()

# Narrow lines at the ordinary minimum space of each layer, over a long run
case = Case("narrow_minimum")
case.pair(METAL1, 0, 0, 0.16, 0.18, 20)
case.pair(METAL2, 0, 10, 0.2, 0.21, 20)
case.pair(METAL5, 0, 20, 0.2, 0.21, 20)
case.pair(TOPMETAL2, 0, 30, 2, 2, 60)
case.write()

# Width and run exactly at each threshold, neither of which is passed
case = Case("thresholds")
case.pair(METAL1, 0, 0, 0.3, 0.2, 2)
case.pair(METAL1, 0, 10, 0.5, 0.2, 1, length=2)
case.pair(METAL2, 0, 20, 0.39, 0.22, 2)
case.pair(METAL2, 0, 30, 10, 0.5, 15)
case.pair(METAL2, 0, 60, 12, 0.5, 10, length=15)
case.pair(TOPMETAL2, 0, 100, 5, 4, 60)
case.pair(TOPMETAL2, 0, 150, 6, 4, 50, length=60)
case.write()

# The same, each passed by 2 nm
case = Case("past_thresholds")
case.pair(METAL1, 0, 0, 0.302, 0.2, 2)
case.pair(METAL1, 0, 10, 0.5, 0.2, 1.002, length=2)
case.pair(METAL2, 0, 20, 0.392, 0.22, 2)
case.pair(METAL2, 0, 30, 10.002, 0.5, 15)
case.pair(METAL2, 0, 60, 12, 0.5, 10.002, length=15)
case.pair(TOPMETAL2, 0, 100, 5.002, 4, 60)
case.pair(TOPMETAL2, 0, 150, 6, 4, 50.002, length=60)
case.write()

# CLEAN
# An n-channel device beside its tie, a p-channel one in NWell with its tap, and wide rails
case = Case("clean")
case.tie(0, 0)
case.n_plus(3, 0, 8, 1)
case.box(CONT, 3.2, 0.42, 3.36, 0.58)
case.box(NWELL, 10, -2, 20, 3)
case.box(ACTIV, 12, 0, 17, 1)
case.box(PSD, 11.9, -0.1, 17.1, 1.1)
case.n_plus(18, 0, 19, 1)
case.box(METAL1, -1, -3, 21, -2)
case.box(METAL1, -1, 3, 21, 4)
case.box(METAL1, 2, 0.3, 9, 0.7)
case.pair(METAL2, 0, 6, 0.8, 0.4, 20)
case.pair(METAL3, 0, 10, 12, 0.8, 20)
case.pair(TOPMETAL2, 0, 40, 10, 6, 60)
clean = case.write()

# BROKEN FILES
case = Case("no_measured_layers")
case.box(TEXT, 0, 0, 1, 1)
case.write()

case = Case("first_top")
case.box(METAL1, 0, 0, 1, 1)
case.layout.create_cell("second_top").shapes(case.layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
case.write()

with open(clean, "rb") as handle:
    data = handle.read()
with open(os.path.join(out, "truncated.gds"), "wb") as handle:
    handle.write(data[: len(data) // 2])

open(os.path.join(out, "empty.gds"), "wb").close()

with open(os.path.join(out, "not_gds.gds"), "w") as handle:
    handle.write("lu_b_violations = 0\n")
