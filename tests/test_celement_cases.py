"""Every case in tests/cases gets its exit code and a reason a student can act on."""
import pytest
from conftest import stage


def test_spacing_cut_fails_drc_with_the_rule_name(graded):
    rep = graded("spacing_cut")
    drc = stage(rep, "drc")
    assert rep.exit_code == 1 and not rep.passed
    assert not drc.ok and "M1.b: 1 (first at" in drc.reason


def test_keeper_contact_removed_fails_lvs_and_function(graded):
    rep = graded("keeper_contact_removed")
    assert rep.exit_code == 1
    lvs = stage(rep, "lvs")
    assert not lvs.ok and "schematic X" in lvs.reason
    fn = stage(rep, "function_tt")
    assert not fn.ok and "expected" in fn.reason and "sequence" in fn.reason
    assert stage(rep, "drc").ok          # the layout is clean: only the netlist broke


@pytest.mark.parametrize("case, reason", [
    ("raises", "the submission raised: KeyError: 'p'"),
    ("loops", "did not return within 30 s and was killed"),
    ("bad_tcl", 'Magic could not run the Tcl: invalid command name "this_is_not_a_magic_command"'),
    ("wrong_cell", "the Tcl draws cell 'my_celem'; this lab's cell is 'pc_c2'"),
    ("draws_nothing", "the layout draws no transistor"),
    ("wrong_pins", "the Metal1 pins are wrong: missing Q, unexpected Z"),
])
def test_ungradable_submission_exits_2_with_reason(graded, case, reason):
    rep = graded(case)
    assert rep.exit_code == 2 and not rep.passed and rep.grade == "F"
    assert reason in stage(rep, "build").reason
    assert [s.name for s in rep.stages][0] == "build" and len(rep.stages) == 8
