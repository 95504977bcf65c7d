"""The LEF view of a reference cell, written from its GDS with klayout.db.

The form follows the kit's own sg13g2_stdcell.lef (e.g. sg13g2_inv_1): CLASS
CORE on CoreSite, one PIN per labelled Metal1.pin shape, OBS for the rest of
Metal1.  The writer is canonical (fixed number format, sorted shapes, no
dates), so a regenerated file is byte-identical to the committed one.
`check` reads a LEF back and compares it with the layout.
"""
from __future__ import annotations

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import cells, kit
from .lab import ROOT

DIRECTION = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}
SUPPLY_USE = {"VDD": "POWER", "VSS": "GROUND"}   # every other pin is a SIGNAL
LAYER = "Metal1"                                 # the only layer our cells draw pins on


class LefError(ValueError):
    """The layout cannot be written as a LEF macro (boundary off the site grid, pins unlabelled...)."""


def use(pin: str) -> str:
    return SUPPLY_USE.get(pin, "SIGNAL")


# ---- the layout, as the LEF sees it --------------------------------------------

@dataclass
class View:
    """What a LEF macro says about a cell, read from its GDS (database units)."""
    cell: str
    dbu: float
    boundary: db.Box
    metal1: db.Region                                  # merged Metal1
    pins: dict[str, db.Region] = field(default_factory=dict)   # Metal1.pin under each label
    labels: dict[str, db.Texts] = field(default_factory=dict)

    def net(self, pin: str) -> db.Region:
        """The Metal1 connected to the pin's label: the pin's net on Metal1."""
        return self.metal1.interacting(self.labels[pin]) if pin in self.labels else db.Region()


def _layer(layout: db.Layout, name: str) -> int:
    return layout.layer(*kit.LAYERS[name])


def read(gds: Path, cell: str | None = None) -> View:
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell) if cell else layout.top_cell()
    if top is None:
        raise LefError(f"no cell {cell} in {gds}")
    shapes = lambda name: top.begin_shapes_rec(_layer(layout, name))
    boundary = db.Region(shapes("prBoundary")).bbox()
    if boundary.empty():
        raise LefError(f"{top.name} has no prBoundary {kit.LAYERS['prBoundary']}")
    view = View(top.name, layout.dbu, boundary, db.Region(shapes("Metal1")).merged())
    pin_shapes = db.Region(shapes("Metal1.pin")).merged()
    for t in db.Texts(shapes("Metal1.text")).each():
        view.labels.setdefault(t.string, db.Texts()).insert(t)
    for name, texts in view.labels.items():
        view.pins[name] = pin_shapes.interacting(texts)
    return view


# ---- writing -------------------------------------------------------------------

def um_text(v: int, dbu: float) -> str:
    """Database units as micrometres, fixed to the grid's digits, zeros stripped (kit style)."""
    digits = max(0, -int(f"{dbu:e}".split("e")[1]))
    s = f"{v * dbu:.{digits}f}".rstrip("0").rstrip(".")
    return "0" if s in ("-0", "") else s


def _shapes(region: db.Region, dbu: float) -> list[str]:
    """RECT lines (rectilinear parts cut into rectangles) or POLYGON lines, sorted."""
    rects: list[db.Box] = []
    polys: list[db.Polygon] = []
    for p in region.merged().each():
        if p.is_rectilinear():
            rects += [t.bbox() for t in p.decompose_trapezoids(db.Polygon.TD_htrapezoids)]
        else:
            polys.append(p.resolved_holes())
    rects.sort(key=lambda b: (b.left, b.bottom, b.right, b.top))
    polys.sort(key=lambda p: [(q.x, q.y) for q in p.each_point_hull()])
    u = lambda v: um_text(v, dbu)
    lines = [f"RECT {u(b.left)} {u(b.bottom)} {u(b.right)} {u(b.top)} ;" for b in rects]
    lines += ["POLYGON " + " ".join(f"{u(q.x)} {u(q.y)}" for q in p.each_point_hull()) + " ;"
              for p in polys]
    return lines


def _check_site(view: View) -> None:
    row, b, dbu = kit.row(), view.boundary, view.dbu
    site, height = round(row.site / dbu), round(row.height / dbu)
    if (b.left, b.bottom) != (0, 0):
        raise LefError(f"{view.cell}: prBoundary starts at ({b.left * dbu}, {b.bottom * dbu}), not the origin")
    if b.width() % site or b.height() != height:
        raise LefError(f"{view.cell}: prBoundary {b.width() * dbu} x {b.height() * dbu} um "
                       f"is not whole {row.site} x {row.height} um sites")


