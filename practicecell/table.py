"""The summary `make` prints: one row per graded reference, read from the JSON reports."""
from __future__ import annotations

import json
from pathlib import Path


def row(report: dict) -> list[str]:
    st = {s["name"]: s for s in report["stages"]}
    fig = report.get("figures", {}).get("submission", {})
    arcs = fig.get("arcs_ps", {})
    def worst(c):
        return f"{max(arcs[c].values()):.1f}" if arcs.get(c) else "-"
    return [report["cell"], str(report.get("drc_errors", "-")),
            "match" if st["lvs"]["ok"] else "differ",
            "ok" if st["function_tt"]["ok"] else "FAIL", "ok" if st["function_ss"]["ok"] else "FAIL",
            worst("tt"), worst("ss"),
            f"{fig['energy_fJ']:.2f}" if "energy_fJ" in fig else "-",
            f"{fig['area_um2']:.2f}" if "area_um2" in fig else "-", report["grade"]]


HEAD = ["cell", "DRC errors", "LVS", "func tt", "func ss", "worst delay tt (ps)",
        "worst delay ss (ps)", "energy/cycle (fJ)", "area (um2)", "grade"]


def render(paths: list[Path]) -> str:
    rows = [HEAD] + [row(json.loads(p.read_text())) for p in paths]
    widths = [max(len(r[i]) for r in rows) for i in range(len(HEAD))]
    return "\n".join("  ".join(c.ljust(w) for c, w in zip(r, widths)) for r in rows)
