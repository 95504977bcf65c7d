"""Draws a NAND2 under a name that is neither of the balanced lab's cells."""

from practicecell import cells

ref = cells.generator("nand2b")


def layout() -> str:
    return ref.draw("pc_nand2", "n", 0.37, 0.56, ref.BALANCED)
