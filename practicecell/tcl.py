"""Drawing a cell as a Magic Tcl script.

A cell generator builds a `Script` and returns its text.  Coordinates are in
micrometres; every spacing a helper uses comes from the kit rule table
(`kit.rules()`), so a generator only chooses sizes and places.

Magic layer names used here (ihp-sg13g2.tech): ndiff, pdiff, poly, ndc/pdc
(diffusion contacts), pc (poly contact), psubdiff/nsubdiff and psc/nsc (taps),
m1, nwell.  Painting poly over ndiff/pdiff makes the nmos/pmos device, and
Magic's GDS output adds Cont cuts, Metal1 over contacts and pSD.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from . import kit

GRID = 0.005  # manufacturing grid, kit rule "grid"


def snap(v: float) -> float:
    return round(round(v / GRID) * GRID, 4)


def _um(v: float) -> str:
    return f"{snap(v):.3f}um"


@dataclass
class Script:
    """A Magic Tcl script that draws one cell."""
    cell: str
    lines: list[str] = field(default_factory=list)

    def __post_init__(self):
        self.lines += ["snap internal", f"load {self.cell} -silent"]

    def box(self, x1: float, y1: float, x2: float, y2: float) -> None:
        if x2 <= x1 or y2 <= y1:
            raise ValueError(f"empty box ({x1}, {y1}, {x2}, {y2})")
        self.lines.append(f"box {_um(x1)} {_um(y1)} {_um(x2)} {_um(y2)}")

    def paint(self, layer: str, x1: float, y1: float, x2: float, y2: float) -> None:
        self.box(x1, y1, x2, y2)
        self.lines.append(f"paint {layer}")

    def pin(self, name: str, x1: float, y1: float, x2: float, y2: float,
            direction: str, use: str = "signal") -> None:
        """A Metal1 pin: the shape is painted, labelled and made a port."""
        self.paint("m1", x1, y1, x2, y2)
        self.lines += [
            f"label {name} FreeSans 0.2um 0 0 0 c m1",
            f"port make",
            f"port {name} class {direction}",
            f"port {name} use {use}",
        ]

    def boundary(self, width: float, height: float) -> None:
        # Magic reads the property in the session units, microns (the kit magicrc).
        self.lines.append(f"property FIXED_BBOX {{0 0 {snap(width):.3f} {snap(height):.3f}}}")

    def text(self) -> str:
        return "\n".join(self.lines) + "\n"


# ---- shapes built from rules -------------------------------------------------

def contact(s: Script, layer: str, x: float, y: float) -> None:
    """One Cont cut (Cnt_a square) centred at (x, y) as Magic contact type."""
    h = kit.rules().Cnt_a / 2
    s.paint(layer, x - h, y - h, x + h, y + h)


def contact_column(s: Script, layer: str, x: float, y1: float, y2: float) -> list[float]:
    """As many cuts as fit between y1 and y2 (the diffusion edges), at Cnt_b pitch."""
    r = kit.rules()
    span = (y2 - y1) - 2 * r.Cnt_c
    n = max(1, int((span - r.Cnt_a) // (r.Cnt_a + r.Cnt_b)) + 1)
    pitch = r.Cnt_a + r.Cnt_b
    y0 = (y1 + y2) / 2 - (n - 1) * pitch / 2
    ys = [snap(y0 + i * pitch) for i in range(n)]
    for y in ys:
        contact(s, layer, x, y)
    return ys


def gate_to_contact() -> float:
    """Centre distance from a minimum-length gate to the next contact column."""
    r = kit.rules()
    return snap(r.Gat_a / 2 + r.Cnt_f + r.Cnt_a / 2)


def diff_end() -> float:
    """Activ beyond the centre of an end contact column."""
    r = kit.rules()
    return r.Cnt_a / 2 + r.Cnt_c


def wire(s: Script, x1: float, y1: float, x2: float, y2: float) -> None:
    s.paint("m1", x1, y1, x2, y2)


def vwire(s: Script, x: float, y1: float, y2: float) -> None:
    """A vertical Metal1 strip of M1_a width centred on x."""
    h = kit.rules().M1_a / 2
    wire(s, x - h, y1, x + h, y2)


def hwire_to_contact(s: Script, x_from: float, x_cut: float, y: float) -> None:
    """A horizontal Metal1 strip ending flush on a cut at x_cut; it encloses the
    cut by the M1_c1 endcap above and below instead of beyond its end."""
    r = kit.rules()
    h = r.Cnt_a / 2 + r.M1_c1
    c = r.Cnt_a / 2
    if x_from < x_cut:
        wire(s, x_from, y - h, x_cut + c, y + h)
    else:
        wire(s, x_cut - c, y - h, x_from, y + h)


def poly_contact(s: Script, x: float, y: float) -> None:
    """A poly contact: a GatPoly pad enclosing the cut by Cnt_d, and the cut."""
    r = kit.rules()
    h = r.Cnt_a / 2 + r.Cnt_d
    s.paint("poly", x - h, y - h, x + h, y + h)
    contact(s, "pc", x, y)


def gate_contact(s: Script, gate_x: float, x: float, y: float) -> float:
    """A poly contact at (x, y), off the gate line at gate_x, joined to it by a
    GatPoly strap of gate width; returns x (snapped)."""
    r = kit.rules()
    x = snap(x)
    poly_contact(s, x, y)
    s.paint("poly", min(x, gate_x) - r.Gat_a / 2, y - r.Gat_a / 2,
            max(x, gate_x) + r.Gat_a / 2, y + r.Gat_a / 2)
    return x


# ---- the row every cell sits in ----------------------------------------------

def row_frame(s: Script, width: float) -> None:
    """Boundary, NWell, Metal1 rails and the two tap rows of a kit-style row."""
    row = kit.row()
    if abs(width / row.site - round(width / row.site)) > 1e-6:
        raise ValueError(f"cell width {width} is not a multiple of the {row.site} um site")
    h = row.height
    s.boundary(width, h)
    s.paint("nwell", -row.nwell_overhang, row.nwell_bottom,
            width + row.nwell_overhang, row.nwell_top)
    for y, tap, cut in ((0.0, "psubdiff", "psc"), (h, "nsubdiff", "nsc")):
        s.paint(tap, 0, y - row.tap_half, width, y + row.tap_half)
        for i in range(round(width / row.site)):
            contact(s, cut, (i + 0.5) * row.site, y)
        wire(s, 0, y - row.rail_half, width, y + row.rail_half)
    s.pin("VSS", 0, -row.rail_half, width, row.rail_half, "bidirectional", "ground")
    s.pin("VDD", 0, h - row.rail_half, width, h + row.rail_half, "bidirectional", "power")


def sites_for(extent: float) -> float:
    """The smallest whole number of sites that holds `extent` micrometres."""
    site = kit.row().site
    return round(math.ceil(round(extent / site, 6)) * site, 4)
