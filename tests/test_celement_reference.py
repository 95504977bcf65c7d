"""The C-element reference rebuilds from source and passes every stage."""
from conftest import stage

from practicecell import grade


def test_reference_passes_every_stage(graded):
    rep = graded("reference")
    failed = [(s.name, s.reason) for s in rep.stages if not s.ok]
    assert failed == []
    assert [s.name for s in rep.stages] == grade.STAGES
    assert rep.passed and rep.exit_code == 0 and rep.grade == "A"


def test_reference_drc_reports_zero_errors(graded):
    rep = graded("reference")
    assert rep.drc_errors == 0
    assert stage(rep, "drc").reason == "0 errors"


def test_reference_lvs_matches_handwritten_cdl(graded):
    assert stage(graded("reference"), "lvs").reason == "netlists match"


def test_reference_switches_every_arc_at_tt_and_ss(graded):
    figs = graded("reference").figures["submission"]["arcs_ps"]
    for corner in ("tt", "ss"):
        assert set(figs[corner]) == {"A->Q rise", "A->Q fall", "B->Q rise", "B->Q fall"}
        assert all(0 < d < 1000 for d in figs[corner].values())
    # the slow corner is slower on every arc
    assert all(figs["ss"][a] > figs["tt"][a] for a in figs["tt"])


def test_reference_energy_is_above_the_load_alone(graded, celement):
    # one rise of Q charges the load from the supply: C V^2 is a floor
    e = graded("reference").figures["submission"]["energy_fJ"]
    assert e > celement.stimulus.load * 1.2 ** 2 * 1e15
