"""Lab 2, balanced NAND2 and NOR2: the references pass every stage and are
less skewed than the kit's plain cells, measured side by side in the same
run; a cut stack node and a plain stack are told apart from them."""
import functools
import subprocess
import sys
from pathlib import Path

import pytest

from practicecell import grade, lab, skew

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
WORK = ROOT / "build" / "test" / "balanced"
VARIANTS = ["nand2b", "nor2b"]


@pytest.fixture(scope="session")
def balanced():
    return lab.load_all("balanced")


@pytest.fixture(scope="session")
def graded_balanced(balanced):
    """graded_balanced(case) -> Report, for tests/cases/<case>.py or a variant's
    reference ("nand2b", "nor2b"); graded as the cell its Tcl loads."""
    refs = {l.variant: l.reference for l in balanced}

    @functools.cache
    def run(case: str):
        sub = refs.get(case) or CASES / f"{case}.py"
        return grade.grade(balanced, sub, WORK / case)
    return run


def stage(report, name):
    return next(s for s in report.stages if s.name == name)


def the_lab(balanced, cell):
    return next(l for l in balanced if l.cell == cell)


def spread(arcs, edge):
    return abs(arcs[f"A->Y {edge}"] - arcs[f"B->Y {edge}"])


# ---- the lab ------------------------------------------------------------------

def test_lab_has_two_cells_and_one_cell_labs_are_unchanged(balanced):
    assert [l.cell for l in balanced] == ["pc_nand2b", "pc_nor2b"]
    assert {l.kit_cell for l in balanced} == {"sg13g2_nand2_1", "sg13g2_nor2_1"}
    with pytest.raises(lab.LabError, match="choose a variant: nand2b, nor2b"):
        lab.load("balanced")
    assert lab.load_all("celement") == [lab.load("celement")]
    assert grade.stages(lab.load("celement")) == grade.STAGES


def test_a_cell_of_neither_variant_is_refused_naming_both():
    p = subprocess.run([sys.executable, "-m", "practicecell.cli", "grade", "balanced",
                        str(CASES / "balanced_wrong_cell.py"), "--work", str(WORK / "wrong_cell")],
                       capture_output=True, text=True)
    assert p.returncode == 2
    assert "the Tcl draws cell 'pc_nand2'; this lab's cells are 'pc_nand2b', 'pc_nor2b'" in p.stdout


# ---- the references -------------------------------------------------------------

@pytest.mark.parametrize("variant", VARIANTS)
def test_reference_passes_every_stage(graded_balanced, balanced, variant):
    rep = graded_balanced(variant)
    assert rep.cell == f"pc_{variant}"
    failed = [(s.name, s.reason) for s in rep.stages if not s.ok]
    assert failed == []
    assert [s.name for s in rep.stages] == grade.STAGES + ["skew"]
    assert rep.passed and rep.exit_code == 0 and rep.grade == "A"
    assert rep.drc_errors == 0 and stage(rep, "drc").reason == "0 errors"
    assert stage(rep, "lvs").reason == "netlists match"      # its own schematic, not the plain stack


@pytest.mark.parametrize("variant", VARIANTS)
def test_reference_skew_is_below_the_kit_cells_at_tt_and_ss(graded_balanced, variant):
    side = graded_balanced(variant).figures["skew"]
    for c in ("tt", "ss"):
        ours, kit = side[c]["ours"]["arcs_ps"], side[c]["kit"]["arcs_ps"]
        for arcs in (ours, kit):      # both cells switched on every arc, in this run
            assert set(arcs) == {"A->Y rise", "A->Y fall", "B->Y rise", "B->Y fall"}
            assert all(0 < d < 1000 for d in arcs.values())
        ours_skew = max(spread(ours, e) for e in ("rise", "fall"))
        kit_skew = max(spread(kit, e) for e in ("rise", "fall"))
        assert ours_skew < kit_skew, f"{variant} at {c}: ours {ours_skew} ps, kit {kit_skew} ps"
        assert side[c]["ours"]["skew_ps"] == pytest.approx(ours_skew, abs=0.01)
    # the slow corner is slower on every arc, for both cells
    for who in ("ours", "kit"):
        tt, ss = side["tt"][who]["arcs_ps"], side["ss"][who]["arcs_ps"]
        assert all(ss[a] > tt[a] for a in tt)


