"""practicecell grade LAB SUBMISSION [--json F] | practicecell grade LAB --reference

A lab of several cells (labs/balanced) grades a submission as the cell its
Tcl loads; --reference grades every reference, and --json F then writes one
report per cell, F_<variant>.json."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import lab as labs


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="practicecell")
    sub = ap.add_subparsers(dest="cmd", required=True)
    g = sub.add_parser("grade", help="grade a submission for a lab")
    g.add_argument("lab", help="lab name: " + ", ".join(labs.names()))
    g.add_argument("submission", nargs="?", type=Path)
    g.add_argument("--reference", action="store_true",
                   help="grade the lab's own reference (each of them, in a lab of several cells)")
    g.add_argument("--json", type=Path, help="write the report here")
    g.add_argument("--work", type=Path, help="scratch folder (default build/grade/LAB/NAME)")
    g.add_argument("--time-drc", action="store_true",
                   help="also time the kit DRC alone on the same GDS, for comparison")
    b = sub.add_parser("build", help="rebuild reference cells from source into build/")
    b.add_argument("cells", nargs="*", help="default: every cell")
    c = sub.add_parser("compare", help="write reports/LAB_vs_kit.md: our cell(s) against kit cells")
    c.add_argument("lab")
    v = sub.add_parser("views", help="regenerate the committed views: LEF, Liberty, Verilog specify, datasheet")
    v.add_argument("cells", nargs="*", help="default: every cell")
    t = sub.add_parser("table", help="summary table of graded reports (JSON)")
    t.add_argument("reports", nargs="+", type=Path)
    a = ap.parse_args(argv)

    if a.cmd == "build":
        from . import cells
        for name in a.cells or cells.names():
            print(cells.build_cell(name))
        return 0
    if a.cmd == "views":
        # Liberty before specify and datasheet: both read the typical Liberty.
        from . import datasheet, lef, liberty, specify
        for step in (lef, liberty, specify, datasheet):
            for p in step.write_all(a.cells or None):
                print(p)
        return 0
    if a.cmd == "table":
        from . import table
        print(table.render(a.reports))
        return 0

    try:
        cells = labs.load_all(a.lab)
    except labs.LabError as e:
        print(f"practicecell: {e}", file=sys.stderr)
        return 2
    if a.cmd == "compare":
        if cells[0].kit_cell:            # a lab with a skew bench: ours against the kit cell
            from . import skew
            print(skew.write_report(a.lab).read_text())
            return 0
        return _compare(cells[0])
    if a.reference == (a.submission is not None):
        print("practicecell: give a submission file or --reference, not both or neither", file=sys.stderr)
        return 2
    from . import grade
    # (lab or list of labs, submission) per grading: each reference, or the submission
    runs = [(lab, lab.reference) for lab in cells] if a.reference else \
        [(cells[0] if len(cells) == 1 else cells, a.submission)]
    code = 0
    for lab, sub_path in runs:
        if a.work:
            work = a.work / sub_path.stem if len(runs) > 1 else a.work
        else:
            work = labs.ROOT / "build" / "grade" / a.lab / sub_path.stem
        report = grade.grade(lab, sub_path, work, time_drc=a.time_drc)
        print(report.text())
        if a.json:
            out = a.json
            if len(runs) > 1:
                out = a.json.with_name(f"{a.json.stem}_{lab.variant}{a.json.suffix}")
            out.write_text(report.to_json())
        code = max(code, report.exit_code)
    return code


def _compare(lab) -> int:
    from . import build, compare, extract, grade, simulate
    work = labs.ROOT / "build" / "compare" / lab.name
    gds = grade.build_layout(lab, lab.reference, work / "scratch")
    pex = extract.run(gds, lab.cell, work / "pex")
    net = simulate.post_layout(pex, work / f"{lab.cell}.post.spice")
    out = labs.ROOT / "reports" / f"{lab.name}_vs_kit.md"
    out.parent.mkdir(exist_ok=True)
    out.write_text(compare.report(lab, gds, net, work))
    print(out.read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
