"""Lab 3a, the asymmetric C-element: the reference passes every stage, and a
submission with the plus and common inputs swapped fails with the first
step where the two functions differ.  Each case is graded once per session
in its own folder, build/test/asymmetric/<case>."""

import pytest
from conftest import grader, stage

from practicecell import grade, lab, verilog


@pytest.fixture(scope="session")
def asymmetric():
    return lab.load("asymmetric")


@pytest.fixture(scope="session")
def graded_asym(asymmetric):
    return grader(asymmetric, "asymmetric")


def test_reference_passes_every_stage(graded_asym):
    rep = graded_asym("reference")
    assert [(s.name, s.reason) for s in rep.stages if not s.ok] == []
    assert [s.name for s in rep.stages] == grade.STAGES
    assert rep.passed and rep.exit_code == 0 and rep.grade == "A"
    assert rep.drc_errors == 0 and stage(rep, "lvs").reason == "netlists match"


def test_reference_switches_only_the_arcs_of_the_function(graded_asym):
    # A is a plus input: it raises Q but never lowers it; B does both.
    figs = graded_asym("reference").figures["submission"]["arcs_ps"]
    for corner in ("tt", "ss"):
        assert set(figs[corner]) == {"A->Q rise", "B->Q rise", "B->Q fall"}
        assert all(0 < d < 1000 for d in figs[corner].values())
    assert all(figs["ss"][a] > figs["tt"][a] for a in figs["tt"])


def test_reference_energy_is_above_the_load_alone(graded_asym, asymmetric):
    e = graded_asym("reference").figures["submission"]["energy_fJ"]
    assert e > asymmetric.stimulus.load * 1.2 ** 2 * 1e15


def test_model_is_asymmetric(asymmetric):
    # the specification itself: from Q = 1, A falling holds Q, B falling drops it
    m = verilog.Model(asymmetric.model, asymmetric.cell, asymmetric.inputs, asymmetric.outputs)
    assert m.run(["00", "11", "01"])[-1] == "1"
    assert m.run(["00", "11", "10"])[-1] == "0"
    assert m.run(["01"]) == ["x"]           # unknown until B is low or both are high


def _first_difference(lab_, swapped_inputs):
    """The covering sequence, and the first step where the model with its
    inputs bound in `swapped_inputs` order disagrees with the model."""
    model = verilog.Model(lab_.model, lab_.cell, lab_.inputs, lab_.outputs)
    seq = verilog.covering_sequence(model, lab_.start)
    exp = model.run(seq)
    other = verilog.Model(lab_.model, lab_.cell, swapped_inputs, lab_.outputs).run(seq)
    k = next(k for k, (e, o) in enumerate(zip(exp, other)) if "x" not in e and e != o)
    return seq, exp, k


def test_swapped_inputs_fail_at_the_first_differing_step(graded_asym, asymmetric):
    rep = graded_asym("asym_inputs_swapped")
    assert rep.exit_code == 1 and not rep.passed and rep.grade == "F"
    assert stage(rep, "drc").ok            # the layout is the reference's, relabelled
    lvs = stage(rep, "lvs")
    assert not lvs.ok and "pin layout A / schematic B" in lvs.reason
    # the layout does what the model does with A and B exchanged
    seq, exp, k = _first_difference(asymmetric, list(reversed(asymmetric.inputs)))
    ins = ", ".join(f"{p}={b}" for p, b in zip(asymmetric.inputs, seq[k]))
    for corner in ("tt", "ss"):
        fn = stage(rep, f"function_{corner}")
        assert not fn.ok
        assert fn.reason.startswith(f"step {k} of sequence {' '.join(seq[:k + 1])}: after {ins}: ")
        assert f"Q={exp[k]} expected" in fn.reason
