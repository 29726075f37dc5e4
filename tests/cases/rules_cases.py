import os
import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


class Case:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("top")

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DBox(left, bottom, right, top))

    def nplus(self, x, y, width=2.0, height=2.0):
        self.box(ACTIV, x, y, x + width, y + height)

    def tie(self, x, y, contact=True):
        self.box(ACTIV, x, y, x + 1, y + 1)
        self.box(PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)
        if contact:
            self.box(CONT, x + 0.4, y + 0.4, x + 0.56, y + 0.56)

    def write(self, folder, name):
        self.layout.write(os.path.join(folder, name))


# lu.b, every n+ area within 20 um of a tie
def lub_pass(folder):
    case = Case()
    case.tie(0, 0)
    case.nplus(15, 0)
    case.nplus(0, 18)
    case.nplus(10, 10)
    case.box(NWELL, 100, 0, 110, 10)
    case.nplus(102, 2)
    case.write(folder, "lub_pass.gds")


# far square, far row, long strip leaving reach, area near a tie with no contact, area near a tie in a well
def lub_fail(folder):
    case = Case()
    case.tie(0, 0)
    case.nplus(15, 0)
    case.nplus(30, 0)
    case.nplus(0, 25)
    case.nplus(5, 5, width=25.0, height=1.0)
    case.tie(200, 0, contact=False)
    case.nplus(205, 0)
    case.box(NWELL, 300, -5, 310, 5)
    case.tie(302, 0)
    case.nplus(315, 0)
    case.write(folder, "lub_fail.gds")


# each wide line with its neighbour exactly at the limit, or a run not above the limit
def wide_pass(folder):
    case = Case()
    case.box(METAL1, 0, 0, 1, 5)
    case.box(METAL1, 1.22, 0, 1.5, 5)
    case.box(METAL1, 0, 10, 0.3, 15)
    case.box(METAL1, 0.48, 10, 0.78, 15)
    case.box(METAL1, 10, 0, 11, 5)
    case.box(METAL1, 11.2, 4, 11.5, 7)
    case.box(METAL2, 0, 0, 0.5, 5)
    case.box(METAL2, 0.74, 0, 1.0, 5)
    case.box(METAL3, 0, 0, 12, 12)
    case.box(METAL3, 12.6, 0, 13.0, 12)
    case.box(METAL4, 0, 0, 0.39, 5)
    case.box(METAL4, 0.6, 0, 0.8, 5)
    case.box(METAL5, 0, 0, 0.5, 5)
    case.box(METAL5, 0.74, 0, 1.0, 5)
    case.box(TOPMETAL2, 0, 0, 6, 60)
    case.box(TOPMETAL2, 11, 0, 13, 60)
    case.write(folder, "wide_pass.gds")


# one space short on metal1, metal2, metal4 (10 um rule) and topmetal2, two on metal5
def wide_fail(folder):
    case = Case()
    case.box(METAL1, 0, 0, 1, 5)
    case.box(METAL1, 1.21, 0, 1.5, 5)
    case.box(METAL2, 0, 0, 0.4, 5)
    case.box(METAL2, 0.63, 0, 1.0, 5)
    case.box(METAL4, 0, 0, 12, 12)
    case.box(METAL4, 12.5, 0, 13.0, 12)
    case.box(METAL5, 0, 0, 0.5, 5)
    case.box(METAL5, 0.7, 0, 1.0, 5)
    case.box(METAL5, -0.5, 0, -0.2, 5)
    case.box(TOPMETAL2, 0, 0, 6, 60)
    case.box(TOPMETAL2, 10, 0, 12, 60)
    case.write(folder, "wide_fail.gds")


folder = sys.argv[1]
lub_pass(folder)
lub_fail(folder)
wide_pass(folder)
wide_fail(folder)
