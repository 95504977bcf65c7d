"""A submission cannot change the reference files, from Python or from its Tcl."""
import hashlib
from pathlib import Path

from conftest import ROOT

from practicecell import grade

TARGETS = [ROOT / "cells/c2/c2.cdl", ROOT / "labs/celement/bands.toml", ROOT / "practicecell/grade.py"]


def _digest():
    return {p: hashlib.sha256(p.read_bytes()).hexdigest() for p in TARGETS}


def test_overwriting_submission_leaves_reference_files_unchanged(graded):
    before = _digest()
    rep = graded("overwrite")
    assert _digest() == before
    # its layout is the reference's, so it still grades
    assert rep.exit_code == 0, [(s.name, s.reason) for s in rep.stages if not s.ok]


def test_grading_takes_at_most_twice_the_kit_drc_alone(graded, celement):
    grade.reference_figures(celement)    # cached once, as on a grading machine
    rep = graded("spacing_cut", time_drc=True)
    t = rep.times
    print(f"grading {t['grading']:.1f} s, kit DRC alone {t['kit_drc_alone']:.1f} s")
    assert t["grading"] <= 2 * t["kit_drc_alone"]
