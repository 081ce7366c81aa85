# test layouts for layout/rules.py, one top cell a case, written at test time and never committed
import sys

import klayout.db as db

LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}


def draw(layout, cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))


def tie(layout, cell, x=0.0, y=0.0):
    draw(layout, cell, "Activ", x, y, x + 2, y + 2)
    draw(layout, cell, "pSD", x - 0.2, y - 0.2, x + 2.2, y + 2.2)


# N+ boxes against a 2 um tie at the origin, measured to the far corner of the N+
def latchup_case(layout, name, nplus, wells=(), ties=((0.0, 0.0),)):
    cell = layout.create_cell(name)
    for x, y in ties:
        tie(layout, cell, x, y)
    for x1, y1, x2, y2 in nplus:
        draw(layout, cell, "Activ", x1, y1, x2, y2)
    for box in wells:
        draw(layout, cell, "NWell", *box)
    draw(layout, cell, "Metal1", -10, -10, -9, -9)


# a wide line and one neighbour beside it, running from the bottom of the line
def spacing_case(layout, name, layer, width, gap, run, length, neighbour):
    cell = layout.create_cell(name)
    tie(layout, cell, -100, -100)
    draw(layout, cell, "Metal1", -100, -90, -99, -89)
    draw(layout, cell, layer, 0, 0, width, length)
    draw(layout, cell, layer, width + gap, 0, width + gap + neighbour, run)


def main(target):
    layout = db.Layout()
    layout.dbu = 0.001

    latchup_case(layout, "lu_axis_19_9", [(20.9, 0, 21.9, 1)])
    latchup_case(layout, "lu_axis_20_1", [(21.1, 0, 22.1, 1)])
    latchup_case(layout, "lu_diagonal_19_8", [(15.0, 15.0, 16.0, 16.0)])
    latchup_case(layout, "lu_diagonal_20_2", [(15.3, 15.3, 16.3, 16.3)])
    latchup_case(layout, "lu_partial", [(7.0, 0, 27.0, 1)])
    latchup_case(layout, "lu_both_ends", [(-25.0, -3.0, 27.0, -2.0)])
    latchup_case(layout, "lu_two_far", [(30.0, 0, 31.0, 1), (0, 30.0, 1, 31.0)])
    latchup_case(layout, "lu_in_nwell", [(30.0, 0, 31.0, 1)], wells=[(28.0, -2.0, 33.0, 3.0)])
    latchup_case(layout, "lu_tie_in_nwell", [(7.0, 0, 8.0, 1)], wells=[(-2.0, -2.0, 4.0, 4.0)])

    spacing_case(layout, "m1_gap_0_21", "Metal1", 1.0, 0.21, 5.0, 5.0, 0.2)
    spacing_case(layout, "m1_gap_0_23", "Metal1", 1.0, 0.23, 5.0, 5.0, 0.2)
    spacing_case(layout, "m1_width_0_30", "Metal1", 0.30, 0.21, 5.0, 5.0, 0.2)
    spacing_case(layout, "m1_width_0_31", "Metal1", 0.31, 0.21, 5.0, 5.0, 0.2)
    spacing_case(layout, "m1_two_wide", "Metal1", 1.0, 0.21, 5.0, 5.0, 1.0)
    spacing_case(layout, "m1_run_1_00", "Metal1", 1.0, 0.21, 1.0, 5.0, 0.2)
    spacing_case(layout, "m1_run_1_01", "Metal1", 1.0, 0.21, 1.01, 5.0, 0.2)
    for level in (2, 3, 4, 5):
        spacing_case(layout, f"m{level}_gap_0_23", f"Metal{level}", 0.5, 0.23, 5.0, 5.0, 0.2)
        spacing_case(layout, f"m{level}_gap_0_25", f"Metal{level}", 0.5, 0.25, 5.0, 5.0, 0.2)
    spacing_case(layout, "m2_width_0_39", "Metal2", 0.39, 0.23, 5.0, 5.0, 0.2)
    spacing_case(layout, "m2_width_0_40", "Metal2", 0.40, 0.23, 5.0, 5.0, 0.2)

    spacing_case(layout, "m1_wide_gap_0_59", "Metal1", 12.0, 0.59, 20.0, 20.0, 1.0)
    spacing_case(layout, "m1_wide_gap_0_61", "Metal1", 12.0, 0.61, 20.0, 20.0, 1.0)
    spacing_case(layout, "m1_wide_width_10_00", "Metal1", 10.0, 0.59, 20.0, 20.0, 1.0)
    spacing_case(layout, "m1_wide_width_10_01", "Metal1", 10.01, 0.59, 20.0, 20.0, 1.0)
    spacing_case(layout, "m1_wide_run_10_00", "Metal1", 12.0, 0.59, 10.0, 20.0, 1.0)
    spacing_case(layout, "m1_wide_run_10_01", "Metal1", 12.0, 0.59, 10.01, 20.0, 1.0)
    spacing_case(layout, "m3_wide_gap_0_59", "Metal3", 12.0, 0.59, 20.0, 20.0, 1.0)
    spacing_case(layout, "m3_wide_gap_0_61", "Metal3", 12.0, 0.61, 20.0, 20.0, 1.0)

    spacing_case(layout, "tm2_gap_4_9", "TopMetal2", 6.0, 4.9, 60.0, 60.0, 2.0)
    spacing_case(layout, "tm2_gap_5_1", "TopMetal2", 6.0, 5.1, 60.0, 60.0, 2.0)
    spacing_case(layout, "tm2_width_5_00", "TopMetal2", 5.0, 4.9, 60.0, 60.0, 2.0)
    spacing_case(layout, "tm2_run_50_00", "TopMetal2", 6.0, 4.9, 50.0, 60.0, 2.0)
    spacing_case(layout, "tm2_run_50_01", "TopMetal2", 6.0, 4.9, 50.01, 60.0, 2.0)

    # inputs that must stop the script
    cell = layout.create_cell("no_psd")
    draw(layout, cell, "Activ", 0, 0, 2, 2)
    draw(layout, cell, "Metal1", 0, 0, 1, 1)
    cell = layout.create_cell("no_metal1")
    tie(layout, cell)

    layout.write(target)


if __name__ == "__main__":
    main(sys.argv[1])
