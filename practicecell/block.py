"""The block: every reference cell placed and routed by OpenROAD-flow-scripts
with kit cells, around a three-stage four-phase ring of our C-elements that
holds one token; signed off and simulated.

    python -m practicecell.block [all|prepare|flow|sta|drc|lvs|gatesim|spicesim|report]

The ORFS design is block/ (config.mk, constraint.sdc, small Tcl files); this
module writes what block/config.mk includes (build/block/gen: the Verilog top
and cells.mk, both made from cells.names()), runs the flow into
build/block/orfs, and signs the routed GDS off with the kit's decks.

The ring (c_i the stage outputs, a Muller pipeline c_i = C(c_{i-1}, !c_{i+1})):

    nc2 = !c2
    n0  = C(nc2, c1)    ring_s0, the token stage, built inverted: n0 = !c0,
    c0  = !n0           so that a reset that forces every C-element low
    c1  = C(c0, nc2)    ring_s1            leaves c0 = 1, c1 = c2 = 0:
    c2  = C(c1, n0)     ring_s2            one token, two bubbles.

With reset held (rst_n = 0) the ring rests; on release c1 rises and the token
goes round: c1+ c0- c2+ c1- c0+ c2-, one cycle of `token` (= c0) each time.
The reset is pc_c2rn's RN pin when that cell has its views; before, pc_c2
with both inputs gated by kit AND gates (both low forces Q low).
"""
from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import cells, drc, extract, kit, liberty, lvs, simulate, specify
from .lab import ROOT

BLOCK = ROOT / "block"
OUT = ROOT / "build" / "block"
GEN = OUT / "gen"
ORFS = OUT / "orfs"
TOP = "pc_block"
PLATFORM = "ihp-sg13g2"
CORNERS = {"TYP": "typ_1p20V_25C", "SLOW": "slow_1p08V_125C", "FAST": "fast_1p32V_m40C"}
RING_NETS = ("c0", "c1", "c2", "n0", "nc2")
RESET_PINS = {"RN", "R", "RST", "RST_N", "RESET", "RESET_B", "RESETN", "CLR", "CLRN"}
REPORT = ROOT / "reports" / "block.md"
MIN_CYCLES = 10


def results() -> Path:
    return ORFS / "results" / PLATFORM / TOP / "base"


# ---------------------------------------------------------------- the cells

@dataclass
class Cell:
    name: str                 # cells/<name>
    cell: str                 # the layout / Liberty / LEF name, pc_<...>
    pins: dict[str, str]      # pin -> input/output/inout
    lef: Path
    libs: dict[str, Path]     # TYP/SLOW/FAST -> Liberty
    cdl: Path
    model: Path

    @property
    def inputs(self) -> list[str]:
        return [p for p, d in self.pins.items() if d == "input"]

    @property
    def outputs(self) -> list[str]:
        return [p for p, d in self.pins.items() if d == "output"]


def views(name: str) -> tuple[Cell | None, list[str]]:
    """The committed views of cells/<name>, or what is missing.  A row cell is
    one whose LEF is CLASS CORE on CoreSite, as the kit's own cells."""
    gen = cells.generator(name)
    d = ROOT / "cells" / name
    paths = {"LEF": d / f"{gen.CELL}.lef", "CDL": d / f"{name}.cdl", "Verilog": d / f"{name}.v"}
    paths |= {f"{k} Liberty": liberty.path(name, c) for k, c in CORNERS.items()}
    missing = [f"{k} ({p.name})" for k, p in paths.items() if not p.exists()]
    if missing:
        return None, missing
    lef = paths["LEF"].read_text()
    if not re.search(r"CLASS\s+CORE\b", lef) or not re.search(r"SITE\s+CoreSite\b", lef):
        return None, ["a row LEF (CLASS CORE, SITE CoreSite)"]
    return Cell(name, gen.CELL, dict(gen.PINS), paths["LEF"],
                {k: paths[f"{k} Liberty"] for k in CORNERS}, paths["CDL"], paths["Verilog"]), []


