"""A submission whose layout() raises."""


def layout() -> str:
    widths = {"n": 0.3}
    return str(widths["p"])
