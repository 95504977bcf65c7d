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


def grader(the_lab, folder: str):
    """grade(case) -> Report, for tests/cases/<case>.py or "reference", graded
    once per session into build/test/<folder>/<case>."""
    @functools.cache
    def run(case: str, time_drc: bool = False):
        sub = the_lab.reference if case == "reference" else CASES / f"{case}.py"
        work = ROOT / "build" / "test" / folder / (case + ("_timed" if time_drc else ""))
        return grade.grade(the_lab, sub, work, time_drc)
    return run


@pytest.fixture(scope="session")
def graded(celement):
    return grader(celement, "celement")


def stage(report, name):
    return next(s for s in report.stages if s.name == name)


_stage_seconds: dict[str, float] = {}


def pytest_runtest_logreport(report):
    """Sum test time per module (one sign-off stage each) for the summary."""
    stage = report.nodeid.split("::")[0].removeprefix("tests/").removesuffix(".py")
    _stage_seconds[stage] = _stage_seconds.get(stage, 0.0) + report.duration


def pytest_terminal_summary(terminalreporter):
    tr = terminalreporter
    tr.section("time per stage (summed over workers)")
    for stage, s in sorted(_stage_seconds.items(), key=lambda kv: -kv[1]):
        tr.write_line(f"{stage:<28} {s:8.1f} s")
