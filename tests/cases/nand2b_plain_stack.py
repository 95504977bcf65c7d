"""A NAND2 drawn as a plain stack: the reference drawing with A on the gate
next to Y in both stacks (gate columns A, B, B, A), so A always switches Y
at once and B must first discharge the stack node.  It is a correct NAND2
and matches the plain-stack schematic the lab also accepts."""

from practicecell import cells

ref = cells.generator("nand2b")


def layout() -> str:
    return ref.layout(gates=("A", "B", "B", "A"))
