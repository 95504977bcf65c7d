"""LVS with the kit's KLayout deck (run_lvs.py) against a hand-written CDL.

run_lvs.py exits 0 on a mismatch too, so the verdict is read from the
cross-reference in its .lvsdb: which nets and devices did not pair up."""
from __future__ import annotations

import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import drc, kit


@dataclass
class LvsResult:
    match: bool
    differences: list[str] = field(default_factory=list)
    seconds: float = 0.0

    def summary(self) -> str:
        if self.match:
            return "netlists match"
        return "netlists differ: " + "; ".join(self.differences[:12])


def run(gds: Path, cdl: Path, cell: str, out: Path) -> LvsResult:
    out = out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    db_path = out / f"{cell}.lvsdb"
    db_path.unlink(missing_ok=True)
    cmd = [drc.python_exe(), str(kit.kit_file("libs.tech/klayout/tech/lvs/run_lvs.py")),
           f"--layout={gds.resolve()}", f"--netlist={cdl.resolve()}", f"--topcell={cell}",
           f"--run_dir={out}"]
    t0 = time.monotonic()
    p = subprocess.run(cmd, capture_output=True, text=True, cwd=out)
    (out / "run_lvs.log").write_text(p.stdout + p.stderr)
    if not db_path.exists():
        raise RuntimeError(f"run_lvs.py wrote no {db_path.name} (exit {p.returncode}):\n"
                           + (p.stdout + p.stderr)[-1500:])
    result = parse(db_path)
    result.seconds = time.monotonic() - t0
    return result


def _name(obj) -> str:
    return obj.expanded_name() if obj is not None else "(none)"


def _device(dev) -> str:
    if dev is None:
        return "(none)"
    params = {p.name: dev.parameter(p.id()) for p in dev.device_class().parameter_definitions()
              if p.name in ("W", "L")}
    return f"{dev.expanded_name()} {dev.device_class().name} " + " ".join(
        f"{k}={v:.3g}u" for k, v in params.items())


def parse(db_path: Path) -> LvsResult:
    """Read the layout-vs-schematic cross-reference; name what did not match."""
    import klayout.db as db
    lvs = db.LayoutVsSchematic()
    lvs.read(str(db_path))
    xref = lvs.xref()
    ok = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)
    diffs: list[str] = []
    for cp in xref.each_circuit_pair():
        for np_ in xref.each_net_pair(cp):
            if np_.status() not in ok:
                diffs.append(f"net layout {_name(np_.first())} / schematic {_name(np_.second())}")
        for dp in xref.each_device_pair(cp):
            if dp.status() not in ok:
                diffs.append(f"device layout {_device(dp.first())} / schematic {_device(dp.second())}")
        for pp in xref.each_pin_pair(cp):
            # KLayout pairs pins by their connections; a pair whose names
            # differ (two input pins swapped) is a mismatch too
            renamed = pp.first() is not None and pp.second() is not None and \
                _name(pp.first()).upper() != _name(pp.second()).upper()
            if pp.status() not in ok or renamed:
                diffs.append(f"pin layout {_name(pp.first())} / schematic {_name(pp.second())}")
        if cp.status() not in ok and not diffs:
            diffs.append(f"circuit {_name(cp.first())} / {_name(cp.second())} does not match")
    return LvsResult(match=not diffs, differences=diffs)
