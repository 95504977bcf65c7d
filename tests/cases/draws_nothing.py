"""A submission that loads the right cell and draws only the row, no transistor."""
from practicecell import tcl


def layout() -> str:
    s = tcl.Script("pc_c2")
    tcl.row_frame(s, tcl.sites_for(2.0))
    return s.text()
