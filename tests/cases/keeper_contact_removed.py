"""The reference with the NMOS contact of the state node X (the keeper's node)
erased: the keeper and the NMOS stack no longer reach X's Metal1."""

from practicecell import cells

ref = cells.generator("c2")


def layout() -> str:
    lines = ref.layout().splitlines()
    # Contact columns are painted rail, X, rail2, Q; each NMOS column is the
    # first "paint ndc" after its column starts, so X's is the second one.
    ndc = [i for i, l in enumerate(lines) if l == "paint ndc"]
    i = ndc[1]
    lines[i] = "paint ndiff"          # keep the diffusion, lose the contact
    return "\n".join(lines) + "\n"
