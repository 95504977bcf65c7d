"""The block: OpenROAD places and routes every reference cell that has its
views, around a three-stage ring holding one token; the kit's DRC and LVS
sign the routed GDS off, and the token goes round in Icarus and ngspice.

One run of the whole flow (practicecell.block, as `make block`) per session,
from source: the GDS of our cells is rebuilt, the flow starts clean."""
import os
import re

import pytest

from practicecell import block, cells


@pytest.fixture(scope="module")
def res():
    cores = int(os.environ.get("BLOCK_CORES", "2"))
    return block.run(block.STEPS, cores=cores)


def _masters() -> set[str]:
    text = (block.results() / "6_final.v").read_text()
    return set(re.findall(r"^\s*(\w+)\s+\S+\s*\(", text, re.M))


def test_every_cell_with_views_is_placed_and_routed(res):
    ready, waiting = block.inventory()
    assert ready, "no reference cell has its views"
    assert {c.name for c in ready} | set(waiting) == set(cells.names())
    ours = {m for m in _masters() if m.startswith("pc_")}
    assert ours == {c.cell for c in ready}
    assert any(m.startswith("sg13g2_") for m in _masters()), "no kit cell beside ours"
    # the ring uses the C-element with reset as soon as it has its views
    want = "pc_c2rn" if "c2rn" in {c.name for c in ready} else "pc_c2"
    assert res["prepared"]["ring_cell"] == want


def test_flow_within_budget(res):
    assert res["flow_seconds"] < 15 * 60


def test_sta_times_the_block_with_loops_cut(res):
    assert res["sta_errors"] == []
    assert res["sta_paths"] > 0
    assert res["sta_loops"] > 0, "a ring must show loops to cut"
    assert res["sta_loops_uncut"] == 0
    assert res["sta_worst_slack_ns"] >= 0


def test_drc_is_clean(res):
    assert res["drc_errors"] == 0, res["drc_summary"]


def test_lvs_matches(res):
    assert res["lvs_match"], res["lvs_summary"]


def test_lvs_sees_a_miswired_net(res, tmp_path):
    # the check is real: the same GDS against a netlist with one input moved
    # from its net to another must not match
    cdl = (block.OUT / "lvs" / f"{block.TOP}.cdl").read_text()
    line = next(l for l in cdl.splitlines() if l.startswith("Xring_out "))
    bad = cdl.replace(line, line.replace(" c0 ", " c1 "), 1)
    assert bad != cdl
    (tmp_path / "bad.cdl").write_text(bad)
    r = block.run_lvs(tmp_path / "bad.cdl", tmp_path / "run")
    assert not r.match


def test_token_circulates_in_icarus(res):
    assert res["gate_token_in_reset"] == "1"
    assert res["gate_rises"] >= block.MIN_CYCLES
    assert res["gate_cycle_ns"] > 0


def test_token_circulates_in_ngspice(res):
    assert res["spice_token_in_reset_v"] > 0.9 * 1.2
    assert res["spice_rises"] >= block.MIN_CYCLES
    assert res["spice_cycle_ns"] > 0
    assert res["spice_cycle_spread_ns"] < 0.05 * res["spice_cycle_ns"], "a steady oscillation"


def test_report_states_area_utilisation_cycle(res):
    text = block.REPORT.read_text()
    assert f"{res['cell_area_um2']} um^2" in text
    assert f"utilisation {res['utilisation_pct']} %" in text
    assert f"cycle {res['gate_cycle_ns']:.3f} ns" in text
    assert f"cycle {res['spice_cycle_ns']:.3f} ns" in text
