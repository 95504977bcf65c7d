"""Lab 3b, the C-element with active-low reset: the reference passes every
stage, reset draws no static current against a held 1, and a submission
whose reset cannot pull a held 1 down fails with a named reason.  Each case
is graded once per session in its own folder, build/test/resetc/<case>."""
import re

import pytest
from conftest import ROOT, grader, stage

from practicecell import bench, grade, lab, verilog

WORK = ROOT / "build" / "test" / "resetc"


@pytest.fixture(scope="session")
def resetc():
    return lab.load("resetc")


@pytest.fixture(scope="session")
def graded_resetc(resetc):
    return grader(resetc, "resetc")


def test_reference_passes_every_stage(graded_resetc):
    rep = graded_resetc("reference")
    assert [(s.name, s.reason) for s in rep.stages if not s.ok] == []
    assert [s.name for s in rep.stages] == grade.STAGES
    assert rep.passed and rep.exit_code == 0 and rep.grade == "A"
    assert rep.drc_errors == 0 and stage(rep, "lvs").reason == "netlists match"


def test_reference_switches_every_arc_at_tt_and_ss(graded_resetc):
    figs = graded_resetc("reference").figures["submission"]["arcs_ps"]
    arcs = {f"{p}->Q {d}" for p in ("A", "B", "RN") for d in ("rise", "fall")}
    for corner in ("tt", "ss"):
        assert set(figs[corner]) == arcs
        assert all(0 < d < 1000 for d in figs[corner].values())
    assert all(figs["ss"][a] > figs["tt"][a] for a in figs["tt"])


def test_covering_sequence_resets_every_state(resetc):
    # RN falls (alone or with A and B) from every state the model reaches,
    # and every such step ends with Q low
    model = verilog.Model(resetc.model, resetc.cell, resetc.inputs, resetc.outputs)
    seq = verilog.covering_sequence(model, resetc.start)
    exp = model.run(seq)
    resets = {(exp[k - 1], seq[k - 1]) for k in range(1, len(seq)) if seq[k][2] == "0"}
    states = {(exp[k], seq[k]) for k in range(len(seq)) if "x" not in exp[k]}
    assert resets == states
    assert all(exp[k] == "0" for k in range(len(seq)) if seq[k][2] == "0")


def _reset_hold_current(net, lab_, corner, work):
    """Supply current (A) in the third step of RN held low against A = B = 1,
    entered from Q = 1: what is left once Q has fallen and X has risen."""
    stim, vectors = lab_.stimulus, ["001", "111", "110", "110", "110"]
    w = stim.run(net, lab_.cell, vectors, corner, work)
    t0, t1 = 4 * stim.period, 5 * stim.period
    assert bench.logic(w.at("Q", t1), 1.2) == "0"
    return abs(w.integral("vsupply", t0, t1)) / (t1 - t0)


def test_reset_against_a_held_one_draws_no_static_current(graded_resetc, resetc):
    # No keeper and the reset NMOS in series with the whole network: once Q
    # has fallen nothing conducts from VDD to VSS (what remains is leakage
    # and the floating inner nodes creeping up, tens of nA).
    graded_resetc("reference")
    net = WORK / "reference" / f"{resetc.cell}.post.spice"
    for corner in ("tt", "ss"):
        i = _reset_hold_current(net, resetc, corner, WORK / "reset_current" / corner)
        print(f"{corner}: {i * 1e9:.1f} nA with reset held against A = B = 1")
        assert i < 1e-6


def test_a_reset_that_fights_the_network_is_seen(graded_resetc, resetc):
    # The same extracted netlist with the reset NMOS's gate tied to VDD: the
    # NMOS network now holds X low against the reset PMOS, a DC fight that
    # the measurement above must see.
    graded_resetc("reference")
    net = WORK / "reference" / f"{resetc.cell}.post.spice"
    lines = net.read_text().splitlines()
    (k,) = [i for i, l in enumerate(lines) if l.startswith("X") and "sg13_lv_nmos" in l
            and l.split()[2].startswith("RN")]
    words = lines[k].split()
    words[2] = "VDD"
    lines[k] = " ".join(words)
    fighting = WORK / "reset_current" / "fighting.spice"
    fighting.parent.mkdir(parents=True, exist_ok=True)
    fighting.write_text("\n".join(lines) + "\n")
    stim = resetc.stimulus
    w = stim.run(fighting, resetc.cell, ["001", "111", "110", "110", "110"], "tt",
                 WORK / "reset_current" / "fighting")
    t0, t1 = 4 * stim.period, 5 * stim.period
    assert abs(w.integral("vsupply", t0, t1)) / (t1 - t0) > 1e-6


def test_reset_that_cannot_pull_a_held_one_down_fails(graded_resetc, resetc):
    rep = graded_resetc("resetc_reset_pullup_cut")
    assert rep.exit_code == 1 and not rep.passed
    assert stage(rep, "drc").ok            # the layout is clean: only the netlist broke
    lvs = stage(rep, "lvs")
    assert not lvs.ok and "schematic X" in lvs.reason
    model = verilog.Model(resetc.model, resetc.cell, resetc.inputs, resetc.outputs)
    seq = verilog.covering_sequence(model, resetc.start)
    exp = model.run(seq)
    for corner in ("tt", "ss"):
        fn = stage(rep, f"function_{corner}")
        assert not fn.ok and "RN=0: Q=0 expected" in fn.reason
        k = int(re.match(r"step (\d+) of sequence", fn.reason).group(1))
        # the failing step asserts reset on a held 1 ...
        assert seq[k][2] == "0" and exp[k - 1] == "1"
        assert fn.reason.startswith(f"step {k} of sequence {' '.join(seq[:k + 1])}:")
        # ... and every earlier step, including resets from Q = 0, passed
        assert all(not (seq[j][2] == "0" and exp[j - 1] == "1" and seq[j][:2] != "00")
                   for j in range(1, k))
