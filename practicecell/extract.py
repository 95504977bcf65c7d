"""Parasitic extraction by Magic from the GDS: devices as X sg13_lv_* calls, with R and C."""
from __future__ import annotations

from pathlib import Path

from . import build

# The command order matters: `ext2spice lvs` resets cthresh, so cthresh comes after it.
_SCRIPT = """\
gds read {gds}
load {cell}
select top cell
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o {cell}.pex.spice
quit -noprompt
"""


class ExtractError(RuntimeError):
    pass


def run(gds: Path, cell: str, out: Path) -> Path:
    """Write out/<cell>.pex.spice from the layout in `gds`."""
    out = out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    for stale in out.glob("*"):
        if stale.suffix in (".mag", ".ext", ".sim", ".nodes", ".spice", ".res"):
            stale.unlink()
    script = out / "extract.tcl"
    script.write_text(_SCRIPT.format(gds=gds.resolve(), cell=cell))
    p = build.magic(script, out)
    (out / "magic_extract.log").write_text(p.stdout + p.stderr)
    net = out / f"{cell}.pex.spice"
    if not net.exists() or ".subckt" not in net.read_text().lower():
        raise ExtractError(f"Magic wrote no extracted netlist for {cell}")
    return net
