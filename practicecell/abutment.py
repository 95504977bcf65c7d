"""Sign-off: our cells abut each other and the kit's cells in 3.78 um rows.

The array (one GDS, top cell ABUT_TOP) holds, one row segment each:
  - every cell of ours beside every cell of ours (itself too), each as placed
    (N) and mirrored in X (FN), all four combinations;
  - every cell of ours, N and FN, between two copies of each kit neighbour
    (NEIGHBOURS, read from the kit GDS), the neighbours N and FN.
Each segment is placed twice: as a row and again as the next row up, mirrored
about the VDD rail they share (what placement does with odd rows); the next
pair of rows shares the VSS rail with it.  The kit's run_drc.py --no_density
checks the array, and each cell alone.

    python -m practicecell.abutment   # builds, runs DRC, prints the result
"""
from __future__ import annotations

from dataclasses import dataclass
from itertools import product
from pathlib import Path

import klayout.db as db

from . import cells, drc, kit
from .lab import ROOT

NEIGHBOURS = ("sg13g2_inv_1", "sg13g2_fill_1")
ABUT_TOP = "pc_abutment"
WORK = ROOT / "build" / "signoff" / "abutment"

Segment = list[tuple[str, bool]]     # (cell name, mirrored in X), left to right


@dataclass
class Result:
    cell: str           # what was checked: ABUT_TOP or one of our cells
    gds: Path
    drc: drc.DrcResult


def our_cells() -> dict[str, Path]:
    """Every listed cell, built into its own folder here (build/<name> belongs to others)."""
    out = {}
    for name in cells.names():
        out[cells.generator(name).CELL] = cells.build_cell(name, WORK / name)
    return out


def segments(ours: list[str], neighbours: tuple[str, ...] = NEIGHBOURS) -> list[Segment]:
    """The row segments the array is made of (see the module doc)."""
    flips = (False, True)
    segs: list[Segment] = [[(a, fa), (b, fb)]
                           for a, b in product(ours, repeat=2) for fa, fb in product(flips, flips)]
    segs += [[(k, fk), (c, fc), (k, fk)]
             for c in ours for fc in flips for k in neighbours for fk in flips]
    return segs


def _copy_in(target: db.Layout, gds: Path, name: str) -> db.Cell:
    src = db.Layout()
    src.read(str(gds))
    if abs(src.dbu - target.dbu) > 1e-12:
        raise ValueError(f"{gds} has dbu {src.dbu}, the array {target.dbu}")
    cell = target.create_cell(name)
    cell.copy_tree(src.cell(name))
    return cell


def boundary(layout: db.Layout, cell: db.Cell) -> db.Box:
    box = cell.bbox_per_layer(layout.find_layer(*kit.LAYERS["prBoundary"]))
    if box.empty():
        raise ValueError(f"{cell.name} has no prBoundary: it cannot be placed in a row")
    return box


def array(sources: dict[str, Path], segs: list[Segment]) -> db.Layout:
    """The array layout: row 2i is segment i, row 2i+1 the same mirrored in Y."""
    layout = db.Layout()
    layout.dbu = 0.001
    placed = {name: _copy_in(layout, gds, name) for name, gds in sources.items()}
    top = layout.create_cell(ABUT_TOP)
    height = round(kit.row().height / layout.dbu)
    for i, seg in enumerate(segs):
        for r, row_mirror in ((2 * i, False), (2 * i + 1, True)):
            # Mirrored rows: flip about y=0, then lift so the boundary's top
            # lands on the row's bottom rail, the one shared with row r-1.
            row_t = (db.Trans(db.Trans.M0, db.Vector(0, (r + 1) * height)) if row_mirror
                     else db.Trans(db.Vector(0, r * height)))
            x = 0
            for name, flip in seg:
                box = boundary(layout, placed[name])
                if box.height() != height:
                    raise ValueError(f"{name} is {box.height()} dbu tall, the row {height}")
                # FN: mirror about x=0, then shift so the boundary starts at x.
                cell_t = (db.Trans(db.Trans.M90, db.Vector(x + box.right, -box.bottom)) if flip
                          else db.Trans(db.Vector(x - box.left, -box.bottom)))
                top.insert(db.CellInstArray(placed[name].cell_index(), row_t * cell_t))
                x += box.width()
    return layout


def write_array(out: Path = WORK) -> tuple[Path, dict[str, Path]]:
    """Build our cells and the array GDS; returns it and our cells' GDS by name."""
    ours = our_cells()
    sources = {**ours, **{k: kit.stdcell("gds") for k in NEIGHBOURS}}
    layout = array(sources, segments(sorted(ours)))
    gds = out / f"{ABUT_TOP}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    return gds, ours


def check_array(gds: Path, mp: int = 1) -> Result:
    return Result(ABUT_TOP, gds, drc.run(gds, gds.parent / "drc_array", ABUT_TOP, mp))


def check_alone(cell: str, gds: Path, mp: int = 1) -> Result:
    return Result(cell, gds, drc.run(gds, WORK / "drc_alone" / cell, cell, mp))


# Trans.rot codes (mirror included) as placement names them.
_ORIENT = {0: "N", 6: "FN", 4: "FS", 2: "S"}


def placed_at(gds: Path, x: float, y: float) -> list[str]:
    """The array's instances whose boundary holds (x, y) um, each as
    "cell (orientation) at local (x, y)": a marker read back in the cell."""
    layout = db.Layout()
    layout.read(str(gds))
    p = db.DPoint(x, y)
    found = []
    for inst in layout.cell(ABUT_TOP).each_inst():
        cell = inst.cell
        box = boundary(layout, cell).to_dtype(layout.dbu)
        t = inst.dcplx_trans
        if (t * box).enlarged(1e-3, 1e-3).contains(p):
            q = t.inverted() * p
            orient = _ORIENT.get(inst.trans.rot, str(inst.trans))
            found.append(f"{cell.name} ({orient}) at local ({q.x:.3f}, {q.y:.3f})")
    return found


def explain(res: Result, gds: Path) -> str:
    """The DRC summary, with the first marker of each rule placed in its cells."""
    lines = [res.drc.summary()]
    if res.cell != ABUT_TOP:        # a cell alone: its coordinates are already local
        return lines[0]
    for v in res.drc.violations:
        lines.append(f"  {v.rule} first marker in: " + "; ".join(placed_at(gds, *v.where)))
    return "\n".join(lines)


def main() -> int:
    gds, ours = write_array()
    results = [check_array(gds)] + [check_alone(c, g) for c, g in ours.items()]
    for r in results:
        print(f"{r.cell}: {explain(r, r.gds)} ({r.drc.seconds:.1f} s) [{r.gds}]")
    return 1 if any(r.drc.errors for r in results) else 0


if __name__ == "__main__":
    raise SystemExit(main())
