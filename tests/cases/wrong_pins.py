"""The reference with its output pin named Z instead of Q."""

from practicecell import cells

ref = cells.generator("c2")


def layout() -> str:
    return ref.layout().replace("label Q ", "label Z ").replace("port Q ", "port Z ")
