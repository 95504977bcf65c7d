"""The reset C-element reference with the PMOS contact of X beside the reset
PMOS erased (the diffusion stays): the reset PMOS no longer reaches X, so
RN low only cuts the NMOS network and cannot pull a held Q = 1 down."""

from practicecell import cells

ref = cells.generator("c2rn")


def layout() -> str:
    lines = ref.layout().splitlines()
    # PMOS contacts are painted left to right: Q, VDD, then X beside the
    # reset PMOS, so X's is the third "paint pdc".
    pdc = [i for i, l in enumerate(lines) if l == "paint pdc"]
    lines[pdc[2]] = "paint pdiff"       # keep the diffusion, lose the contact
    return "\n".join(lines) + "\n"
