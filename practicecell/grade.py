"""Grade a submission for a lab: build, drc, lvs, extract, function_tt,
function_ss, delay, energy, and skew for a lab with a skew bench (kit_cell in
lab.toml).  Every stage is reported with a reason a student can act on.
Exit codes: 0 pass, 1 graded fail, 2 could not be graded.

A lab of several cells (variants) grades a submission as the cell its Tcl
loads: pass grade() the list lab.load_all(name)."""
from __future__ import annotations

import hashlib
import json
import os
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path
from typing import Sequence

from . import build, drc, extract, lvs, sandbox, simulate, skew, verilog
from .lab import ROOT, Lab

STAGES = ["build", "drc", "lvs", "extract", "function_tt", "function_ss", "delay", "energy"]


def stages(lab: Lab) -> list[str]:
    """The stages a lab grades: STAGES, then skew if it has a skew bench."""
    return STAGES + (["skew"] if lab.kit_cell else [])
SUBMISSION_SECONDS = 30     # time limit for the submission's own Python
MAGIC_SECONDS = 60          # and for Magic running its Tcl


class Ungradable(Exception):
    """The submission could not be turned into a layout to grade."""


@dataclass
class Stage:
    name: str
    ok: bool
    reason: str
    seconds: float = 0.0


@dataclass
class Report:
    lab: str
    cell: str
    submission: str
    passed: bool = False
    grade: str = "F"
    exit_code: int = 2
    stages: list[Stage] = field(default_factory=list)
    drc_errors: int | None = None
    figures: dict = field(default_factory=dict)
    times: dict = field(default_factory=dict)
    table: list[str] = field(default_factory=list)   # side-by-side figures, if the lab has them

    def to_json(self) -> str:
        return json.dumps(asdict(self), indent=2)

    def text(self) -> str:
        lines = [f"{self.lab}: {self.submission}"]
        for s in self.stages:
            lines.append(f"  {s.name:<12} {'ok  ' if s.ok else 'FAIL'}  {s.reason}")
        lines += self.table
        lines.append(f"  grade {self.grade}  ({'passed' if self.passed else 'not passed'})")
        for k, v in self.times.items():
            lines.append(f"  {k}: {v:.1f} s")
        return "\n".join(lines)


# ---- build: the only stage that runs student code ------------------------------

def build_layout(lab: Lab, submission: Path, scratch: Path) -> Path:
    """Run the submission in the sandbox and draw its Tcl; return the GDS."""
    return _build([lab], submission, scratch)[1]


def _build(labs: Sequence[Lab], submission: Path, scratch: Path) -> tuple[Lab, Path]:
    """As build_layout, for the cell among `labs` that the Tcl loads: (its lab, the GDS)."""
    if not submission.is_file():
        raise Ungradable(f"no submission file at {submission}")
    if scratch.exists():
        shutil.rmtree(scratch)
    scratch.mkdir(parents=True)
    shutil.copy(submission, scratch / "submission.py")
    env = {"PATH": "/usr/bin:/bin", "PYTHONPATH": str(ROOT), "PDK_ROOT": str(_pdk()),
           "PYTHONDONTWRITEBYTECODE": "1"}
    o = sandbox.run([sys.executable, "-m", "practicecell.runner", "submission.py", "draw.tcl"],
                    scratch, SUBMISSION_SECONDS, env)
    if o.timed_out:
        raise Ungradable(f"layout() did not return within {SUBMISSION_SECONDS} s and was killed")
    if o.returncode != 0:
        last = [l for l in o.stderr.strip().splitlines() if l.strip()]
        raise Ungradable(f"the submission raised: {last[-1] if last else 'exit ' + str(o.returncode)}")
    tcl = (scratch / "draw.tcl").read_text()
    loaded = _loaded_cell(tcl)
    cells = [l.cell for l in labs]
    if loaded is None:
        raise Ungradable("the Tcl never loads a cell; it must start with "
                         + " or ".join(f"`load {c}`" for c in cells))
    if loaded not in cells:
        if len(cells) == 1:
            raise Ungradable(f"the Tcl draws cell {loaded!r}; this lab's cell is {cells[0]!r}")
        raise Ungradable(f"the Tcl draws cell {loaded!r}; this lab's cells are "
                         + ", ".join(repr(c) for c in cells))
    lab = labs[cells.index(loaded)]
    try:
        gds = build.write_gds(lab.cell, tcl, scratch / "magic", untrusted=True,
                              timeout=MAGIC_SECONDS)
    except build.BuildError as e:
        raise Ungradable(str(e)) from None
    _check_drawing(lab, gds)
    return lab, gds


