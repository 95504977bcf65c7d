"""No cell of ours is a copy or a rename of a kit standard cell (XOR sign-off)."""
import klayout.db as db
import pytest

from practicecell import cells, kit, xor
from practicecell.lab import ROOT


@pytest.fixture(scope="module")
def results():
    return xor.all_cells()


def test_every_listed_cell_is_checked(results):
    assert len(results) == len(cells.names())
    kit_cells = len(xor.read_cells(kit.stdcell("gds"))[1])
    assert all(len(m) == kit_cells for m in results.values())


@pytest.mark.parametrize("name", cells.names())
def test_cell_differs_from_every_kit_cell(results, name):
    matches = results[cells.generator(name).CELL]
    same = [m.kit for m in matches if m.total <= 0]
    assert not same, f"{name} XORs to nothing against {same} on {xor.LAYERS}"


def test_report_is_what_the_code_generates(results):
    assert xor.REPORT.read_text() == xor.report(results), \
        "reports/xor_vs_kit.md is stale: run python -m practicecell.xor"


def test_a_renamed_kit_cell_is_found_equal():
    # The check must be able to fail: sg13g2_inv_1 copied as "renamed_inv".
    src = db.Layout()
    src.read(str(kit.stdcell("gds")))
    copy = db.Layout()
    copy.dbu = src.dbu
    copy.create_cell("renamed_inv").copy_tree(src.cell("sg13g2_inv_1"))
    gds = ROOT / "build" / "signoff" / "xor" / "test_copy" / "renamed_inv.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    copy.write(str(gds))

    matches = xor.against_kit(gds, "renamed_inv")
    assert matches[0].kit == "sg13g2_inv_1" and matches[0].equal
    assert matches[0].areas == {n: 0 for n in xor.LAYERS}
    assert all(m.total > 0 for m in matches[1:])


def test_one_changed_shape_is_not_equal():
    # ...and a near copy is told apart: the inverter less one Metal1 shape.
    src = db.Layout()
    src.read(str(kit.stdcell("gds")))
    cell = src.cell("sg13g2_inv_1")
    m1 = cell.shapes(src.find_layer(*kit.LAYERS["Metal1"]))
    m1.erase(next(iter(m1.each())))
    gds = ROOT / "build" / "signoff" / "xor" / "test_copy" / "edited_inv.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    src.write(str(gds), db.SaveLayoutOptions())

    matches = {m.kit: m for m in xor.against_kit(gds, "sg13g2_inv_1")}
    assert not matches["sg13g2_inv_1"].equal
    assert matches["sg13g2_inv_1"].areas["Metal1"] > 0
