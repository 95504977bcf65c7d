"""Everything we take from the IHP SG13G2 kit, in one place.

Rule values come from the kit's DRC rule table; the row template (cell height,
rails, NWell and pSD edges, tap rows) is measured from the kit's sg13g2_inv_1.
Nothing here types a kit number by hand.
"""
from __future__ import annotations

import functools
import json
import os
import re
from dataclasses import dataclass
from pathlib import Path

# GDS layer numbers of the drawing layers we read back, as the kit names them
# (libs.tech/klayout/tech/sg13g2.lyp).  These are names, not rule values.
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Metal1.pin": (8, 2), "Metal1.text": (8, 25), "pSD": (14, 0),
    "NWell": (31, 0), "prBoundary": (189, 4),
}


class KitError(RuntimeError):
    """The kit is not where $PDK_ROOT says, or lacks a file we need."""


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it must point at the folder holding ihp-sg13g2")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise KitError(f"no ihp-sg13g2 kit under PDK_ROOT={root}")
    return kit


def kit_file(rel: str) -> Path:
    p = pdk_root() / rel
    if not p.exists():
        raise KitError(f"kit file missing: {p}")
    return p


def magicrc() -> Path:
    return kit_file("libs.tech/magic/ihp-sg13g2.magicrc")


def stdcell(view: str) -> Path:
    """A view of the kit's standard-cell library: gds, cdl, spice, lef, verilog."""
    rel = {
        "gds": "gds/sg13g2_stdcell.gds", "cdl": "cdl/sg13g2_stdcell.cdl",
        "spice": "spice/sg13g2_stdcell.spice", "lef": "lef/sg13g2_stdcell.lef",
        "verilog": "verilog/sg13g2_stdcell.v",
    }[view]
    return kit_file(f"libs.ref/sg13g2_stdcell/{rel}")


def liberty(corner: str) -> Path:
    return kit_file(f"libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib")


class Rules:
    """The kit DRC rule table; read a value as rules.Cnt_a (micrometres)."""

    def __init__(self, table: dict[str, float]):
        self._t = table

    def __getattr__(self, name: str) -> float:
        try:
            return self._t[name]
        except KeyError:
            raise AttributeError(f"no rule {name!r} in the kit rule table") from None

    def __contains__(self, name: str) -> bool:
        return name in self._t


@functools.cache
def rules() -> Rules:
    path = kit_file("libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
    return Rules(json.loads(path.read_text())["drc_rules"])


@dataclass(frozen=True)
class Row:
    """The standard-cell row as the kit draws it, in micrometres."""
    height: float        # prBoundary height
    site: float          # CoreSite width, from the kit's cell LEF
    track: float         # Metal1 routing pitch, from the kit's tech LEF
    rail_half: float     # Metal1 rail half-height about y=0 and y=height
    nwell_bottom: float  # NWell lower edge
    nwell_top: float     # NWell upper edge (beyond the cell)
    nwell_overhang: float  # NWell beyond the cell's left and right edges
    psd_top: float       # pSD upper edge over the NMOS half (tap row pSD top)
    psd_pmos_bottom: float  # pSD lower edge over the PMOS half
    psd_pmos_top: float     # pSD upper edge over the PMOS half
    psd_overhang: float     # PMOS pSD beyond the cell's left and right edges
    tap_half: float      # Activ tap row half-height about each rail
    tap_psd_half: float  # pSD half-height over the VSS tap row


def _boxes(cell, layout, layer: str):
    import klayout.db as db
    li = layout.find_layer(*LAYERS[layer])
    if li is None:
        return []
    region = db.Region(cell.begin_shapes_rec(li)).merged()
    return [p.bbox() for p in region.each()]


@functools.cache
def row() -> Row:
    """Measure the row template from the kit's sg13g2_inv_1 GDS."""
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(stdcell("gds")))
    cell = layout.cell("sg13g2_inv_1")
    if cell is None:
        raise KitError("sg13g2_inv_1 not found in the kit GDS")
    dbu = layout.dbu
    um = lambda v: round(v * dbu, 4)
    bnd = _boxes(cell, layout, "prBoundary")[0]
    height = um(bnd.height())
    # Rails: the Metal1 pin shapes that span the full cell width.
    rails = [b for b in _boxes(cell, layout, "Metal1.pin") if b.width() == bnd.width()]
    rail_half = um(min(r.height() for r in rails)) / 2
    nw = _boxes(cell, layout, "NWell")[0]
    psd = sorted(_boxes(cell, layout, "pSD"), key=lambda b: b.bottom)
    psd_tap, psd_pmos = psd[0], psd[-1]
    taps = [b for b in _boxes(cell, layout, "Activ") if b.width() == bnd.width()]
    site, site_h = _lef_site()
    if abs(site_h - height) > 1e-6:
        raise KitError(f"CoreSite height {site_h} differs from sg13g2_inv_1 height {height}")
    return Row(
        height=height, site=site, track=_lef_pitch("Metal1"), rail_half=rail_half,
        nwell_bottom=um(nw.bottom), nwell_top=um(nw.top),
        nwell_overhang=um(bnd.left - nw.left),
        psd_top=um(psd_tap.top), psd_pmos_bottom=um(psd_pmos.bottom),
        psd_pmos_top=um(psd_pmos.top), psd_overhang=um(bnd.left - psd_pmos.left),
        tap_half=um(min(t.height() for t in taps)) / 2,
        tap_psd_half=um(psd_tap.height()) / 2,
    )


def _lef_site() -> tuple[float, float]:
    text = stdcell("lef").read_text()
    m = re.search(r"SITE\s+CoreSite.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
    if not m:
        raise KitError("no CoreSite SIZE in the kit cell LEF")
    return float(m.group(1)), float(m.group(2))


def _lef_pitch(layer: str) -> float:
    text = kit_file("libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef").read_text()
    m = re.search(rf"LAYER\s+{layer}\b.*?PITCH\s+([\d.]+)", text, re.S)
    if not m:
        raise KitError(f"no PITCH for {layer} in the kit tech LEF")
    return float(m.group(1))
