"""A submission whose Tcl is not valid for Magic."""


def layout() -> str:
    return "load pc_c2\nbox 0 0 1um 1um\npaint ndiff\nthis_is_not_a_magic_command 3\n"