@pytest.mark.parametrize("variant", VARIANTS)
def test_report_shows_ours_and_the_kit_cell_side_by_side(graded_balanced, variant):
    rep = graded_balanced(variant)
    side = rep.figures["skew"]
    text = rep.text()
    assert side["kit"]["cell"] in text and rep.cell in text
    for row in ("area (um2)", "skew at tt (ps)", "skew at ss (ps)", "energy per cycle at tt (fJ)"):
        assert row in text
    line = next(l for l in rep.table if "energy per cycle" in l).split()
    assert float(line[-2]) == pytest.approx(rep.figures["submission"]["energy_fJ"], abs=0.01)
    assert float(line[-1]) == pytest.approx(side["kit"]["energy_fJ"], abs=0.01)
    assert side["kit"]["area_um2"] > 0 and side["kit"]["energy_fJ"] > 0


def test_committed_report_is_what_the_code_generates():
    out = skew.write_report("balanced", WORK / "balanced_vs_kit.md")
    assert skew.REPORT.read_text() == out.read_text(), \
        "reports/balanced_vs_kit.md is stale: run practicecell compare balanced"


# ---- cases ----------------------------------------------------------------------

def test_cut_stack_node_fails_lvs_naming_the_stack(graded_balanced):
    rep = graded_balanced("nand2b_stack_cut")
    assert rep.exit_code == 1 and not rep.passed and rep.grade == "F"
    lvs = stage(rep, "lvs")
    assert not lvs.ok and lvs.reason.startswith("netlists differ:")
    assert "net layout $" in lvs.reason and "/ schematic (none)" in lvs.reason   # a net too many
    assert "sg13_lv_nmos L=0.13u W=0.37u" in lvs.reason                       # the stack's devices
    # the stubs left of the cut are too short for the kit's source/drain rule
    assert "Act.c:" in stage(rep, "drc").reason
    # the other stack still pulls Y down: the function holds, only LVS sees the cut ...
    assert stage(rep, "function_tt").ok and stage(rep, "function_ss").ok
    # ... and the skew: what is left is one plain stack
    ref = graded_balanced("nand2b").figures["skew"]
    for c in ("tt", "ss"):
        assert rep.figures["skew"][c]["ours"]["skew_ps"] > 3 * ref[c]["ours"]["skew_ps"]


def test_plain_stack_passes_function_but_is_graded_down_on_skew(graded_balanced, balanced):
    rep = graded_balanced("nand2b_plain_stack")
    ref = graded_balanced("nand2b")
    cell = the_lab(balanced, rep.cell)
    for name in ("drc", "function_tt", "function_ss"):
        assert stage(rep, name).ok, stage(rep, name).reason
    lvs = stage(rep, "lvs")
    assert lvs.ok and "nand2_stack.cdl, which the lab also accepts" in lvs.reason
    side, ref_side = rep.figures["skew"], ref.figures["skew"]
    for c in ("tt", "ss"):
        assert side[c]["ours"]["skew_ps"] > 3 * ref_side[c]["ours"]["skew_ps"]
    ratio, _ = skew.ratio(side)
    letter = cell.band("skew", ratio)
    assert letter is not None and letter > cell.band("skew", skew.ratio(ref_side)[0])
    assert rep.passed and rep.grade == letter and rep.grade > ref.grade
    # both figures, ours and the kit's, in the stage and in the table
    reason = stage(rep, "skew").reason
    for c in ("tt", "ss"):
        assert f"{side[c]['ours']['skew_ps']:.2f} ps vs sg13g2_nand2_1 {side[c]['kit']['skew_ps']:.2f} ps" in reason
        row = next(l for l in rep.table if f"skew at {c}" in l).split()
        assert [float(row[-2]), float(row[-1])] == [side[c]["ours"]["skew_ps"], side[c]["kit"]["skew_ps"]]