def _pdk() -> Path:
    from . import kit
    return kit.pdk_root().parent


def _loaded_cell(tcl: str) -> str | None:
    for line in tcl.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == "load":
            return words[1]
    return None


def _check_drawing(lab: Lab, gds: Path) -> None:
    """The GDS must hold the lab's cell with transistors and exactly its pins."""
    import klayout.db as db
    from .kit import LAYERS
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(lab.cell)
    if cell is None:
        raise Ungradable(f"the GDS has no cell {lab.cell}")
    def count(layer):
        li = layout.find_layer(*LAYERS[layer])
        return 0 if li is None else sum(1 for _ in cell.begin_shapes_rec(li))
    if count("Activ") == 0 or count("GatPoly") == 0:
        raise Ungradable("the layout draws no transistor (no Activ or no GatPoly)")
    pins = set()
    for layer in ("Metal1.pin", "Metal1.text"):
        li = layout.find_layer(*LAYERS[layer])
        if li is not None:
            pins |= {s.text_string for s in cell.shapes(li).each() if s.is_text()}
    if pins != lab.pins:
        missing, extra = sorted(lab.pins - pins), sorted(pins - lab.pins)
        raise Ungradable("the Metal1 pins are wrong: "
                         + ", ".join(x for x in (f"missing {' '.join(missing)}" if missing else "",
                                                 f"unexpected {' '.join(extra)}" if extra else "") if x)
                         + f" (the lab wants {' '.join(sorted(lab.pins))})")


# ---- measurements shared by a submission and the reference -------------------------

def measure(lab: Lab, gds: Path, work: Path) -> dict:
    """Extract, then run the function/delay bench at tt and ss and the energy bench at tt."""
    pex = extract.run(gds, lab.cell, work / "pex")
    net = simulate.post_layout(pex, work / f"{lab.cell}.post.spice")
    model = verilog.Model(lab.model, lab.cell, lab.inputs, lab.outputs)
    seq = verilog.covering_sequence(model, lab.start)
    expected = model.run(seq)
    stim = lab.stimulus

    def corner(c):
        from . import bench
        w = stim.run(net, lab.cell, seq, c, work / f"seq_{c}")
        ok, why = bench.function(w, stim, seq, expected)
        return c, {"function_ok": ok, "function": why, "arcs_ps": {
            k: round(v * 1e12, 2) for k, v in bench.arcs(w, stim, seq, expected).items()}}

    def energy():
        from . import bench
        return bench.energy_per_cycle(net, lab.cell, stim, lab.energy_cycle, "tt", work / "energy_tt")

    with ThreadPoolExecutor(3) as pool:
        corners = [pool.submit(corner, c) for c in ("tt", "ss")]
        e = pool.submit(energy)
        side = skew.side_by_side(lab, net, work, pool) if lab.kit_cell else None
        out = {"corners": dict(f.result() for f in corners),
               "energy_fJ": round(e.result() * 1e15, 3), "sequence": seq}
        if side is not None:
            out["skew"] = side
    out["arcs_expected"] = sorted(_expected_arcs(seq, expected, lab))
    out["area_um2"] = round(build.cell_area(gds, lab.cell), 4)
    return out


def _expected_arcs(seq, expected, lab) -> set[str]:
    names = set()
    for k in range(1, len(seq)):
        changed = [j for j in range(len(seq[k])) if seq[k][j] != seq[k - 1][j]]
        if len(changed) != 1:
            continue
        for o, a, b in zip(lab.outputs, expected[k - 1], expected[k]):
            if a != b and "x" not in (a, b):
                names.add(f"{lab.inputs[changed[0]]}->{o} {'rise' if b == '1' else 'fall'}")
    return names


def _hash(lab: Lab) -> str:
    h = hashlib.sha256()
    for p in [lab.reference, lab.schematic, lab.model, ROOT / "labs" / lab.name / "lab.toml"] + \
            sorted((ROOT / "practicecell").glob("*.py")):
        h.update(p.read_bytes())
    return h.hexdigest()[:16]


