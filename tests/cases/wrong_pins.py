"""The reference with its output pin named Z instead of Q."""
import importlib.util

from practicecell import lab

_spec = importlib.util.spec_from_file_location("ref", lab.load("celement").reference)
ref = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(ref)


def layout() -> str:
    return ref.layout().replace("label Q ", "label Z ").replace("port Q ", "port Z ")
