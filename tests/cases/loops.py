"""A submission that never returns."""


def layout() -> str:
    while True:
        pass
