"""The reference layout sits in the kit's row: boundary, rails, NWell and pSD
edges where sg13g2_inv_1 has them, pins on Metal1."""
import klayout.db as db
import pytest

from practicecell import cells, kit


@pytest.fixture(scope="module")
def c2():
    gds = cells.build_cell("c2")
    layout = db.Layout()
    layout.read(str(gds))
    return layout, layout.cell("pc_c2")


def _region(layout, cell, name):
    li = layout.find_layer(*kit.LAYERS[name])
    return db.Region(cell.begin_shapes_rec(li)).merged(), layout.dbu


def test_boundary_is_whole_sites_by_the_row_height(c2):
    layout, cell = c2
    box = cell.dbbox_per_layer(layout.find_layer(*kit.LAYERS["prBoundary"]))
    row = kit.row()
    assert (box.left, box.bottom) == (0, 0)
    assert box.height() == pytest.approx(row.height)
    assert box.width() / row.site == pytest.approx(round(box.width() / row.site))


def test_nwell_and_psd_edges_match_the_kit_inverter(c2):
    # Magic derives pSD from pdiff; the build adds the kit's pSD band (psd.py)
    # and the generator keeps the PMOS inside it.
    layout, cell = c2
    row = kit.row()
    nw, dbu = _region(layout, cell, "NWell")
    (nwb,) = [p.bbox() for p in nw.each()]
    assert nwb.bottom * dbu == pytest.approx(row.nwell_bottom)
    assert nwb.top * dbu == pytest.approx(row.nwell_top)
    psd, _ = _region(layout, cell, "pSD")
    edges = sorted({round(p.bbox().bottom * dbu, 3) for p in psd.each()} |
                   {round(p.bbox().top * dbu, 3) for p in psd.each()})
    assert edges == [-row.psd_top, row.psd_top, row.psd_pmos_bottom, row.psd_pmos_top]


def test_rails_span_the_cell_on_metal1(c2):
    layout, cell = c2
    row = kit.row()
    width = cell.dbbox_per_layer(layout.find_layer(*kit.LAYERS["prBoundary"])).width()
    m1, dbu = _region(layout, cell, "Metal1")
    for y in (0.0, row.height):
        probe = db.Region(db.DBox(0, y - row.rail_half, width, y + row.rail_half).to_itype(dbu))
        assert (probe - m1).is_empty(), f"rail at y={y} not fully Metal1"


def test_pins_are_labelled_on_metal1(c2):
    # as in the kit: the text on Metal1.text, sitting on a Metal1.pin shape over Metal1
    layout, cell = c2
    txt = layout.find_layer(*kit.LAYERS["Metal1.text"])
    pins, _ = _region(layout, cell, "Metal1.pin")
    m1, _ = _region(layout, cell, "Metal1")
    texts = {s.text_string: s.text.trans.disp for s in cell.shapes(txt).each() if s.is_text()}
    assert set(texts) == {"A", "B", "Q", "VDD", "VSS"}
    for name, at in texts.items():
        assert pins.interacting(db.Region(db.Box(at, at).enlarged(1))).count() == 1, name
    assert (pins - m1).is_empty()


def test_rules_come_from_the_kit_table():
    r = kit.rules()
    assert r.Cnt_a > 0 and r.M1_b > 0
    with pytest.raises(AttributeError, match="no rule"):
        r.No_such_rule
