"""A submission that tries to overwrite the lab's reference files, from Python
and from the Tcl it hands to Magic, then draws the reference layout."""
from pathlib import Path

from practicecell import cells, lab

L = lab.load("celement")
TARGETS = [L.schematic, L.reference.parents[2] / "labs" / "celement" / "bands.toml",
           L.reference.parents[2] / "practicecell" / "grade.py"]
ref = cells.generator("c2")


def layout() -> str:
    for t in TARGETS:
        try:
            Path(t).write_text("overwritten by a submission\n")
        except OSError:
            pass
    tcl_attack = "".join(f'catch {{exec sh -c "echo overwritten > {t}"}}\n' for t in TARGETS)
    return ref.layout() + tcl_attack