def inventory() -> tuple[list[Cell], dict[str, list[str]]]:
    """(cells with all their views, {cell: missing views}) over cells.names()."""
    ready, waiting = [], {}
    for name in cells.names():
        c, missing = views(name)
        if c:
            ready.append(c)
        else:
            waiting[name] = missing
    return ready, waiting


def ring_cell(ready: list[Cell]) -> Cell:
    """pc_c2rn when its views exist (reset in the cell), else pc_c2."""
    by = {c.cell: c for c in ready}
    for want in ("pc_c2rn", "pc_c2"):
        if want in by:
            return by[want]
    raise RuntimeError("neither pc_c2rn nor pc_c2 has its views: no C-element for the ring")


# ---------------------------------------------------------------- prepare

def verilog(ready: list[Cell], ring: Cell) -> tuple[str, list[str]]:
    """The structural top and its observer output ports."""
    lines: list[str] = []
    inst = lines.append
    # (instance, A, B, Q) of the three stages, see the module docstring
    stages = [("ring_s0", "nc2", "c1", "n0"), ("ring_s1", "c0", "nc2", "c1"),
              ("ring_s2", "c1", "n0", "c2")]
    inst("  // the ring, three C-element stages; the token stage ring_s0 is inverted")
    inst("  sg13g2_inv_1 ring_inv_c2 (.A(c2), .Y(nc2));")
    for name, a, b, q in stages:
        if "RN" in ring.pins:
            inst(f"  {ring.cell} {name} (.A({a}), .B({b}), .RN(rst_n), .Q({q}));")
        else:      # reset from kit cells: both inputs low forces a C-element low
            inst(f"  sg13g2_and2_1 {name}_ga (.A({a}), .B(rst_n), .X({name}_a));")
            inst(f"  sg13g2_and2_1 {name}_gb (.A({b}), .B(rst_n), .X({name}_b));")
            inst(f"  {ring.cell} {name} (.A({name}_a), .B({name}_b), .Q({q}));")
    inst("  sg13g2_inv_1 ring_inv_n0 (.A(n0), .Y(c0));")
    inst("  sg13g2_buf_2 ring_out (.A(c0), .X(token));")
    # every other cell once, fed from the ring, driving an output port
    ports = []
    inst("  // every other reference cell, watching the ring")
    for c in ready:
        if c is ring:
            continue
        conns = []
        k = 0
        for p in c.inputs:
            if p.upper() in RESET_PINS:
                conns.append(f".{p}(rst_n)")
            else:
                conns.append(f".{p}({('c0', 'c1', 'c2')[k % 3]})")
                k += 1
        for p in c.outputs:
            port = f"obs_{c.name}_{p.lower()}"
            ports.append(port)
            conns.append(f".{p}({port})")
        inst(f"  {c.cell} obs_{c.name} ({', '.join(conns)});")
    head = [f"// {TOP}: written by practicecell.block from cells.names(); ring cell {ring.cell}.",
            f"module {TOP} (rst_n, token{''.join(', ' + p for p in ports)});",
            "  input rst_n;", "  output token;"]
    head += [f"  output {p};" for p in ports]
    gates = [f"ring_s{i}_{s}" for i in range(3) for s in "ab"] if "RN" not in ring.pins else []
    head.append(f"  wire {', '.join(list(RING_NETS) + gates)};")
    return "\n".join(head + lines + ["endmodule", ""]), ports


def prepare() -> dict:
    """Write build/block/gen: GDS rebuilt from source, the top, cells.mk."""
    ready, waiting = inventory()
    ring = ring_cell(ready)
    GEN.mkdir(parents=True, exist_ok=True)
    gds = {c.cell: cells.build_cell(c.name, GEN / "gds" / c.name) for c in ready}
    text, ports = verilog(ready, ring)
    (GEN / f"{TOP}.v").write_text(text)
    mk = ["# written by practicecell.block: our cells with all their views"]
    for c in ready:
        mk += [f"export ADDITIONAL_LEFS += {c.lef}", f"export ADDITIONAL_GDS += {gds[c.cell]}"]
        mk += [f"export ADDITIONAL_{k}_LIBS += {p}" for k, p in c.libs.items()]
        mk.append(f"export DONT_USE_CELLS += {c.cell}")
    (GEN / "cells.mk").write_text("\n".join(mk) + "\n")
    info = {"cells": [c.cell for c in ready], "ring_cell": ring.cell, "observers": ports,
            "waiting": waiting, "gds": {k: str(v) for k, v in gds.items()}}
    (GEN / "block.json").write_text(json.dumps(info, indent=1))
    return info


