"""DRC with the kit's KLayout deck: run_drc.py --no_density, parsed from its report database."""
from __future__ import annotations

import os
import re
import subprocess
import time
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path

from . import kit


@dataclass
class Violation:
    rule: str
    count: int
    where: tuple[float, float]   # one coordinate (um) of the first marker
    description: str


@dataclass
class DrcResult:
    violations: list[Violation] = field(default_factory=list)
    seconds: float = 0.0
    log: str = ""

    @property
    def errors(self) -> int:
        return sum(v.count for v in self.violations)

    def summary(self) -> str:
        if not self.violations:
            return "0 errors"
        return "; ".join(f"{v.rule}: {v.count} (first at {v.where[0]:.3f}, {v.where[1]:.3f} um)"
                         for v in self.violations)


def python_exe() -> str:
    exe = os.environ.get("PYTHON_EXE")
    if not exe:
        raise kit.KitError("PYTHON_EXE is not set: it must name the Python with klayout for run_drc.py")
    return exe


def run(gds: Path, out: Path, topcell: str | None = None, mp: int = 1) -> DrcResult:
    out = out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    for old in out.glob("*.lyrdb"):
        old.unlink()
    cmd = [python_exe(), str(kit.kit_file("libs.tech/klayout/tech/drc/run_drc.py")),
           f"--path={gds.resolve()}", "--no_density", f"--run_dir={out}", f"--mp={mp}"]
    if topcell:
        cmd.append(f"--topcell={topcell}")
    t0 = time.monotonic()
    p = subprocess.run(cmd, capture_output=True, text=True, cwd=out)
    seconds = time.monotonic() - t0
    dbs = sorted(out.glob("*_full.lyrdb")) or sorted(out.glob("*.lyrdb"))
    if not dbs:
        raise RuntimeError(f"run_drc.py wrote no report database (exit {p.returncode}):\n"
                           + (p.stdout + p.stderr)[-1500:])
    result = parse(dbs[0])
    result.seconds, result.log = seconds, p.stdout + p.stderr
    return result


_POINT = re.compile(r"(-?\d+(?:\.\d+)?),(-?\d+(?:\.\d+)?)")


def parse(lyrdb: Path) -> DrcResult:
    """Count markers per rule, keep the first marker's first point and the rule text."""
    root = ET.parse(lyrdb).getroot()
    desc = {c.findtext("name"): (c.findtext("description") or "")
            for c in root.iter("category")}
    found: dict[str, Violation] = {}
    for item in root.iter("item"):
        rule = (item.findtext("category") or "").strip("'")
        mult = int(item.findtext("multiplicity") or 1)
        value = item.find("values/value")
        m = _POINT.search(value.text or "") if value is not None else None
        where = (float(m.group(1)), float(m.group(2))) if m else (0.0, 0.0)
        if rule in found:
            found[rule].count += mult
        else:
            found[rule] = Violation(rule, mult, where, desc.get(rule, ""))
    return DrcResult(sorted(found.values(), key=lambda v: v.rule))
