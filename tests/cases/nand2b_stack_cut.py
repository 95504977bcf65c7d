"""The balanced NAND2 reference with stack 1's inner node cut: the NMOS
diffusion between its two gates (A over B, column 2) gets an Activ-space
gap, so the series devices no longer share the net n1 and that stack
cannot pull Y down."""

from practicecell import cells, kit

ref = cells.generator("nand2b")


def layout() -> str:
    c = ref.columns()
    n_lo, n_hi, _, _ = ref.strips(0.37, 0.56)
    h = kit.rules().Act_b / 2
    cut = [f"box {c[2] - h:.3f}um {n_lo:.3f}um {c[2] + h:.3f}um {n_hi:.3f}um", "erase ndiff"]
    return ref.layout() + "\n".join(cut) + "\n"
