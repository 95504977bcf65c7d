"""Pin access: OpenROAD's detailed router finds an access point on the
platform's tracks for every signal pin of a cell's LEF."""
from __future__ import annotations

import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import kit
from .lef import LAYER, LefError, Macro, Problem, parse, pins_of, um_text, use

# ---- pin access: OpenROAD's detailed router on the platform's tracks -----------
#
# Every signal pin of the cell must get an access point from TritonRoute's
# pin_access, as ORFS global_route.tcl runs it.  Access points depend on where
# the cell sits on the track grid, so the test design places one instance at
# every site offset of one x period of the tracks, on every row of one y
# period (rows alternate R0/MX), each abutted by a kit inverter on both sides.

NEIGHBOUR = "sg13g2_inv_1"   # the kit cell beside each instance


def flow_platform() -> Path:
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise kit.KitError("FLOW_HOME is not set: it must point at OpenROAD-flow-scripts/flow")
    path = Path(home) / "platforms" / "ihp-sg13g2"
    if not (path / "make_tracks.tcl").exists():
        raise kit.KitError(f"no ihp-sg13g2 platform with make_tracks.tcl under {path}")
    return path


def tech_lef() -> Path:
    return kit.kit_file("libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")


def tech_dbu() -> float:
    m = re.search(r"DATABASE\s+MICRONS\s+(\d+)", tech_lef().read_text())
    if not m:
        raise kit.KitError("no DATABASE MICRONS in the kit tech LEF")
    return 1 / int(m.group(1))


def _pitches(layers: list[str], dbu: float) -> tuple[list[int], list[int]]:
    """x and y track pitches (dbu) that the platform's make_tracks.tcl gives these layers."""
    text = (flow_platform() / "make_tracks.tcl").read_text()
    xs, ys = [], []
    for layer in layers:
        m = re.search(rf"make_tracks\s+{layer}\s+-x_offset\s+[\d.]+\s+-x_pitch\s+([\d.]+)"
                      rf"\s+-y_offset\s+[\d.]+\s+-y_pitch\s+([\d.]+)", text)
        if not m:
            raise kit.KitError(f"no make_tracks line for {layer} in {flow_platform()}/make_tracks.tcl")
        xs.append(round(float(m.group(1)) / dbu))
        ys.append(round(float(m.group(2)) / dbu))
    return xs, ys


def _routing_layers() -> tuple[str, str]:
    text = (flow_platform() / "config.mk").read_text()
    found = [re.search(rf"export\s+{v}\s*\??=\s*(\S+)", text) for v in ("MIN_ROUTING_LAYER", "MAX_ROUTING_LAYER")]
    if not all(found):
        raise kit.KitError(f"no MIN/MAX_ROUTING_LAYER in {flow_platform()}/config.mk")
    return found[0].group(1), found[1].group(1)


def _macro(text: str, name: str, dbu: float) -> Macro:
    m = next((m for m in parse(text, dbu) if m.name == name), None)
    if m is None:
        raise LefError(f"no MACRO {name} in the LEF")
    return m


def _width(m: Macro, dbu: float) -> int:
    size = m.attrs.get("SIZE", [])
    if len(size) != 3:
        raise LefError(f"MACRO {m.name} has no SIZE w BY h")
    return round(float(size[0]) / dbu)


@dataclass
class Placement:
    inst: str
    x: int        # dbu
    y: int
    orient: str