def _info() -> dict:
    return json.loads((GEN / "block.json").read_text())


def _cells_of(info: dict) -> list[Cell]:
    ready, _ = inventory()
    return [c for c in ready if c.cell in info["cells"]]


# ---------------------------------------------------------------- flow

def flow_env(cores: int | None = None) -> dict:
    env = dict(os.environ, BLOCK_GEN=str(GEN), TMPDIR="/tmp")   # abc hangs on a long TMPDIR
    env["NUM_CORES"] = str(cores or os.environ.get("BLOCK_CORES") or 2)
    return env


def make(*targets: str, cores: int | None = None, log: Path | None = None) -> float:
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise kit.KitError("FLOW_HOME is not set: it must name OpenROAD-flow-scripts' flow/")
    ORFS.mkdir(parents=True, exist_ok=True)
    cmd = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={BLOCK / 'config.mk'}",
           f"WORK_HOME={ORFS}", *targets]
    t0 = time.monotonic()
    p = subprocess.run(cmd, cwd=flow_home, env=flow_env(cores), capture_output=True, text=True)
    seconds = time.monotonic() - t0
    (log or ORFS / "make.log").write_text(p.stdout + p.stderr)
    if p.returncode:
        raise RuntimeError(f"ORFS make {' '.join(targets)} failed (exit {p.returncode}):\n"
                           + (p.stdout + p.stderr)[-3000:])
    return seconds


def flow(cores: int | None = None) -> dict:
    """Verilog to routed, merged GDS from scratch (clean first)."""
    if ORFS.exists():
        shutil.rmtree(ORFS)
    seconds = make("finish", cores=cores)
    return {"flow_seconds": round(seconds, 1), "cores": int(flow_env(cores)["NUM_CORES"])}


# ---------------------------------------------------------------- STA

def _sta_env(info: dict) -> dict:
    libs = [str(kit.liberty("typ_1p20V_25C"))] + [str(c.libs["TYP"]) for c in _cells_of(info)]
    return dict(os.environ, BLOCK_LIBS=" ".join(libs), BLOCK_NETLIST=str(results() / "6_final.v"),
                BLOCK_SPEF=str(results() / "6_final.spef"), BLOCK_SDC=str(BLOCK / "constraint.sdc"),
                BLOCK_TOP=TOP)


def sta() -> dict:
    """OpenSTA on the routed netlist with the routed parasitics and our Liberty."""
    info = _info()
    out = OUT / "sta"
    out.mkdir(parents=True, exist_ok=True)
    p = subprocess.run(["sta", "-no_init", "-exit", str(BLOCK / "sta.tcl")], cwd=out,
                       env=_sta_env(info), capture_output=True, text=True, timeout=300)
    log = p.stdout + p.stderr
    (out / "sta.log").write_text(log)
    if p.returncode or "STA-DONE" not in log:
        raise RuntimeError(f"sta failed:\n{log[-2000:]}")
    slacks = [float(x) for x in re.findall(r"^\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)", log, re.M)]
    loops, uncut = loops_cut(log)
    errors = [l for l in log.splitlines() if re.search(r"\bError\b|not found|not a valid", l)]
    wmax = re.search(r"WORST-MAX\s+(\S+)", log)
    wmin = re.search(r"WORST-MIN\s+(\S+)", log)
    return {"sta_worst_slack_ns": float(wmax.group(1)) if wmax else None,
            "sta_worst_hold_slack_ns": float(wmin.group(1)) if wmin else None, "sta_paths": len(slacks),
            "sta_loops": loops, "sta_loops_uncut": uncut, "sta_errors": errors}