def macro(view: View, pins: dict[str, str]) -> str:
    """The LEF text (header, one MACRO, END LIBRARY) for a cell with these PINS."""
    _check_site(view)
    if set(view.labels) != set(pins):
        raise LefError(f"{view.cell}: labels {sorted(view.labels)} differ from PINS {sorted(pins)}")
    dbu, c = view.dbu, view.cell
    out = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
           f"MACRO {c}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {c} 0 0 ;",
           f"  SIZE {um_text(view.boundary.width(), dbu)} BY {um_text(view.boundary.height(), dbu)} ;",
           "  SYMMETRY X Y ;", "  SITE CoreSite ;"]
    covered = db.Region()
    for name in sorted(pins):
        if pins[name] not in DIRECTION:
            raise LefError(f"{c}: pin {name} has direction {pins[name]!r}, not one of {sorted(DIRECTION)}")
        shape = view.pins[name]
        if shape.is_empty():
            raise LefError(f"{c}: label {name} sits on no {LAYER}.pin shape")
        covered += shape
        out += [f"  PIN {name}", f"    DIRECTION {DIRECTION[pins[name]]} ;", f"    USE {use(name)} ;"]
        if name in SUPPLY_USE:
            out.append("    SHAPE ABUTMENT ;")
        out += ["    PORT", f"      LAYER {LAYER} ;"]
        out += [f"        {s}" for s in _shapes(shape, dbu)]
        out += ["    END", f"  END {name}"]
    obs = view.metal1 - covered
    if not obs.is_empty():
        out += ["  OBS", f"    LAYER {LAYER} ;"] + [f"      {s}" for s in _shapes(obs, dbu)] + ["  END"]
    out += [f"END {c}", "", "END LIBRARY", ""]
    return "\n".join(out)


def lef_path(name: str) -> Path:
    return ROOT / "cells" / name / f"{cells.generator(name).CELL}.lef"


def generate(name: str, gds: Path | None = None) -> str:
    """The LEF text of a reference cell, from `gds` or a fresh build."""
    gen = cells.generator(name)
    return macro(read(gds or cells.build_cell(name), gen.CELL), gen.PINS)


def write_all(names: list[str] | None = None) -> list[Path]:
    """Rebuild every (or the named) reference cell and write cells/<name>/<CELL>.lef."""
    written = []
    for name in names or cells.names():
        path = lef_path(name)
        path.write_text(generate(name))
        written.append(path)
    return written


# ---- reading a LEF back (the subset written above, and the kit's form) ---------

@dataclass
class Pin:
    name: str
    attrs: dict[str, list[str]] = field(default_factory=dict)   # DIRECTION, USE, SHAPE...
    ports: list[tuple[str, str, db.Polygon]] = field(default_factory=list)  # (layer, text, shape)


@dataclass
class Macro:
    name: str
    attrs: dict[str, list[str]] = field(default_factory=dict)
    pins: dict[str, Pin] = field(default_factory=dict)
    obs: list[tuple[str, str, db.Polygon]] = field(default_factory=list)


def _shape(words: list[str], dbu: float) -> db.Polygon:
    v = [round(float(w) / dbu) for w in words[1:]]
    if words[0] == "RECT":
        return db.Polygon(db.Box(*v))
    return db.Polygon([db.Point(v[i], v[i + 1]) for i in range(0, len(v), 2)])


def parse(text: str, dbu: float) -> list[Macro]:
    """The MACROs of a LEF text; shapes in database units of `dbu` micrometres."""
    words = re.sub(r"#[^\n]*", "", text).replace(";", " ; ").split()
    macros: list[Macro] = []
    stack: list[str] = []          # open blocks: MACRO, PIN, PORT, OBS, other
    layer, i = "", 0
    while i < len(words):
        w = words[i]
        if stack[-1:] == ["PROPERTYDEFINITIONS"] and w != "END":
            i = words.index(";", i) + 1      # property declarations say nothing about a cell
            continue
        if w in ("MACRO", "PIN") or (w in ("PORT", "OBS") and stack[-1:] in (["PIN"], ["MACRO"])):
            stack.append(w)
            if w == "MACRO":
                macros.append(Macro(words[i + 1]))
            elif w == "PIN":
                macros[-1].pins[words[i + 1]] = Pin(words[i + 1])
            i += 2 if w in ("MACRO", "PIN") else 1
            continue
        if w == "END":
            closed = stack.pop() if stack else "LIBRARY"
            i += 2 if closed in ("MACRO", "PIN", "LIBRARY", "PROPERTYDEFINITIONS", "SITE") else 1
            continue
        if w in ("PROPERTYDEFINITIONS", "SITE") and not stack:
            stack.append(w)
            i += 2 if w == "SITE" else 1
            continue
        end = words.index(";", i)
        stmt, i = words[i:end], end + 1
        if not stack or stack[0] != "MACRO":
            continue
        m = macros[-1]
        if stmt[0] == "LAYER":
            layer = stmt[1]
        elif stmt[0] in ("RECT", "POLYGON") and stack[-1] in ("PORT", "OBS"):
            entry = (layer, " ".join(stmt), _shape(stmt, dbu))
            (m.pins[list(m.pins)[-1]].ports if stack[-1] == "PORT" else m.obs).append(entry)
        elif stack[-1] == "PIN":
            m.pins[list(m.pins)[-1]].attrs[stmt[0]] = stmt[1:]
        elif stack[-1] == "MACRO":
            m.attrs[stmt[0]] = stmt[1:]
    return macros


# ---- checking a LEF against the layout -----------------------------------------

