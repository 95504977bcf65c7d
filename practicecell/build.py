"""Run a cell's Magic Tcl and write its GDS (and .mag) into a build folder."""
from __future__ import annotations

import subprocess
from pathlib import Path

from . import kit, psd, sandbox


class BuildError(RuntimeError):
    pass


def magic_cmd(script: Path) -> list[str]:
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), str(script)]


def magic(script: Path, cwd: Path, timeout: float = 120) -> subprocess.CompletedProcess:
    """Run a trusted Tcl script (ours) in batch Magic with the kit's magicrc."""
    return subprocess.run(magic_cmd(script), cwd=cwd, capture_output=True, text=True,
                          timeout=timeout, stdin=subprocess.DEVNULL)


# The drawing is sourced under `catch`, so a broken script is reported, not half-saved.
_WRAPPER = """\
if {{[catch {{source {cell}.draw.tcl}} err]}} {{
    puts "DRAW-ERROR: $err"
    quit -noprompt
}}
load {cell}
select top cell
cif ostyle gdsii
save {cell}
gds write {cell}.gds
quit -noprompt
"""


def write_gds(cell: str, draw_tcl: str, out: Path, untrusted: bool = False,
              timeout: float = 120) -> Path:
    """Draw the cell from `draw_tcl` and write out/<cell>.gds and .mag.

    With untrusted=True Magic runs in the sandbox: a submission's Tcl can
    call `exec` or `file delete` and must reach nothing but `out`."""
    out = out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    for stale in list(out.glob("*.mag")) + list(out.glob("*.gds")):
        stale.unlink()          # Magic's `load` would draw over an old copy
    (out / f"{cell}.draw.tcl").write_text(draw_tcl)
    script = out / f"{cell}.tcl"
    script.write_text(_WRAPPER.format(cell=cell))
    if untrusted:
        o = sandbox.run(magic_cmd(script), out, timeout)
        log, timed_out = o.stdout + o.stderr, o.timed_out
    else:
        p = magic(script, out, timeout)
        log, timed_out = p.stdout + p.stderr, False
    (out / "magic_build.log").write_text(log)
    if timed_out:
        raise BuildError(f"Magic did not finish the drawing within {timeout:.0f} s")
    for line in log.splitlines():
        if line.startswith("DRAW-ERROR:"):
            raise BuildError(f"Magic could not run the Tcl: {line[len('DRAW-ERROR:'):].strip()}")
    gds = out / f"{cell}.gds"
    if not gds.exists():
        raise BuildError(f"Magic wrote no GDS for {cell}:\n{_errors(log)}")
    psd.add_row_band(gds, cell)
    return gds


def cell_area(gds: Path, cell: str) -> float:
    """Area of the cell's prBoundary (um2), or of its bounding box if it has none."""
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(gds))
    li = layout.find_layer(*kit.LAYERS["prBoundary"])
    box = layout.cell(cell).dbbox_per_layer(li) if li is not None else layout.cell(cell).dbbox()
    return round(box.width() * box.height(), 6)


def _errors(log: str) -> str:
    bad = [l for l in log.splitlines() if "rror" in l or "nknown" in l or "invalid" in l]
    return "\n".join(bad[:10]) or log[-800:]