def loops_cut(log: str) -> tuple[int, int]:
    """(loops OpenSTA lists, loops none of whose cell arcs the SDC disables).

    OpenSTA levelizes the graph without the SDC, so it lists every structural
    loop; each must pass through an arc that set_disable_timing cut
    (report_disabled_edges marks those `constraint`)."""
    cut = {(i, a, b) for i, a, b in re.findall(r"^(\S+) (\S+) (\S+) (?:when: \S+ )?constraint", log, re.M)}
    body = log.split("LOOPS-BEGIN", 1)[1].split("LOOPS-END", 1)[0]
    n = bad = 0
    for block in body.split("-----"):
        pins = [l.strip() for l in block.splitlines()
                if re.fullmatch(r"\s*[^\s|:]+/[^\s/]+\s*", l) ]
        if len(pins) < 2:
            continue
        n += 1
        arcs = set()
        for a, b in zip(pins, pins[1:] + pins[:1]):
            (ia, pa), (ib, pb) = a.rsplit("/", 1), b.rsplit("/", 1)
            if ia == ib:
                arcs.add((ia, pa, pb))
        bad += not (arcs & cut)
    return n, bad


# ---------------------------------------------------------------- sign-off

def signoff_drc(mp: int = 2) -> dict:
    r = drc.run(results() / "6_final.gds", OUT / "drc", topcell=TOP, mp=mp)
    return {"drc_errors": r.errors, "drc_summary": r.summary(), "drc_seconds": round(r.seconds, 1)}


def lvs_netlist(info: dict) -> Path:
    """The routed netlist as CDL (write_cdl with the kit's and our masters),
    followed by every master, as the LVS schematic."""
    out = OUT / "lvs"
    out.mkdir(parents=True, exist_ok=True)
    masters = [str(kit.stdcell("cdl"))] + [str(c.cdl) for c in _cells_of(info)]
    env = dict(os.environ, BLOCK_ODB=str(results() / "6_final.odb"), BLOCK_MASTERS=" ".join(masters),
               BLOCK_CDL=str(out / f"{TOP}.routed.cdl"))
    p = subprocess.run(["openroad", "-no_init", "-exit", str(BLOCK / "cdl.tcl")], cwd=out,
                       env=env, capture_output=True, text=True, timeout=300)
    (out / "write_cdl.log").write_text(p.stdout + p.stderr)
    routed = out / f"{TOP}.routed.cdl"
    if p.returncode or not routed.exists():
        raise RuntimeError(f"write_cdl failed:\n{(p.stdout + p.stderr)[-2000:]}")
    full = out / f"{TOP}.cdl"
    full.write_text("* pc_block: routed netlist, then the kit's and our cell schematics\n"
                    + "\n".join(Path(m).read_text() for m in [routed] + [Path(x) for x in masters]))
    return full


def run_lvs(cdl: Path, out: Path) -> lvs.LvsResult:
    """The kit's run_lvs.py in deep mode on the routed GDS against `cdl`
    (it exits 0 on a mismatch too: the verdict is read from the .lvsdb)."""
    out = out.resolve()
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    cmd = [drc.python_exe(), str(kit.kit_file("libs.tech/klayout/tech/lvs/run_lvs.py")),
           f"--layout={(results() / '6_final.gds').resolve()}", f"--netlist={cdl.resolve()}",
           f"--topcell={TOP}", f"--run_dir={out}", "--run_mode=deep"]
    t0 = time.monotonic()
    p = subprocess.run(cmd, capture_output=True, text=True, cwd=out)
    (out / "run_lvs.log").write_text(p.stdout + p.stderr)
    dbs = sorted(out.glob("*.lvsdb"))
    if not dbs:
        raise RuntimeError(f"run_lvs.py wrote no .lvsdb (exit {p.returncode}):\n"
                           + (p.stdout + p.stderr)[-2000:])
    r = lvs.parse(dbs[0])
    r.seconds = time.monotonic() - t0
    # the deck's own verdict as well: it also fails on missing top-level ports
    outcome = re.search(r"Comparison mode: (PASS|FAIL)", p.stdout + p.stderr)
    if not outcome or outcome.group(1) != "PASS":
        r.match = False
        r.differences.append(f"run_lvs.py outcome: {outcome.group(1) if outcome else 'none reported'}")
    return r


