"""The skew bench: the delay from each input to the output, on our cell and
on the kit cell of the same function, with the same stimulus and load.

A lab with `kit_cell` and `delay_sequence` in lab.toml (labs/balanced) runs
it at tt and ss.  Ours is its Magic extraction with R and C (pre_layout=0);
the kit cell is simulated from the kit's SPICE netlist (schematic, the
model's pre_layout estimate on), its area taken from the kit LEF.  The skew
is |t(A->Y) - t(B->Y)| of the worse output edge.

    write_report()      # rewrites reports/balanced_vs_kit.md
"""
from __future__ import annotations

from concurrent.futures import Executor, ThreadPoolExecutor
from pathlib import Path

from . import bench, kit, verilog
from .lab import ROOT, Lab

CORNERS = ("tt", "ss")
REPORT = ROOT / "reports" / "balanced_vs_kit.md"


def expected(lab: Lab) -> list[str]:
    model = verilog.Model(lab.model, lab.cell, lab.inputs, lab.outputs)
    return model.run(list(lab.delay_sequence))


def arcs_ps(lab: Lab, netlist: Path, cell: str, corner: str, exp: list[str], work: Path) -> dict:
    seq = list(lab.delay_sequence)
    w = lab.stimulus.run(netlist, cell, seq, corner, work)
    return {k: round(v * 1e12, 2) for k, v in bench.arcs(w, lab.stimulus, seq, exp).items()}


def skew_ps(arcs: dict, inputs: list[str], outputs: list[str]) -> float | None:
    """Spread of the delays from the inputs, at the worse output edge; None
    if an arc is missing (the output did not switch)."""
    spread = []
    for o in outputs:
        for edge in ("rise", "fall"):
            ts = [arcs.get(f"{i}->{o} {edge}") for i in inputs]
            if None in ts:
                return None
            spread.append(max(ts) - min(ts))
    return round(max(spread), 2)


def kit_area(cell: str) -> float:
    from .compare import kit_cell_width
    return round(kit_cell_width(cell) * kit.row().height, 4)


def side_by_side(lab: Lab, ours: Path, work: Path, pool: Executor | None = None) -> dict:
    """Arcs and skew of ours and of the kit cell at tt and ss, and the kit
    cell's energy per cycle and area; all runs go to `pool` (in parallel)."""
    own_pool = pool is None
    pool = pool or ThreadPoolExecutor(4)
    exp = expected(lab)
    spice = kit.stdcell("spice")
    jobs = {}
    for c in CORNERS:
        jobs["ours", c] = pool.submit(arcs_ps, lab, ours, lab.cell, c, exp, work / f"skew_ours_{c}")
        jobs["kit", c] = pool.submit(arcs_ps, lab, spice, lab.kit_cell, c, exp, work / f"skew_kit_{c}")
    energy = pool.submit(bench.energy_per_cycle, spice, lab.kit_cell, lab.stimulus,
                         lab.energy_cycle, "tt", work / "energy_kit_tt")
    try:
        out = {c: {who: {"arcs_ps": jobs[who, c].result()} for who in ("ours", "kit")}
               for c in CORNERS}
        for c in CORNERS:
            for who in ("ours", "kit"):
                out[c][who]["skew_ps"] = skew_ps(out[c][who]["arcs_ps"], lab.inputs, lab.outputs)
        out["kit"] = {"cell": lab.kit_cell, "energy_fJ": round(energy.result() * 1e15, 3),
                      "area_um2": kit_area(lab.kit_cell)}
    finally:
        if own_pool:
            pool.shutdown()
    return out


def ratio(side: dict) -> tuple[float | None, str]:
    """Our skew over the kit's, at the worse corner, and that corner."""
    worst, where = None, ""
    for c in CORNERS:
        ours, theirs = side[c]["ours"]["skew_ps"], side[c]["kit"]["skew_ps"]
        if ours is None or not theirs:
            return None, c
        r = ours / theirs
        if worst is None or r > worst:
            worst, where = r, c
    return worst, where