@dataclass(frozen=True)
class Problem:
    name: str      # what kind: size, direction, use, abutment, port-layer, port-off-net, ...
    message: str   # where and why, naming the pin and the layer

    def __str__(self) -> str:
        return f"{self.name}: {self.message}"


def pins_of(cell: str) -> dict[str, str]:
    for name in cells.names():
        gen = cells.generator(name)
        if gen.CELL == cell:
            return gen.PINS
    raise LefError(f"no reference cell generator has CELL = {cell}")


def check(lef: str | Path, gds: Path, pins: dict[str, str] | None = None,
          cell: str | None = None) -> list[Problem]:
    """Compare a LEF (text or file) with the layout of `cell` (default: the top cell) in `gds`.

    [] when they agree.  `pins` (name -> input/output/inout) defaults to the
    PINS of the cell's generator."""
    text = lef.read_text() if isinstance(lef, Path) else lef
    view = read(gds, cell)
    pins = pins_of(view.cell) if pins is None else pins
    dbu, c = view.dbu, view.cell
    um = lambda v: um_text(v, dbu)
    found = [m for m in parse(text, dbu) if m.name == c]
    if len(found) != 1:
        return [Problem("macro", f"{len(found)} MACRO {c} in the LEF, expected 1")]
    m = found[0]
    probs: list[Problem] = []
    want = {"CLASS": ["CORE"], "ORIGIN": ["0", "0"], "FOREIGN": [c, "0", "0"],
            "SITE": ["CoreSite"], "SYMMETRY": ["X", "Y"]}
    for key, value in want.items():
        if m.attrs.get(key) != value:
            probs.append(Problem(key.lower(), f"{key} is {' '.join(m.attrs.get(key, ['missing']))}, "
                                              f"expected {' '.join(value)}"))
    b = view.boundary
    size = m.attrs.get("SIZE", [])
    if len(size) != 3 or [round(float(size[0]) / dbu), round(float(size[2]) / dbu)] != [b.width(), b.height()]:
        probs.append(Problem("size", f"SIZE {' '.join(size) or 'missing'} differs from the prBoundary "
                                     f"{um(b.width())} BY {um(b.height())}"))
    described = db.Region()
    for name in sorted(set(pins) | set(m.pins)):
        if name not in m.pins:
            probs.append(Problem("pin-missing", f"pin {name} is not in the LEF"))
            continue
        pin = m.pins[name]
        if name not in pins:
            probs.append(Problem("pin-extra", f"pin {name} is in the LEF but not a pin of {c}"))
        else:
            probs += _pin_attrs(pin, pins[name])
        probs += _pin_ports(pin, view, um)
        described += db.Region([s for _, _, s in pin.ports])
    for layer, shape_text, shape in m.obs:
        if layer == LAYER:
            described.insert(shape)
            if not (db.Region(shape) - view.metal1).is_empty():
                probs.append(Problem("obs-off-metal1", f"OBS {shape_text} on {layer} is not on {LAYER} in the layout"))
    bare = view.metal1 - described
    if not bare.is_empty():
        bb = bare.bbox()
        probs.append(Problem("metal1-undescribed",
                             f"{LAYER} in ({um(bb.left)} {um(bb.bottom)} {um(bb.right)} {um(bb.top)}) "
                             f"is in neither a PIN nor the OBS"))
    return probs


def _pin_attrs(pin: Pin, direction: str) -> list[Problem]:
    probs = []
    checks = [("direction", "DIRECTION", DIRECTION.get(direction, direction.upper())),
              ("use", "USE", use(pin.name))]
    if pin.name in SUPPLY_USE:
        checks.append(("abutment", "SHAPE", "ABUTMENT"))
    for problem, key, value in checks:
        got = " ".join(pin.attrs.get(key, ["missing"]))
        if got != value:
            probs.append(Problem(problem, f"pin {pin.name}: {key} is {got}, expected {value}"))
    return probs


def _pin_ports(pin: Pin, view: View, um) -> list[Problem]:
    """Each PORT shape must lie on Metal1 of the pin's own net in the layout."""
    if not pin.ports:
        return [Problem("port-empty", f"pin {pin.name} has no PORT shape")]
    if pin.name not in view.labels:
        return [Problem("pin-unlabelled", f"pin {pin.name} has no label on {LAYER}.text in the layout")]
    net = view.net(pin.name)
    probs = []
    for layer, shape_text, shape in pin.ports:
        if layer != LAYER:
            probs.append(Problem("port-layer", f"pin {pin.name}: {shape_text} is on {layer}, not {LAYER}"))
            continue
        off = db.Region(shape) - net
        if not off.is_empty():
            others = sorted(n for n in view.labels if n != pin.name
                            and not (db.Region(shape) & view.net(n)).is_empty())
            also = f"; it touches net {', '.join(others)}" if others else ""
            probs.append(Problem("port-off-net",
                                 f"pin {pin.name}: {shape_text} leaves {LAYER} of net {pin.name} "
                                 f"by {off.area() * view.dbu ** 2:.4f} um^2{also}"))
    return probs


if __name__ == "__main__":
    for p in write_all(sys.argv[1:]):
        print(p)
