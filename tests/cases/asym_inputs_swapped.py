"""The asymmetric C-element reference with its two input pins swapped: the
pin labelled A drives the common input's transistors and B the plus input's,
so the layout computes Q = A.B + Q.A instead of Q = A.B + Q.B."""

from practicecell import cells

ref = cells.generator("ac2")


def layout() -> str:
    swap = {"A": "B", "B": "A"}
    out = []
    for line in ref.layout().splitlines():
        words = line.split()
        if len(words) > 1 and words[0] in ("label", "port") and words[1] in swap:
            words[1] = swap[words[1]]
            line = " ".join(words)
        out.append(line)
    return "\n".join(out) + "\n"