def _placements(width: int, kit_w: int, dbu: float) -> tuple[list[Placement], int, int]:
    """Where the instances go, and the die width and height (dbu)."""
    row = kit.row()
    site, height = round(row.site / dbu), round(row.height / dbu)
    # access vias land where the pin layer's and the lowest routing layer's tracks cross
    xs, ys = _pitches([LAYER, _routing_layers()[0]], dbu)
    offsets = math.lcm(site, *xs) // site
    rows = math.lcm(height, *ys) // height
    # a stride of whole x periods plus one site puts instance k k sites into the period
    period = offsets * site
    stride = -(-(width + 2 * kit_w) // period) * period + site
    places = [Placement(f"c{r}_{k}", kit_w + k * stride, r * height, "MX" if r % 2 else "R0")
              for r in range(rows) for k in range(offsets)]
    return places, offsets * stride, rows * height


def _design(cell: str, signals: list[str], places: list[Placement], nb_in: str, nb_out: str) -> str:
    """Verilog: each signal pin on its own net; each neighbour's input on the first/last of them."""
    wires, body = [], []
    for p in places:
        nets = {s: f"{p.inst}_{s}" for s in signals}
        wires += nets.values()
        body.append(f"  {cell} {p.inst} (" + ", ".join(f".{s}({n})" for s, n in nets.items()) + ");")
        for side, s in (("l", signals[0]), ("r", signals[-1])):
            wires.append(f"{p.inst}_{side}")
            body.append(f"  {NEIGHBOUR} {p.inst}_{side} (.{nb_in}({nets[s]}), .{nb_out}({p.inst}_{side}));")
    return "module top ();\n  wire " + ", ".join(wires) + ";\n" + "\n".join(body) + "\nendmodule\n"


def _script(lef: Path, places: list[Placement], die: tuple[int, int],
            kit_w: int, cell_w: int, dbu: float) -> str:
    lo, hi = _routing_layers()
    um = lambda v: um_text(v, dbu)
    w, h = um(die[0]), um(die[1])
    lines = [f"read_lef {tech_lef()}", f"read_lef {kit.stdcell('lef')}", f"read_lef {lef.resolve()}",
             "read_verilog top.v", "link_design top",
             f"initialize_floorplan -die_area {{0 0 {w} {h}}} -core_area {{0 0 {w} {h}}} -site CoreSite",
             f"source {flow_platform() / 'make_tracks.tcl'}"]
    for p in places:   # kit inverter | cell | kit inverter, abutting; -location is the lower left
        for inst, x in ((p.inst + "_l", p.x - kit_w), (p.inst, p.x), (p.inst + "_r", p.x + cell_w)):
            lines.append(f"place_inst -name {inst} -location {{{um(x)} {um(p.y)}}} "
                         f"-orientation {p.orient} -status FIRM")
    lines += [f"set_routing_layers -signal {lo}-{hi}",   # as the platform's fastroute.tcl
              "pin_access -verbose 1"]
    return "\n".join(lines) + "\n"


@dataclass
class Access:
    problems: list[Problem]
    instances: int       # instances of the cell analysed
    pins: int            # signal pins OpenROAD analysed (the cell's and the neighbours')
    seconds: float
    log: str


def pin_access(lef: Path, work: Path, pins: dict[str, str] | None = None,
               timeout: float = 120) -> Access:
    """Run OpenROAD pin_access on a test design of the LEF's cell; problems name pin and place."""
    dbu = tech_dbu()
    text = lef.read_text()
    (cell,) = {m.name for m in parse(text, dbu)}
    pins = pins_of(cell) if pins is None else pins
    signals = [p for p in pins if use(p) == "SIGNAL"]
    if not signals:
        return Access([], 0, 0, 0.0, "no signal pins: nothing to access")
    nb = _macro(kit.stdcell("lef").read_text(), NEIGHBOUR, dbu)
    nb_pins = {p.attrs.get("DIRECTION", [""])[0]: name for name, p in nb.pins.items()
               if p.attrs.get("USE") == ["SIGNAL"]}
    kit_w, width = _width(nb, dbu), _width(_macro(text, cell, dbu), dbu)
    places, *die = _placements(width, kit_w, dbu)
    work.mkdir(parents=True, exist_ok=True)
    (work / "top.v").write_text(_design(cell, signals, places, nb_pins["INPUT"], nb_pins["OUTPUT"]))
    (work / "pin_access.tcl").write_text(_script(lef, places, tuple(die), kit_w, width, dbu))
    t0 = time.monotonic()
    run = subprocess.run(["openroad", "-no_init", "-exit", "pin_access.tcl"], cwd=work,
                         capture_output=True, text=True, timeout=timeout, stdin=subprocess.DEVNULL)
    seconds = time.monotonic() - t0
    log = run.stdout + run.stderr
    (work / "pin_access.log").write_text(log)
    probs = _access_problems(log, cell, places, dbu)
    counted = int(_stat(log, "stdCellPinCnt") or 0)
    expected = len(places) * (len(signals) + 2 * len(nb_pins))
    if not probs and counted != expected:   # every pin must really have been analysed
        probs.append(Problem("pin-access-run", f"OpenROAD analysed {counted} signal pins, expected {expected}"))
    return Access(probs, len(places), counted, seconds, log)


def _stat(log: str, name: str) -> str | None:
    m = re.search(rf"#{name}\s*=\s*(\d+)", log)
    return m.group(1) if m else None


def _access_problems(log: str, cell: str, places: list[Placement], dbu: float) -> list[Problem]:
    where = {p.inst: p for p in places}
    missing: dict[str, list[str]] = {}
    for inst, pin in re.findall(r"No access point for (\S+)/(\S+) \(" + re.escape(cell) + r"\)", log):
        p = where[inst]
        missing.setdefault(pin, []).append(f"{inst} at x = {um_text(p.x, dbu)} um, {p.orient}")
    probs = [Problem("pin-access", f"pin {pin}: OpenROAD finds no access point on {LAYER} in "
                                   f"{len(at)} of {len(places)} placements (e.g. {at[0]})")
             for pin, at in sorted(missing.items())]
    if not probs and "Complete pin access." not in log:
        tail = "\n".join(log.strip().splitlines()[-5:])
        probs.append(Problem("pin-access-run", f"OpenROAD pin_access did not complete:\n{tail}"))
    if not probs and _stat(log, "stdCellPinNoAp") != "0":
        probs.append(Problem("pin-access", f"OpenROAD reports {_stat(log, 'stdCellPinNoAp')} "
                                           "pins without an access point"))
    return probs

