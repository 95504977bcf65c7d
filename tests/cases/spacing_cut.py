"""The reference with one extra Metal1 stub 0.10 um beside the Q pin: below M1.b."""

from practicecell import cells

ref = cells.generator("c2")


def layout() -> str:
    text = ref.layout()
    q = [l for l in text.splitlines() if l.startswith("box")][-1].split()   # the Q pin box
    x2 = float(q[3].removesuffix("um"))
    return text + (f"box {x2 + 0.10:.3f}um 1.000um {x2 + 0.26:.3f}um 1.400um\npaint m1\n")