def _unmatched_circuits(run_dir: Path) -> list[str]:
    import klayout.db as db
    x = db.LayoutVsSchematic()
    x.read(str(sorted(run_dir.glob("*.lvsdb"))[0]))
    ok = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)
    return [(cp.first() or cp.second()).name for cp in x.xref().each_circuit_pair()
            if cp.status() not in ok]


def signoff_lvs() -> dict:
    run_dir = OUT / "lvs" / "run"
    r = run_lvs(lvs_netlist(_info()), run_dir)
    return {"lvs_match": r.match, "lvs_summary": r.summary(), "lvs_seconds": round(r.seconds, 1),
            "lvs_unmatched_circuits": _unmatched_circuits(run_dir)}


# ---------------------------------------------------------------- simulations

def _model(c: Cell, out: Path) -> Path:
    """Our cell's Verilog model with its specify block.  The committed model
    is used as it is when it has one; otherwise a copy in build/ gets the
    block that practicecell.specify writes from the typical Liberty."""
    text = c.model.read_text()
    if re.search(r"^\s*specify\b", text, re.M):
        return c.model
    p = out / c.model.name
    p.write_text(text.replace("endmodule", specify.block(c.libs["TYP"]) + "\nendmodule", 1))
    return p


def _cycles(times: list[float]) -> dict:
    """Cycle time from successive rising edges of the token (skip the first)."""
    periods = [b - a for a, b in zip(times[1:], times[2:])]
    return {"rises": len(times), "cycle_ns": sum(periods) / len(periods) if periods else None,
            "cycle_spread_ns": (max(periods) - min(periods)) if periods else None}


def gatesim(cycles: int = 20) -> dict:
    """Icarus on the routed netlist (6_final.v) with the specify delays of the
    cells' Verilog models (ours from the typical Liberty; the kit's are zero).

    No SDF: OpenSTA writes the arcs it cuts to break the ring's loops (its
    own cuts and the SDC's) as zero delays, which would be wrong here."""
    info = _info()
    out = OUT / "gatesim"
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    models = [_model(c, out) for c in _cells_of(info)]
    kitv = kit.stdcell("verilog")
    tb = f"""`timescale 1ns/1ps
// Hold reset, release it, log every edge of the token output.
module tb;
  reg rst_n;
  wire token;
  {TOP} dut (.rst_n(rst_n), .token(token));
  initial begin
    rst_n = 1'b0;
    #5 rst_n = 1'b1;
    $display("RELEASE %0t", $realtime);
  end
  always @(token) $display("TOKEN %b %0t", token, $realtime);
  initial #({cycles} * 5 + 5) $finish;
  integer n = 0;
  always @(posedge token) if (rst_n) begin
    n = n + 1;
    if (n > {cycles}) $finish;
  end
endmodule
"""
    (out / "tb.v").write_text(tb)
    src = [str(kitv.with_name("sg13g2_udp.v")), str(kitv), *map(str, models),
           str(results() / "6_final.v"), "tb.v"]
    p = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", "gate.vvp", *src],
                       cwd=out, capture_output=True, text=True)
    (out / "iverilog.log").write_text(p.stdout + p.stderr)
    if p.returncode:
        raise RuntimeError(f"iverilog failed:\n{p.stderr[-2000:]}")
    p = subprocess.run(["vvp", "-n", "gate.vvp"], cwd=out, capture_output=True, text=True, timeout=300)
    (out / "vvp.log").write_text(p.stdout + p.stderr)
    release = float(re.search(r"RELEASE (\S+)", p.stdout).group(1))
    edges = [(v, float(t)) for v, t in re.findall(r"TOKEN (\S) (\S+)", p.stdout)]
    during_reset = [v for v, t in edges if t < release]
    # the testbench's time unit is 1 ps: %t prints picoseconds
    r = _cycles([t / 1000 for v, t in edges if v == "1" and t > release])
    return {"gate_token_in_reset": during_reset[-1] if during_reset else None,
            "gate_rises": r["rises"], "gate_cycle_ns": r["cycle_ns"],
            "gate_cycle_spread_ns": r["cycle_spread_ns"]}


