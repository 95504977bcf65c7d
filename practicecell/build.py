"""Run a cell's Magic Tcl and write its GDS (and .mag) into a build folder."""
from __future__ import annotations

import subprocess
from pathlib import Path

from . import kit


class BuildError(RuntimeError):
    pass


def magic(script: Path, cwd: Path, timeout: float = 120) -> subprocess.CompletedProcess:
    """Run a Tcl script in batch Magic with the kit's magicrc."""
    return subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), str(script)],
        cwd=cwd, capture_output=True, text=True, timeout=timeout, stdin=subprocess.DEVNULL)


def write_gds(cell: str, draw_tcl: str, out: Path) -> Path:
    """Draw the cell from `draw_tcl` and write out/<cell>.gds and .mag."""
    out = out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    for stale in out.glob("*.mag"):  # Magic's `load` would draw over an old copy
        stale.unlink()
    (out / f"{cell}.draw.tcl").write_text(draw_tcl)
    (out / f"{cell}.tcl").write_text(
        f"source {cell}.draw.tcl\n"
        f"load {cell}\nselect top cell\n"
        "cif ostyle gdsii\n"
        f"save {cell}\n"
        f"gds write {cell}.gds\n"
        "quit -noprompt\n")
    gds = out / f"{cell}.gds"
    gds.unlink(missing_ok=True)
    p = magic(out / f"{cell}.tcl", out)
    (out / "magic_build.log").write_text(p.stdout + p.stderr)
    if not gds.exists():
        raise BuildError(f"Magic wrote no GDS for {cell}:\n{_errors(p.stdout + p.stderr)}")
    return gds


def _errors(log: str) -> str:
    bad = [l for l in log.splitlines() if "rror" in l or "nknown" in l or "invalid" in l]
    return "\n".join(bad[:10]) or log[-800:]
