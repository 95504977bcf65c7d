"""pc_nor2b: balanced two-input NOR (Y = !(A + B)), for completion detection.

    The NOR's series stack is the PMOS one: VDD - A - p - B - Y.  As in
    pc_nand2b it is cut in the middle and drawn twice, mirrored (c.f. the
    STFB flow, Fig. 7), so that each input is next to Y in one stack and
    next to VDD in the other (nor2b.cdl):

        stack 1:  Y - A - p1 - B - VDD      stack 2:  VDD - A - p2 - B - Y

    The NMOS are four parallel devices, two per input.

The drawing is pc_nand2b's with the strips' roles exchanged: the PMOS strip
holds the stacks (Y, A, p1, B, VDD, A, p2, B, Y), the NMOS strip alternates
Y and VSS, and the band's wires are stacked from the PMOS side downwards:
A link, B link, then the Y link next to the NMOS.  Read cells/nand2b/nand2b.py.
"""
from practicecell import cells

CELL = "pc_nor2b"
PINS = {"A": "input", "B": "input", "Y": "output", "VDD": "inout", "VSS": "inout"}
nand2b = cells.generator("nand2b")
BALANCED = nand2b.BALANCED


def layout(wn: float = 0.37, wp: float = 0.56, gates: tuple = BALANCED) -> str:
    """Magic Tcl for the cell.

    wn, wp: width of every NMOS and PMOS.  Two PMOS stacks of wp in
    parallel drive like one of 2 wp; 0.37 and 0.56 um give the kit
    sg13g2_nor2_1's drive and input load (its stack is 1.12 um, its NMOS
    0.74 um).  gates: as in pc_nand2b; ("A", "B", "B", "A") is the plain stack."""
    return nand2b.draw(CELL, "p", wn, wp, gates)
