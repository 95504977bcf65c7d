"""The specify block of a cell's Verilog model, with delays from its typical Liberty.

Each path (input => output) gets the slowest rise and the slowest fall over
the `when` conditions of its Liberty arcs, read off the cell_rise/cell_fall
tables at the point the lab benches use (40 ps input slew, 5 fF load).  The
block sits between two marker comments in cells/<name>/<name>.v and is
rewritten in place; the rest of the model is hand-written."""
from __future__ import annotations

import re
from pathlib import Path

from . import cells, liberty, verilog
from .lab import ROOT

SLEW_S, LOAD_F = 40e-12, 5e-15      # the operating point of the lab benches
CORNER = "typ_1p20V_25C"
BEGIN, END = verilog.SPECIFY_BEGIN, verilog.SPECIFY_END


def _bilinear(xs: list[float], ys: list[float], table: list[list[float]], x: float, y: float) -> float:
    def bracket(axis, v):
        for k in range(len(axis) - 1):
            if v <= axis[k + 1] or k == len(axis) - 2:
                return k, (v - axis[k]) / (axis[k + 1] - axis[k])
    i, fx = bracket(xs, x)
    j, fy = bracket(ys, y)
    low = table[i][j] + fy * (table[i][j + 1] - table[i][j])
    high = table[i + 1][j] + fy * (table[i + 1][j + 1] - table[i + 1][j])
    return low + fx * (high - low)


def delays(lib_path: Path) -> dict[tuple[str, str], tuple[float, float]]:
    """(input, output) -> (rise, fall) delay in ns at the bench point."""
    lib = liberty.parse(lib_path.read_text())
    u = liberty.units(lib)
    cell = lib.find("cell")[0]
    out: dict[tuple[str, str], list[float]] = {}
    for pin in cell.find("pin"):
        for t in pin.find("timing"):
            key = (t.value("related_pin"), pin.args[0])
            rf = out.setdefault(key, [0.0, 0.0])
            for k, kind in enumerate(("cell_rise", "cell_fall")):
                for g in t.find(kind):
                    xs, ys = g.numbers("index_1"), g.numbers("index_2")
                    flat = g.numbers("values")
                    table = [flat[r * len(ys):(r + 1) * len(ys)] for r in range(len(xs))]
                    d = _bilinear(xs, ys, table, SLEW_S / u["time"], LOAD_F / u["cap"])
                    rf[k] = max(rf[k], d * u["time"] * 1e9)
    return {k: (v[0], v[1]) for k, v in sorted(out.items())}


def block(lib_path: Path) -> str:
    lines = [BEGIN, "  specify"]
    for (a, o), (r, f) in delays(lib_path).items():
        lines.append(f"    ({a} => {o}) = ({r:.3f}, {f:.3f});")
    return "\n".join(lines + ["  endspecify", END])


def rewrite(name: str) -> Path:
    """Put the specify block into cells/<name>/<name>.v (before endmodule the first time)."""
    model = ROOT / "cells" / name / f"{name}.v"
    text = model.read_text()
    new = block(liberty.path(name, CORNER))
    pattern = re.compile(re.escape(BEGIN) + r".*?" + re.escape(END), re.S)
    if pattern.search(text):
        text = pattern.sub(lambda _: new, text)
    else:
        text = text.replace("endmodule", new + "\nendmodule", 1)
    model.write_text(text)
    return model


def write_all(names: list[str] | None = None) -> list[Path]:
    return [rewrite(n) for n in names or cells.names()]