def _cache(lab: Lab) -> Path:
    return ROOT / "build" / "reference" / lab.name / f"{_hash(lab)}.json"


def _store(lab: Lab, figures: dict) -> None:
    cache = _cache(lab)
    cache.parent.mkdir(parents=True, exist_ok=True)
    tmp = cache.with_suffix(f".{os.getpid()}.tmp")    # parallel test workers may race here
    tmp.write_text(json.dumps(figures, indent=1))
    tmp.replace(cache)


def reference_figures(lab: Lab) -> dict:
    """The reference cell's measurements, cached by a hash of everything they depend on."""
    cache = _cache(lab)
    if cache.exists():
        return json.loads(cache.read_text())
    work = cache.parent / f"work{os.getpid()}"
    gds = build_layout(lab, lab.reference, work / "scratch")
    figures = measure(lab, gds, work)
    _store(lab, figures)
    return figures


# ---- stages -------------------------------------------------------------------

def _timed(fn):
    t0 = time.monotonic()
    try:
        value = fn()
        return value, None, time.monotonic() - t0
    except Exception as e:          # a failed tool run is that stage's failure
        return None, e, time.monotonic() - t0


def grade(lab: Lab | Sequence[Lab], submission: Path, work: Path, time_drc: bool = False) -> Report:
    """Grade `submission` for `lab`, or for whichever of the labs in a list
    (the cells of one lab) its Tcl loads."""
    labs = [lab] if isinstance(lab, Lab) else list(lab)
    t_start = time.monotonic()
    rep = Report(lab=labs[0].name, cell=" or ".join(l.cell for l in labs), submission=str(submission))
    t_build = time.monotonic()
    try:
        lab, gds = _build(labs, submission, work / "scratch")
    except (Ungradable, sandbox.SandboxError) as e:
        rep.stages.append(Stage("build", False, str(e), time.monotonic() - t_build))
        rep.stages += [Stage(n, False, "not run: the submission could not be built")
                       for n in stages(labs[0])[1:]]
        rep.exit_code = 2
        return rep
    rep.cell = lab.cell
    rep.stages.append(Stage("build", True, f"{gds.name} written", time.monotonic() - t_build))
    is_reference = submission.resolve() == lab.reference.resolve()
    ref = None if is_reference else reference_figures(lab)

    with ThreadPoolExecutor(1) as pool:
        drc_job = pool.submit(_timed, lambda: drc.run(gds, work / "drc", lab.cell))
        lvs_r, lvs_e, lvs_s = _timed(lambda: _lvs(lab, gds, work))
        meas, meas_e, meas_s = _timed(lambda: measure(lab, gds, work))
        drc_r, drc_e, drc_s = drc_job.result()

    rep.drc_errors = drc_r.errors if drc_r else None
    rep.stages.append(Stage("drc", bool(drc_r) and drc_r.errors == 0,
                            drc_r.summary() if drc_r else f"run_drc.py failed: {drc_e}", drc_s))
    rep.stages.append(Stage("lvs", bool(lvs_r) and lvs_r[0].match,
                            lvs_r[1] if lvs_r else f"run_lvs.py failed: {lvs_e}", lvs_s))
    if meas is None:
        rep.stages.append(Stage("extract", False, f"{meas_e}", meas_s))
        rep.stages += [Stage(n, False, "not run: extraction or simulation failed")
                       for n in stages(lab)[4:]]
    else:
        if ref is None:
            ref = meas
            _store(lab, meas)        # a later grading of a submission reuses it
        rep.figures = {"submission": _figures(meas), "reference": _figures(ref)}
        rep.stages.append(Stage("extract", True, "R and C extracted by Magic", meas_s))
        for c in ("tt", "ss"):
            r = meas["corners"][c]
            rep.stages.append(Stage(f"function_{c}", r["function_ok"], r["function"]))
        rep.stages.append(_delay_stage(lab, meas, ref))
        rep.stages.append(_energy_stage(lab, meas, ref))
        if lab.kit_cell:
            rep.figures["skew"] = meas["skew"]
            rep.stages.append(_skew_stage(lab, meas))
            rep.table = skew.text_table(lab, meas)

    rep.passed = all(s.ok for s in rep.stages)
    rep.exit_code = 0 if rep.passed else 1
    rep.times["grading"] = time.monotonic() - t_start
    if rep.passed:
        # the worse letter of the graded bands
        letters = [lab.energy_grade(meas["energy_fJ"] / ref["energy_fJ"])]
        if lab.kit_cell:
            letters.append(lab.band("skew", skew.ratio(meas["skew"])[0]))
        rep.grade = max(letters) if None not in letters else "F"
    if time_drc:
        t0 = time.monotonic()
        drc.run(gds, work / "drc_alone", lab.cell)
        rep.times["kit_drc_alone"] = time.monotonic() - t0
    return rep


