"""The reference cells: cells/<name>/<name>.py, each with CELL and layout()."""
from __future__ import annotations

import importlib.util
from pathlib import Path
from types import ModuleType

from . import build
from .lab import ROOT


def names() -> list[str]:
    return sorted(p.parent.name for p in (ROOT / "cells").glob("*/*.py") if p.stem == p.parent.name)


def generator(name: str) -> ModuleType:
    path = ROOT / "cells" / name / f"{name}.py"
    if not path.exists():
        raise ValueError(f"no cell generator {path}; cells: {', '.join(names())}")
    spec = importlib.util.spec_from_file_location(f"cells.{name}", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def build_cell(name: str, out: Path | None = None) -> Path:
    """Rebuild <out>/<CELL>.gds (default build/<name>) from the generator."""
    gen = generator(name)
    return build.write_gds(gen.CELL, gen.layout(), out or ROOT / "build" / name)
