"""Our cells abut each other and kit cells in rows with zero kit DRC errors."""
import klayout.db as db
import pytest

from practicecell import abutment, cells, kit


@pytest.fixture(scope="module")
def built():
    return abutment.write_array()


def _region(layout: db.Layout, cell: db.Cell, name: str) -> db.Region:
    return db.Region(cell.begin_shapes_rec(layout.find_layer(*kit.LAYERS[name]))).merged()


def test_every_cell_meets_every_cell_and_the_kit_neighbours(built):
    gds, ours = built
    assert set(ours) == {cells.generator(n).CELL for n in cells.names()}
    segs = abutment.segments(sorted(ours))
    pairs = {(a, b) for s in segs for a, b in zip(s, s[1:])}
    for c in ours:
        for fc in (False, True):
            for o in ours:
                assert ((c, fc), (o, False)) in pairs and ((c, fc), (o, True)) in pairs
            for k in abutment.NEIGHBOURS:
                for fk in (False, True):
                    assert ((k, fk), (c, fc)) in pairs and ((c, fc), (k, fk)) in pairs
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(abutment.ABUT_TOP)
    assert top.child_instances() == sum(len(s) for s in segs) * 2


def test_rows_share_continuous_rails(built):
    # Every row edge, between the two mirrored rows and between pairs, is one
    # Metal1 rail over the width of the shorter row: a wrong flip or offset
    # would leave a gap or a step here.
    gds, ours = built
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(abutment.ABUT_TOP)
    m1 = _region(layout, top, "Metal1")
    row, dbu = kit.row(), layout.dbu
    widths = []
    for seg in abutment.segments(sorted(ours)):
        w = sum(abutment.boundary(layout, layout.cell(n)).width() for n, _ in seg) * dbu
        widths += [w, w]
    for r in range(len(widths) + 1):
        w = min(widths[max(r - 1, 0)], widths[min(r, len(widths) - 1)])
        y = r * row.height
        rail = db.Region(db.DBox(0, y - row.rail_half, w, y + row.rail_half).to_itype(dbu))
        assert (rail - m1).is_empty(), f"rail at y={y:.2f} um has a gap"


def test_array_has_no_drc_errors(built):
    gds, _ = built
    res = abutment.check_array(gds)
    print(f"\n{abutment.ABUT_TOP}: {res.drc.summary()} in {res.drc.seconds:.1f} s")
    errors = res.drc.errors
    assert errors == 0, f"abutment array {gds}: {abutment.explain(res, gds)}"


@pytest.mark.parametrize("name", cells.names())
def test_cell_alone_has_no_drc_errors(built, name):
    cell = cells.generator(name).CELL
    res = abutment.check_alone(cell, built[1][cell])
    print(f"\n{cell}: {res.drc.summary()} in {res.drc.seconds:.1f} s")
    errors = res.drc.errors
    assert errors == 0, f"{cell} alone: {res.drc.summary()}"