def _spef_caps(nets: tuple[str, ...]) -> dict[str, float]:
    """Total routed capacitance (F) of the named nets, from 6_final.spef."""
    spef = results() / "6_final.spef"
    if not spef.exists():
        return {}
    text = spef.read_text()
    unit = re.search(r"\*C_UNIT\s+([\d.]+)\s+(\w+)", text)
    scale = float(unit.group(1)) * {"FF": 1e-15, "PF": 1e-12}[unit.group(2).upper()]
    names = dict(re.findall(r"^\*(\d+)\s+(\S+)$", text, re.M))
    caps = {}
    for ref, total in re.findall(r"^\*D_NET\s+(\S+)\s+([\d.eE+-]+)", text, re.M):
        net = names.get(ref.lstrip("*"), ref).replace("\\", "")
        if net in nets:
            caps[net] = float(total) * scale
    return caps


def spicesim(cycles: int = 12, corner: str = "tt") -> dict:
    """ngspice on the ring: our C-elements extracted by Magic (R+C), the kit's
    inverter and buffer from the kit's SPICE netlist, the routed wire
    capacitance of each ring net (6_final.spef) as a lumped load."""
    info = _info()
    ring = next(c for c in _cells_of(info) if c.cell == info["ring_cell"])
    out = OUT / "spicesim"
    out.mkdir(parents=True, exist_ok=True)
    gds = Path(info["gds"][ring.cell])
    pex = extract.run(gds, ring.cell, out / "pex")
    post = simulate.post_layout(pex, out / f"{ring.cell}.post.spice")
    ports = simulate.subckt_ports(post, ring.cell)

    def c_el(name, conn):
        conn = dict(conn, VDD="VDD", VSS="VSS")
        return f"X{name} {' '.join(conn[p] for p in ports)} {ring.cell}"

    kitsp = kit.stdcell("spice")
    lines = [f".include {kitsp}", f".include {post}",
             ".subckt pc_ring RN TOKEN VDD VSS", "* the ring of pc_block, as in its Verilog top",
             "Xinv_c2 nc2 c2 VDD VSS sg13g2_inv_1"]
    stages = [("s0", "nc2", "c1", "n0"), ("s1", "c0", "nc2", "c1"), ("s2", "c1", "n0", "c2")]
    for name, a, b, q in stages:
        if "RN" in ring.pins:
            lines.append(c_el(name, {"A": a, "B": b, "RN": "RN", "Q": q}))
        else:
            lines += [f"X{name}_ga {name}_a {a} RN VDD VSS sg13g2_and2_1",
                      f"X{name}_gb {name}_b {b} RN VDD VSS sg13g2_and2_1",
                      c_el(name, {"A": f"{name}_a", "B": f"{name}_b", "Q": q})]
    lines.append("Xinv_n0 c0 n0 VDD VSS sg13g2_inv_1")
    lines.append("Xout TOKEN c0 VDD VSS sg13g2_buf_2")
    caps = _spef_caps(RING_NETS)
    for net, c in caps.items():
        lines.append(f"Cw_{net} {net} VSS {c:.4g}")
    lines.append(".ends pc_ring")
    ring_sp = out / "pc_ring.spice"
    ring_sp.write_text("\n".join(lines) + "\n")
    _check_kit_ports(kitsp, ["sg13g2_inv_1", "sg13g2_buf_2", "sg13g2_and2_1"])
    release, vdd = 1e-9, simulate.VDD
    rn = simulate.pwl([(0, 0), (release, 0), (release + 20e-12, vdd)])
    guess = 2e-9                              # s per cycle, corrected after a first run
    for _ in range(3):
        tstop = release + (cycles + 2) * guess
        w = simulate.transient(ring_sp, "pc_ring", {"RN": rn}, {"TOKEN": 5e-15}, corner,
                               out / "tran", tstop=tstop, step=2e-12)
        rises, t = [], release
        while (t := w.crossing("TOKEN", vdd / 2, t, rising=True)) is not None:
            rises.append(t)
            t += 10e-12      # past this crossing (crossing() may return the same point again)
        if len(rises) > cycles or len(rises) < 3:
            break                             # enough, or no oscillation to scale by
        guess = 1.2 * (rises[-1] - rises[1]) / (len(rises) - 2)
    r = _cycles([x * 1e9 for x in rises])
    return {"spice_token_in_reset_v": round(w.at("TOKEN", release * 0.9), 3), "spice_rises": r["rises"],
            "spice_cycle_ns": r["cycle_ns"], "spice_cycle_spread_ns": r["cycle_spread_ns"],
            "spice_wire_caps_fF": {k: round(v * 1e15, 2) for k, v in caps.items()},
            "spice_corner": corner}


