"""A submission that draws a cell with another name."""
from practicecell import tcl


def layout() -> str:
    s = tcl.Script("my_celem")
    tcl.row_frame(s, tcl.sites_for(2.0))
    return s.text()
