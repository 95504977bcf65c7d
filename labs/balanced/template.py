"""Lab 2 submission: a balanced NAND2 (pc_nand2b) or NOR2 (pc_nor2b).

Fill in layout() so it returns Magic Tcl that draws one of the two cells
(see task.md); the grader grades the cell your Tcl loads.  The helpers in
practicecell.tcl take their spacings from the kit rule table;
practicecell.kit.row() gives the row: height, rails, NWell and pSD edges.
"""
from practicecell import kit, tcl

CELL = "pc_nand2b"          # or "pc_nor2b"


def layout() -> str:
    r, row = kit.rules(), kit.row()
    s = tcl.Script(CELL)
    width = tcl.sites_for(2.5)            # choose your width in whole sites
    tcl.row_frame(s, width)               # boundary, NWell, taps, VDD and VSS rails

    # Your transistors: paint "ndiff"/"pdiff" strips, "poly" gates across them,
    # contacts with tcl.contact_column(s, "ndc"|"pdc", x, y1, y2), poly contacts
    # with tcl.poly_contact(s, x, y), Metal1 with tcl.wire / tcl.vwire.
    # The series stack is cut in two: each input on top of one half and at
    # the bottom of the other.  Keep the two halves' inner nodes apart.

    # Your pins, on Metal1 (names and directions are graded):
    # s.pin("A", x1, y1, x2, y2, "input")
    # s.pin("B", x1, y1, x2, y2, "input")
    # s.pin("Y", x1, y1, x2, y2, "output")
    return s.text()