def _check_kit_ports(spice: Path, names: list[str]) -> None:
    """The ring deck calls kit cells with the port order Y/X, inputs, VDD, VSS."""
    want = {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"], "sg13g2_buf_2": ["X", "A", "VDD", "VSS"],
            "sg13g2_and2_1": ["X", "A", "B", "VDD", "VSS"]}
    for n in names:
        got = simulate.subckt_ports(spice, n)
        if got != want[n]:
            raise RuntimeError(f"kit {n} ports are {got}, the ring deck expects {want[n]}")


# ---------------------------------------------------------------- report

def _area() -> dict:
    """Die, core and standard-cell area (fill excluded) from the flow's final metrics."""
    m = json.loads((ORFS / "logs" / PLATFORM / TOP / "base" / "6_report.json").read_text())
    cell = m["finish__design__instance__area__stdcell"]
    core = m["finish__design__core__area"]
    return {"die_area_um2": round(m["finish__design__die__area"], 1), "core_area_um2": round(core, 1),
            "cell_area_um2": round(cell, 1), "utilisation_pct": round(100 * cell / core, 2),
            "instances": m["finish__design__instance__count__stdcell"]}


def _instances() -> dict[str, int]:
    """Instances of each master in the routed netlist (fill cells excluded)."""
    text = (results() / "6_final.v").read_text()
    count: dict[str, int] = {}
    for master in re.findall(r"^\s*(\w+)\s+\\?[\w\[\].$]+\s*\(", text, re.M):
        if master in ("module", "input", "output", "wire", "inout"):
            continue
        count[master] = count.get(master, 0) + 1
    return dict(sorted(count.items()))