def _lvs(lab: Lab, gds: Path, work: Path) -> tuple[lvs.LvsResult, str]:
    """LVS against the lab's schematic, then, if that differs, against each
    schematic the lab also accepts: (the result that counts, its reason)."""
    first = lvs.run(gds, lab.schematic, lab.cell, work / "lvs")
    if first.match:
        return first, first.summary()
    for k, other in enumerate(lab.also_accepts):
        r = lvs.run(gds, other, lab.cell, work / f"lvs_also{k}")
        if r.match:
            return r, (f"netlists match {other.relative_to(ROOT)}, which the lab also accepts "
                       f"(not {lab.schematic.relative_to(ROOT)})")
    return first, first.summary()


def _skew_stage(lab: Lab, meas: dict) -> Stage:
    side = meas["skew"]
    shown = "; ".join(f"at {c}: {_ps(side[c]['ours']['skew_ps'])} vs {lab.kit_cell} "
                      f"{_ps(side[c]['kit']['skew_ps'])}" for c in skew.CORNERS)
    ratio, where = skew.ratio(side)
    if ratio is None:
        return Stage("skew", False, f"|tA - tB| {shown}: an arc is missing, no skew to grade")
    letter = lab.band("skew", ratio)
    bands = ", ".join(f"{k} <= {v:g}x" for k, v in sorted(lab.bands["skew"].items(), key=lambda kv: kv[1]))
    where_band = f"band {letter}" if letter else "outside every band"
    return Stage("skew", letter is not None,
                 f"|tA - tB| {shown}; ratio to the kit {ratio:.3f} at {where} ({where_band}; "
                 f"bands {bands})")


def _ps(v) -> str:
    return "-" if v is None else f"{v:.2f} ps"


def _figures(m: dict) -> dict:
    return {"energy_fJ": m["energy_fJ"], "area_um2": m["area_um2"],
            "arcs_ps": {c: m["corners"][c]["arcs_ps"] for c in ("tt", "ss")}}


def _delay_stage(lab: Lab, meas: dict, ref: dict) -> Stage:
    arcs = meas["corners"]["ss"]["arcs_ps"]
    missing = [a for a in meas["arcs_expected"] if a not in arcs
               or a not in meas["corners"]["tt"]["arcs_ps"]]
    if missing:
        return Stage("delay", False, f"no output edge within the step for {', '.join(missing)}")
    worst = max(arcs.values())
    ref_worst = max(ref["corners"]["ss"]["arcs_ps"].values())
    limit = lab.bands["delay"]["max_ratio"] * ref_worst
    shown = ", ".join(f"{k} {v:.1f} ps" for k, v in sorted(arcs.items()))
    ok = worst <= limit
    return Stage("delay", ok, f"at ss: {shown}; slowest {worst:.1f} ps "
                 f"{'within' if ok else 'above'} the limit {limit:.1f} ps "
                 f"({lab.bands['delay']['max_ratio']} x reference {ref_worst:.1f} ps)")


def _energy_stage(lab: Lab, meas: dict, ref: dict) -> Stage:
    e, e_ref = meas["energy_fJ"], ref["energy_fJ"]
    ratio = e / e_ref
    letter = lab.energy_grade(ratio)
    bands = ", ".join(f"{k} <= {v:g}x" for k, v in sorted(lab.bands["energy"].items(), key=lambda kv: kv[1]))
    where = f"band {letter}" if letter else "outside every band"
    return Stage("energy", letter is not None,
                 f"{e:.2f} fJ per cycle vs reference {e_ref:.2f} fJ (ratio {ratio:.3f}, {where}; bands {bands})")
