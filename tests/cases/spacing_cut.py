"""The reference with one extra Metal1 stub 0.10 um beside the Q pin: below M1.b."""
import importlib.util
from pathlib import Path

from practicecell import lab

_ref = lab.load("celement").reference
_spec = importlib.util.spec_from_file_location("ref", _ref)
ref = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(ref)


def layout() -> str:
    text = ref.layout()
    q = [l for l in text.splitlines() if l.startswith("box")][-1].split()   # the Q pin box
    x2 = float(q[3].removesuffix("um"))
    return text + (f"box {x2 + 0.10:.3f}um 1.000um {x2 + 0.26:.3f}um 1.400um\npaint m1\n")
