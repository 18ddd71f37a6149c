"""Writes the GDS cases of tests/test_rules.py into tests/cases/ (run with the project venv; the tests
run it first, and the cases are not committed).

Each case is a small top cell with one substrate tie and the shapes of one rule,
legal or one step over the line. Every file carries a text on layer 63/0 that
names this script.
"""
import os
import sys

import klayout.db as db

ACTIV, CONT, PSD, NWELL, METAL1 = (1, 0), (6, 0), (14, 0), (31, 0), (8, 0)
METAL2, METAL3, TOPMETAL2, NOTE = (10, 0), (30, 0), (134, 0), (63, 0)


def new(name):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    return layout, top


def box(layout, top, key, x1, y1, x2, y2):
    top.shapes(layout.layer(*key)).insert(db.DBox(x1, y1, x2, y2))


def tie(layout, top, x=0.0, y=0.0):
    # a contacted p+ tap, 1 um square
    box(layout, top, ACTIV, x, y, x + 1, y + 1)
    box(layout, top, PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)
    box(layout, top, CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)
    box(layout, top, METAL1, x + 0.3, y + 0.3, x + 0.7, y + 0.7)


def nplus(layout, top, x1, y1, x2, y2):
    box(layout, top, ACTIV, x1, y1, x2, y2)


def write(layout, top, folder, name):
    top.shapes(layout.layer(*NOTE)).insert(db.DText("written by tools/make_rule_cases.py", db.DTrans(0, 0)))
    layout.write(os.path.join(folder, f"rules_{name}.gds"))


def wide_pair(layout, top, key, width, run, gap, neighbour=0.3):
    # a wide line and a narrow neighbour beside it over the given run
    box(layout, top, key, 30, 0, 30 + width, run)
    box(layout, top, key, 30 + width + gap, 0, 30 + width + gap + neighbour, run)


def cases(folder):
    # lu.b: n+ 10 um from the tie's edge, the answer 10.0
    layout, top = new("lub_legal")
    tie(layout, top)
    nplus(layout, top, 10, 0, 11, 1)
    write(layout, top, folder, "lub_legal")

    # lu.b: 25 um, over the limit
    layout, top = new("lub_far")
    tie(layout, top)
    nplus(layout, top, 25, 0, 26, 1)
    write(layout, top, folder, "lub_far")

    # lu.b: two n+ regions reaching 13 and 5 um, drawn in both orders
    for name, order in (("lub_near_far", (5, 13)), ("lub_far_near", (13, 5))):
        layout, top = new(name)
        tie(layout, top)
        for x in order:
            nplus(layout, top, x, 0, x + 1, 1)
        write(layout, top, folder, name)

    # lu.b: n+ inside a well is not counted
    layout, top = new("lub_in_well")
    tie(layout, top)
    nplus(layout, top, 30, 0, 31, 1)
    box(layout, top, NWELL, 29, -1, 32, 2)
    write(layout, top, folder, "lub_in_well")

    # metal1: 0.4 um line, 0.23 legal, 0.20 over, 0.20 beside a 0.3 um line legal,
    # 0.20 over a run of 0.8 um legal
    for name, width, run, gap in (("m1_legal", 0.4, 3, 0.23), ("m1_close", 0.4, 3, 0.20),
                                  ("m1_narrow", 0.3, 3, 0.20), ("m1_short", 0.4, 0.8, 0.20)):
        layout, top = new(name)
        tie(layout, top)
        wide_pair(layout, top, METAL1, width, run, gap)
        write(layout, top, folder, name)

    # metal2: 0.5 um line, 0.25 legal, 0.22 over
    for name, gap in (("m2_legal", 0.25), ("m2_close", 0.22)):
        layout, top = new(name)
        tie(layout, top)
        wide_pair(layout, top, METAL2, 0.5, 2, gap)
        write(layout, top, folder, name)

    # metal3: 12 um plate over a 12 um run, 0.62 legal, 0.5 over
    for name, gap in (("m3_wide_legal", 0.62), ("m3_wide_close", 0.5)):
        layout, top = new(name)
        tie(layout, top)
        wide_pair(layout, top, METAL3, 12, 12, gap)
        write(layout, top, folder, name)

    # topmetal2: 6 um line over 60 um, 5.2 legal, 4.5 over
    for name, gap in (("tm2_legal", 5.2), ("tm2_close", 4.5)):
        layout, top = new(name)
        tie(layout, top)
        wide_pair(layout, top, TOPMETAL2, 6, 60, gap, neighbour=2)
        write(layout, top, folder, name)

    # no activ at all: the script cannot measure lu.b
    layout, top = new("no_activ")
    box(layout, top, METAL1, 0, 0, 1, 1)
    box(layout, top, CONT, 0.4, 0.4, 0.56, 0.56)
    write(layout, top, folder, "no_activ")

    # not a gds file at all
    with open(os.path.join(folder, "rules_garbled.gds"), "wb") as garbled:
        garbled.write(b"written by tools/make_rule_cases.py, not a gds stream\n")


if __name__ == "__main__":
    cases(sys.argv[1] if len(sys.argv) > 1 else "tests/cases")
