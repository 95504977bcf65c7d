"""Fixtures build once, tests read: each graded case is graded once per session."""
from __future__ import annotations

import functools
from pathlib import Path

import pytest

from practicecell import grade, lab

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="session")
def celement():
    return lab.load("celement")


@pytest.fixture(scope="session")
def graded(celement):
    """graded(case) -> Report, for tests/cases/<case>.py or "reference"."""
    @functools.cache
    def run(case: str, time_drc: bool = False):
        sub = celement.reference if case == "reference" else CASES / f"{case}.py"
        work = ROOT / "build" / "test" / "celement" / (case + ("_timed" if time_drc else ""))
        return grade.grade(celement, sub, work, time_drc)
    return run


def stage(report, name):
    return next(s for s in report.stages if s.name == name)