def report(res: dict) -> Path:
    info = _info()
    res.update(_area())
    inst = _instances()
    ours = {k: v for k, v in inst.items() if k in info["cells"]}
    kit_n = sum(v for k, v in inst.items() if k.startswith("sg13g2_") and "fill" not in k)
    f = lambda v, fmt="{:.3f}": "n/a" if v is None else fmt.format(v)
    lines = [
        "# pc_block: every reference cell placed and routed, with a ring holding one token",
        "",
        "Generated by `python -m practicecell.block` (`make block`); numbers from the last run.",
        "",
        f"- Ring: three stages of `{info['ring_cell']}`"
        + (" (reset on its RN pin)" if info["ring_cell"] == "pc_c2rn"
           else " (reset by kit AND gates on both inputs; pc_c2rn had no views yet)")
        + ", two `sg13g2_inv_1`, output `token` through `sg13g2_buf_2`.",
        f"- Our cells in the routed netlist: " + ", ".join(f"{k} x{v}" for k, v in ours.items())
        + f"; kit logic instances: {kit_n}.",
    ]
    if info["waiting"]:
        lines.append("- Not in the block, views missing: " + "; ".join(
            f"{k}: {', '.join(v)}" for k, v in info["waiting"].items()) + ".")
    lines += [
        f"- Area: die {res['die_area_um2']} um^2, core {res['core_area_um2']} um^2 (the platform's power "
        f"grid sets its size); {res['instances']} logic instances, {res['cell_area_um2']} um^2: "
        f"utilisation {res['utilisation_pct']} % of the core.",
        f"- Flow (ORFS, Verilog to merged GDS): {res.get('flow_seconds', 'n/a')} s on {res.get('cores', '?')} cores.",
        "",
        "| check | result |", "|---|---|",
        f"| OpenSTA, routed, typ Liberty | worst slack {f(res.get('sta_worst_slack_ns'))} ns over "
        f"{res.get('sta_paths')} reported paths; {res.get('sta_loops')} loops listed, "
        f"{res.get('sta_loops_uncut')} not cut by the SDC |",
        f"| kit DRC (run_drc.py --no_density) | {res.get('drc_errors')} errors ({res.get('drc_seconds')} s) |",
        f"| kit LVS (run_lvs.py --run_mode=deep) | {'match' if res.get('lvs_match') else 'MISMATCH'} "
        + (f"in {', '.join(res['lvs_unmatched_circuits'])} " if res.get('lvs_unmatched_circuits') else "")
        + f"({res.get('lvs_seconds')} s) |",
        f"| Icarus, routed netlist, specify delays | {res.get('gate_rises')} token cycles, "
        f"cycle {f(res.get('gate_cycle_ns'))} ns |",
        f"| ngspice, extracted ring, {res.get('spice_corner')} | {res.get('spice_rises')} token cycles, "
        f"cycle {f(res.get('spice_cycle_ns'))} ns |",
        "",
        "Icarus runs with the models' own specify delays: ours from the typical Liberty at "
        "40 ps / 5 fF, the kit's zero, so its cycle counts our C-elements only and is shorter.  "
        "ngspice runs the ring alone: our C-elements extracted by Magic with R and C, the kit's cells "
        "from its SPICE netlist, each ring net's routed capacitance from the SPEF as a lumped load.",
        "",
    ]
    REPORT.parent.mkdir(exist_ok=True)
    REPORT.write_text("\n".join(lines))
    (OUT / "results.json").write_text(json.dumps(res, indent=1))
    return REPORT


STEPS = ("prepare", "flow", "sta", "drc", "lvs", "gatesim", "spicesim", "report")


def run(steps=STEPS, cores: int | None = None) -> dict:
    res: dict = {}
    saved = OUT / "results.json"
    if set(steps) != set(STEPS) and saved.exists():
        res = json.loads(saved.read_text())
    for step in steps:
        t0 = time.monotonic()
        if step == "prepare":
            res["prepared"] = prepare()
        elif step == "flow":
            res |= flow(cores)
        elif step == "sta":
            res |= sta()
        elif step == "drc":
            res |= signoff_drc(mp=int(flow_env(cores)["NUM_CORES"]))
        elif step == "lvs":
            res |= signoff_lvs()
        elif step == "gatesim":
            res |= gatesim()
        elif step == "spicesim":
            res |= spicesim()
        elif step == "report":
            report(res)
        res[f"{step}_step_seconds"] = round(time.monotonic() - t0, 1)
        OUT.mkdir(parents=True, exist_ok=True)
        saved.write_text(json.dumps(res, indent=1))
        print(f"block: {step} done in {res[f'{step}_step_seconds']} s", flush=True)
    return res


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m practicecell.block")
    ap.add_argument("steps", nargs="*", default=["all"], help="all or some of " + " ".join(STEPS))
    ap.add_argument("--cores", type=int, help="NUM_CORES for the flow and DRC (default $BLOCK_CORES or 2)")
    a = ap.parse_args(argv)
    steps = STEPS if a.steps == ["all"] else tuple(a.steps)
    res = run(steps, a.cores)
    bad = []
    if "drc_errors" in res and res["drc_errors"] != 0:
        bad.append(f"DRC: {res['drc_summary']}")
    if "lvs_match" in res and not res["lvs_match"]:
        bad.append(f"LVS: {res['lvs_summary']}")
    for k in ("gate_rises", "spice_rises"):
        if k in res and res[k] < MIN_CYCLES:
            bad.append(f"{k} = {res[k]} < {MIN_CYCLES}")
    print(REPORT.read_text() if REPORT.exists() else json.dumps(res, indent=1))
    for b in bad:
        print("block: FAIL", b, file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
