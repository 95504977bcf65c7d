"""Lab 3b submission: a two-input C-element with active-low reset RN.

Fill in layout() so it returns Magic Tcl that draws cell pc_c2rn (see task.md).
The helpers in practicecell.tcl take their spacings from the kit rule table;
practicecell.kit.row() gives the row: height, rails, NWell and pSD edges.
"""
from practicecell import kit, tcl

CELL = "pc_c2rn"


def layout() -> str:
    r, row = kit.rules(), kit.row()
    s = tcl.Script(CELL)
    width = tcl.sites_for(4.5)            # choose your width in whole sites
    tcl.row_frame(s, width)               # boundary, NWell, taps, VDD and VSS rails

    # Your transistors: paint "ndiff"/"pdiff" strips, "poly" gates across them,
    # contacts with tcl.contact(s, "ndc"|"pdc", x, y) or tcl.contact_column,
    # poly contacts with tcl.poly_contact(s, x, y), Metal1 with tcl.wire / tcl.vwire.

    # Your pins, on Metal1 (names and directions are graded):
    # s.pin("A", x1, y1, x2, y2, "input")
    # s.pin("B", x1, y1, x2, y2, "input")
    # s.pin("RN", x1, y1, x2, y2, "input")
    # s.pin("Q", x1, y1, x2, y2, "output")
    return s.text()