def rows(lab: Lab, meas: dict) -> list[tuple[str, str, str]]:
    """(figure, ours, kit) rows of the side-by-side table."""
    side = meas["skew"]
    out = [("area (um2)", f"{meas['area_um2']:.2f}", f"{side['kit']['area_um2']:.2f}")]
    for c in CORNERS:
        arcs = sorted(set(side[c]["ours"]["arcs_ps"]) | set(side[c]["kit"]["arcs_ps"]))
        for a in arcs:
            out.append((f"{a} at {c} (ps)", _fmt(side[c]["ours"]["arcs_ps"].get(a)),
                        _fmt(side[c]["kit"]["arcs_ps"].get(a))))
        out.append((f"skew at {c} (ps)", _fmt(side[c]["ours"]["skew_ps"], 2),
                    _fmt(side[c]["kit"]["skew_ps"], 2)))
    out.append(("energy per cycle at tt (fJ)", f"{meas['energy_fJ']:.2f}",
                f"{side['kit']['energy_fJ']:.2f}"))
    return out


def text_table(lab: Lab, meas: dict) -> list[str]:
    """The side-by-side table as plain text lines, for the grader's report."""
    r = [("figure", lab.cell, lab.kit_cell)] + rows(lab, meas)
    w = [max(len(x[i]) for x in r) for i in range(3)]
    return ["  " + "  ".join(x[i].ljust(w[i]) if i == 0 else x[i].rjust(w[i]) for i in range(3))
            for x in r]


def _fmt(v, digits=1):
    return "-" if v is None else f"{v:.{digits}f}"


def report(figures: dict[str, tuple[Lab, dict]]) -> str:
    """reports/balanced_vs_kit.md from {variant: (lab, measure() of its reference)}."""
    labs = [lab for lab, _ in figures.values()]
    st = labs[0].stimulus
    lines = [f"# {labs[0].title}: our references against the kit cells", "",
             "Generated by `practicecell.skew.write_report()` (`practicecell compare "
             f"{labs[0].name}`); do not edit. Load {st.load * 1e15:g} fF on "
             f"{', '.join(labs[0].outputs)}, input slew {st.slew * 1e12:g} ps (10-90 %), "
             "1.2 V; tt is mos_tt at 25 C, ss mos_ss at 125 C. Delays from the input's 50 % "
             "to the output's 50 % on each lab's delay sequence; skew is |t(A->Y) - t(B->Y)| of "
             "the worse output edge. Energy per cycle over "
             f"{' -> '.join(labs[0].energy_cycle)} -> {labs[0].energy_cycle[0]} at tt, supply "
             "plus input charge.", "",
             "Ours: Magic extraction with R and C (pre_layout=0). Kit: the kit's SPICE netlist "
             "(schematic, pre_layout=1), area from the kit LEF.", ""]
    for lab, meas in figures.values():
        r, where = ratio(meas["skew"])
        lines += [f"## {lab.cell} against {lab.kit_cell}", "",
                  f"Delay sequence {' -> '.join(lab.delay_sequence)}. "
                  f"Skew ratio (ours / kit) at the worse corner, {where}: "
                  f"{'-' if r is None else f'{r:.3f}'}.", "",
                  f"| figure | {lab.cell} | {lab.kit_cell} |", "|---|---|---|"]
        lines += [f"| {a} | {b} | {c} |" for a, b, c in rows(lab, meas)]
        fn = "; ".join(f"{c}: {meas['corners'][c]['function']}" for c in CORNERS)
        lines += ["", f"Function of {lab.cell} against its Verilog model, {fn}.", ""]
    return "\n".join(lines)


def write_report(name: str = "balanced", out: Path = REPORT) -> Path:
    """Build and extract every reference of lab `name`, measure it and the
    kit cell, and write the markdown report to `out`."""
    from . import grade, lab as labs
    figures = {}
    for lab in labs.load_all(name):
        work = ROOT / "build" / "compare" / name / (lab.variant or lab.cell)
        gds = grade.build_layout(lab, lab.reference, work / "scratch")
        figures[lab.variant] = (lab, grade.measure(lab, gds, work))
    out.parent.mkdir(exist_ok=True)
    out.write_text(report(figures))
    return out


if __name__ == "__main__":
    print(write_report())
