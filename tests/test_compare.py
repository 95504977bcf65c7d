"""The kit-cell version of the C-element simulates and works, so the committed
comparison compares two working circuits."""
from conftest import ROOT

from practicecell import compare


def test_kit_cell_c_element_matches_the_model(celement, tmp_path):
    net, area = compare.kit_version(celement, tmp_path)
    f = compare.figures(celement, net, "kit_pc_c2", tmp_path)
    assert "match the Verilog model" in f["function"]
    assert len(f["arcs_ps"]) == 4 and f["energy_fJ"] > 0
    assert area == compare.kit_cell_width("sg13g2_and2_1") * 3.78 + \
        compare.kit_cell_width("sg13g2_or2_1") * 3.78 + compare.kit_cell_width("sg13g2_a21o_1") * 3.78


def test_committed_comparison_names_both_sides():
    text = (ROOT / "reports" / "celement_vs_kit.md").read_text()
    assert "| energy per cycle (fJ) |" in text and "sg13g2_a21o_1" in text
