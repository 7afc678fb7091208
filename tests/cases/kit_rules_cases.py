# ============================================================================
# kit_rules_cases.py  small layouts with known kit-rule answers
# ============================================================================

import os
import sys

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3 = (8, 0), (10, 0), (30, 0)


def write(folder, name, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for pair, x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(*pair)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(os.path.join(folder, name + ".gds"))


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

# Tie at x 0 to 1, N+ 14 um to the right and 10 um to the left (and the
# other way round), one N+ in a well 43 um away that does not count
def latchup(folder):
    tie = [(ACTIV, 0, 0, 1, 2), (PSD, -0.2, -0.2, 1.2, 2.2)]
    well = [(NWELL, 39, -1, 45, 3), (ACTIV, 40, 0, 44, 2)]
    write(folder, "latchup_right", tie + well + [(ACTIV, 11, 0, 15, 2), (ACTIV, -10, 0, -8, 2)])
    write(folder, "latchup_left", tie + well + [(ACTIV, 9, 0, 11, 2), (ACTIV, -14, 0, -12, 2)])


# Metal1 bar 1 um wide with a line 1.5 um away, and two narrow lines 0.2 um
# apart that are not beside a wide line
def metal1(folder):
    write(folder, "metal1", [
        (METAL1, 0, 0, 10, 1), (METAL1, 0, 2.5, 10, 2.7),
        (METAL1, 0, 5, 10, 5.2), (METAL1, 0, 5.4, 10, 5.6)])


# Metal2 bar 2 um wide: a stub 0.8 um away over a run of 0.5 um, which the
# rule leaves out, and a line 1 um away over 20 um
def metal2(folder):
    write(folder, "metal2", [
        (METAL2, 0, 0, 20, 2), (METAL2, 5, 2.8, 5.5, 3.0), (METAL2, 0, -1.2, 20, -1.0)])


# Metal3 bar 12 um wide: a line 0.7 um away over 20 um, and one 0.65 um
# away over 5 um, which counts for the 0.39 um rule but not the 10 um one
def metal3(folder):
    write(folder, "metal3", [
        (METAL3, 0, 0, 30, 12), (METAL3, 0, 12.7, 20, 12.9), (METAL3, 22, 12.65, 27, 12.85)])


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: kit_rules_cases.py FOLDER")
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)
    latchup(folder)
    metal1(folder)
    metal2(folder)
    metal3(folder)
