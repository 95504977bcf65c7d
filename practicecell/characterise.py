"""Characterise a reference cell with ngspice on its extracted netlist.

The arcs come from the cell's Verilog model: every single-input change that
switches an output, from a state the model can reach.  One transient per
(corner, input slew, output load) walks a covering sequence and measures every
arc at its first occurrence; one short hold per (corner, state) gives the
leakage.  All runs go in parallel over every core, and the results are cached
under build/char/<cell>/<hash>/ by a hash of the sources and the netlist.
"""
from __future__ import annotations

import hashlib
import json
import os
import shutil
import subprocess
import tempfile
import time
from collections import deque
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from itertools import product
from pathlib import Path

from . import bench, build, cells, extract, kit, simulate, verilog
from .lab import ROOT

CACHE = ROOT / "build" / "char"
SETTLED = 0.02        # an output within 2 % of its rail has finished switching
STEPS_PER_PERIOD = 300  # print step (ngspice's largest step) = period / 300
FIRST_SETTLE = 1e-9   # s after the input ramp that the first try allows, unless told
TRIES = 6             # each try doubles the period


class CharError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    """One process/voltage/temperature point, as the kit's Liberty file names it."""
    name: str                   # e.g. "typ_1p20V_25C"
    sim: str                    # simulate.CORNERS key ("tt", "ss", "ff")
    vdd: float                  # V
    temp: float                 # C
    slews: tuple[float, ...]    # s, measured between the slew thresholds
    loads: tuple[float, ...]    # F
    delay_at: float             # fraction of the swing where delays are measured
    slew_lo: float              # fractions of the swing that bound a slew
    slew_hi: float


@dataclass(frozen=True)
class Arc:
    """One input edge that switches one output, under fixed other inputs."""
    pin: str
    rise_in: bool
    out: str
    rise_out: bool
    when: tuple[tuple[str, str], ...]   # (other input, "0"/"1")
    before: tuple[str, ...]             # shortest vectors from the start to the source state
    vector: str                         # the vector that fires the arc

    @property
    def key(self) -> str:
        edge = lambda r: "^" if r else "v"
        cond = " ".join(f"{p}={v}" for p, v in self.when)
        return f"{self.pin}{edge(self.rise_in)}->{self.out}{edge(self.rise_out)}" + (f" when {cond}" if cond else "")


@dataclass
class Spec:
    """What the model says about a cell: pins, reachable states, arcs."""
    name: str
    cell: str
    inputs: list[str]
    outputs: list[str]
    sequence: list[str]                        # covering sequence from the start
    expected: list[str]                        # model outputs after each vector
    arcs: list[Arc]
    states: list[tuple[str, str]]              # (input vector, outputs), reachable
    transitions: set[tuple[str, str, str]]     # (vector, outputs before, outputs after)

    def char_sequence(self) -> list[str]:
        """The covering sequence cut after the step where the last arc first fires."""
        seen, last = set(), 0
        for k, j in _single_changes(self.sequence):
            for a in _fired(self, self.sequence, self.expected, k, j):
                if a.key not in seen:
                    seen.add(a.key)
                    last = k
        return self.sequence[:last + 1]


def _single_changes(seq: list[str]):
    """(step, input index) of every step that changes exactly one input."""
    for k in range(1, len(seq)):
        changed = [j for j in range(len(seq[k])) if seq[k][j] != seq[k - 1][j]]
        if len(changed) == 1:
            yield k, changed[0]


def _fired(spec: Spec, seq: list[str], exp: list[str], k: int, j: int) -> list[Arc]:
    """The arcs that step k (changing input j) fires; `before` left empty."""
    arcs = []
    when = tuple((p, seq[k][i]) for i, p in enumerate(spec.inputs) if i != j)
    for o, out in enumerate(spec.outputs):
        a, b = exp[k - 1][o], exp[k][o]
        if a != b and "x" not in (a, b):
            arcs.append(Arc(spec.inputs[j], seq[k][j] == "1", out, b == "1", when, (), seq[k]))
    return arcs


def spec(name: str) -> Spec:
    """Read the cell's PINS and Verilog model and walk its state graph."""
    gen = cells.generator(name)
    inputs = [p for p, d in gen.PINS.items() if d == "input"]
    outputs = [p for p, d in gen.PINS.items() if d == "output"]
    model = verilog.Model(ROOT / "cells" / name / f"{name}.v", gen.CELL, inputs, outputs)
    seq = verilog.covering_sequence(model, _start(model, len(inputs)))
    exp = model.run(seq)
    prefix = _shortest_prefixes(seq, exp)
    s = Spec(name, gen.CELL, inputs, outputs, seq, exp, [],
             sorted(set(zip(seq, exp))), set())
    for k in range(1, len(seq)):
        s.transitions.add((seq[k], exp[k - 1], exp[k]))
    for vec, outs in s.states:      # holding a vector changes nothing
        s.transitions.add((vec, outs, outs))
    seen: dict[str, Arc] = {}
    for k, j in _single_changes(seq):
        for a in _fired(s, seq, exp, k, j):
            if a.key not in seen:
                seen[a.key] = replace(a, before=tuple(prefix[(seq[k - 1], exp[k - 1])]))
    s.arcs = list(seen.values())
    if not s.arcs:
        raise CharError(f"the model of {gen.CELL} has no input change that switches an output")
    return s


def _start(model: verilog.Model, width: int) -> list[str]:
    """The first input vector after which the model knows every output."""
    for bits in product("01", repeat=width):
        v = "".join(bits)
        if "x" not in model.run([v])[-1]:
            return [v]
    raise CharError("no single input vector sets every output of the model")


def _shortest_prefixes(seq: list[str], exp: list[str]) -> dict[tuple[str, str], list[str]]:
    """Shortest vector list from the start to each state, over the edges the sequence takes."""
    edges: dict[tuple, dict[str, tuple]] = {}
    for k in range(1, len(seq)):
        edges.setdefault((seq[k - 1], exp[k - 1]), {})[seq[k]] = (seq[k], exp[k])
    root = (seq[0], exp[0])
    prefix, todo = {root: [seq[0]]}, deque([root])
    while todo:
        s = todo.popleft()
        for v, nxt in sorted(edges.get(s, {}).items()):
            if nxt not in prefix:
                prefix[nxt] = prefix[s] + [v]
                todo.append(nxt)
    return prefix


# ---------------------------------------------------------------- the netlist

def prepare(name: str, work: Path) -> tuple[Path, float]:
    """Build the cell's GDS, extract it with R and C, and return the netlist
    for simulation (pre_layout=0) and the prBoundary area (um2)."""
    gen = cells.generator(name)
    gds = build.write_gds(gen.CELL, gen.layout(), work / "gds")
    pex = extract.run(gds, gen.CELL, work / "pex")
    net = simulate.post_layout(pex, work / f"{gen.CELL}.post.spice")
    return net, build.cell_area(gds, gen.CELL)


def source_hash(name: str, netlist: Path, corners: list[Corner]) -> str:
    """What the results depend on: the generator, the model, this method and the netlist."""
    h = hashlib.sha256()
    here = Path(__file__).resolve().parent
    for p in (ROOT / "cells" / name / f"{name}.py",
              here / "characterise.py", here / "simulate.py", here / "bench.py"):
        h.update(p.read_bytes())
    # the model's behaviour, not the specify block that is written from our own output
    h.update(verilog.behaviour((ROOT / "cells" / name / f"{name}.v").read_text()).encode())
    h.update(canonical(netlist).encode())
    h.update(repr(corners).encode())
    return h.hexdigest()[:16]


def canonical(netlist: Path) -> str:
    """The netlist with element names dropped, two-terminal nodes ordered and
    lines sorted: Magic writes the same coupling capacitors in varying order."""
    lines = []
    for line in netlist.read_text().splitlines():
        t = line.split()
        if t and t[0][0] in "RCrc" and len(t) >= 4:
            line = " ".join([t[0][0].upper()] + sorted(t[1:3]) + t[3:])
        lines.append(line)
    return "\n".join(sorted(lines))


# ---------------------------------------------------------------- one transient

@dataclass
class _Stimulus(bench.Stimulus):
    """bench.Stimulus with the ramp spanning the kit's slew thresholds, not 10-90 %."""
    span: float = 0.8

    def ramp(self) -> float:
        return self.slew / self.span


def measure(net: Path, spec: Spec, vectors: list[str], corner: Corner, slew: float,
            load: float, workdir: Path, settle: float = FIRST_SETTLE) -> dict:
    """Simulate `vectors` at one slew and load and measure, at its first
    occurrence, each arc they fire: delay and transition (s), internal energy
    (J); plus the charge each input takes per edge, as capacitance (F).
    A step lasts two input ramps plus `settle`, doubled until every output
    has settled within each step."""
    exp = _expected(spec, vectors)
    stim = _Stimulus(spec.inputs, spec.outputs, load, slew, 0.0, span=corner.slew_hi - corner.slew_lo)
    stim.period = 2 * stim.ramp() + settle
    for _ in range(TRIES):
        w = simulate.transient(net, spec.cell, stim.sources(vectors, corner.vdd),
                               {o: load for o in spec.outputs}, corner.sim, workdir,
                               tstop=len(vectors) * stim.period, vdd=corner.vdd,
                               step=stim.period / STEPS_PER_PERIOD)
        if _settled(w, spec, exp, stim.period, corner.vdd):
            return _read(w, spec, vectors, exp, stim, corner)
        stim.period *= 2
    raise CharError(f"{spec.cell} at {corner.name}, slew {slew:.3g} s, load {load:.3g} F: "
                    f"outputs not settled within a {stim.period / 2:.3g} s step")


def _expected(spec: Spec, vectors: list[str]) -> list[str]:
    """Model outputs along `vectors`, from the transitions the model was seen to take."""
    if vectors[0] != spec.sequence[0]:
        raise CharError(f"a sequence must start from {spec.sequence[0]}")
    step = {(v, cur): nxt for v, cur, nxt in spec.transitions}
    out = [spec.expected[0]]
    for v in vectors[1:]:
        if (v, out[-1]) not in step:
            raise CharError(f"{v} after outputs {out[-1]}: not a transition the model was seen to take")
        out.append(step[(v, out[-1])])
    return out


def _settled(w: simulate.Waves, spec: Spec, exp: list[str], period: float, vdd: float) -> bool:
    for k, outs in enumerate(exp):
        t = (k + 1) * period * (1 - 0.5 / STEPS_PER_PERIOD)
        for o, bit in zip(spec.outputs, outs):
            if abs(w.at(o, t) - vdd * int(bit)) > SETTLED * vdd:
                return False
    return True


def _read(w: simulate.Waves, spec: Spec, vectors: list[str], exp: list[str],
          stim: _Stimulus, corner: Corner) -> dict:
    vdd, per, ramp = corner.vdd, stim.period, stim.ramp()
    arcs: dict[str, dict[str, float]] = {}
    caps: dict[str, dict[str, list[float]]] = {p: {"rise": [], "fall": []} for p in spec.inputs}
    for k, j in _single_changes(vectors):
        t0, pin, rise_in = k * per, spec.inputs[j], vectors[k][j] == "1"
        q = w.integral(f"v{pin.lower()}", t0, t0 + per)     # into the source's + terminal
        caps[pin]["rise" if rise_in else "fall"].append((-q if rise_in else q) / vdd)
        fired = _fired(spec, vectors, exp, k, j)
        t_in = t0 + ramp * (corner.delay_at if rise_in else 1 - corner.delay_at)
        # The load's C*V^2 leaves the supply on a rising output; Liberty counts it as
        # switching power, not internal.  Outputs switching together share the rest.
        energy = -vdd * w.integral("vsupply", t0, t0 + per)
        energy -= sum(stim.load * vdd ** 2 for a in fired if a.rise_out)
        for a in fired:
            if a.key in arcs:
                continue
            t50 = w.crossing(a.out, vdd * corner.delay_at, t0, rising=a.rise_out)
            t_lo = w.crossing(a.out, vdd * corner.slew_lo, t0, rising=a.rise_out)
            t_hi = w.crossing(a.out, vdd * corner.slew_hi, t0, rising=a.rise_out)
            if None in (t50, t_lo, t_hi) or max(t50, t_lo, t_hi) > t0 + per:
                raise CharError(f"{spec.cell} {a.key}: output did not switch within its step")
            arcs[a.key] = {"delay": t50 - t_in, "transition": abs(t_hi - t_lo),
                           "energy": energy / len(fired)}
    return {"arcs": arcs, "caps": caps, "settle": per - 2 * ramp}


LEAK_HOLD = 1e-9      # s held after the outputs are released; leakage is read over its second half


def leakage(net: Path, spec: Spec, state: tuple[str, str], corner: Corner, workdir: Path) -> float:
    """Supply power (W) in a held state.  The inputs sit at the state's vector
    and `.ic` holds each output at its value through the operating point (a
    bare nodeset can land a bistable cell on its metastable point); released,
    the cell keeps that state and the supply current settles to its leakage."""
    vec, outs = state
    ic = " ".join(f"v({o.lower()})={corner.vdd * int(b):g}" for o, b in zip(spec.outputs, outs))
    w = simulate.transient(net, spec.cell, {p: f"{corner.vdd * int(b):g}" for p, b in zip(spec.inputs, vec)},
                           {o: 0.0 for o in spec.outputs}, corner.sim, workdir, tstop=LEAK_HOLD,
                           vdd=corner.vdd, step=LEAK_HOLD / 100, extra=f".ic {ic}")
    for o, b in zip(spec.outputs, outs):
        if abs(w.v[o][-1] - corner.vdd * int(b)) > SETTLED * corner.vdd:
            raise CharError(f"{spec.cell} does not hold {o}={b} under {vec} at {corner.name}")
    return -corner.vdd * w.integral("vsupply", LEAK_HOLD / 2, LEAK_HOLD) / (LEAK_HOLD / 2)


# ---------------------------------------------------------------- a whole cell

def workers() -> int:
    return len(os.sched_getaffinity(0))


def run(name: str, corners: list[Corner], sp: Spec | None = None,
        cache: Path = CACHE) -> dict[str, dict]:
    """Characterise cell `name` at every corner; results by corner name, each
    {"cell", "area", "hash", "tables": {arc key: {delay|transition|energy: [[...]]}},
    "caps": {pin: {"rise", "fall"}}, "leakage": {"vector outputs": W}}.
    An unchanged cell (same hash) is read back from the cache, not simulated."""
    sp = sp or spec(name)
    cache.mkdir(parents=True, exist_ok=True)
    # Everything is made in a private folder and moved in at the end, so two
    # runs of the same cell at once never share a deck or a half-written file.
    tmp = Path(tempfile.mkdtemp(prefix=f"{name}-", dir=cache))
    try:
        net, area = prepare(name, tmp)
        digest = source_hash(name, net, corners)
        home = cache / name / digest
        files = {c.name: home / f"{c.name}.json" for c in corners}
        if all(f.exists() for f in files.values()):
            return {c: json.loads(f.read_text()) for c, f in files.items()}
        home.mkdir(parents=True, exist_ok=True)
        shutil.copy(net, tmp / "netlist.spice")     # where the decks will find it
        (tmp / "netlist.spice").replace(home / "netlist.spice")
        results = _simulate_all(home / "netlist.spice", sp, corners, tmp / "runs")
        out = {}
        for c in corners:
            out[c.name] = dict(results[c.name], cell=sp.cell, area=area, hash=digest)
            part = tmp / f"{c.name}.json"
            part.write_text(json.dumps(out[c.name], indent=1, sort_keys=True))
            part.replace(files[c.name])
        if not (home / "runs").exists():
            (tmp / "runs").replace(home / "runs")
        return out
    finally:
        shutil.rmtree(tmp, ignore_errors=True)


def _simulate_all(net: Path, sp: Spec, corners: list[Corner], home: Path) -> dict[str, dict]:
    """Every run of every corner on one pool.  The largest load at the smallest
    slew goes first per corner: the time its outputs need to settle, scaled by
    load, starts the other runs with a step long enough, so they seldom retry."""
    seq, done = sp.char_sequence(), {}
    run = lambda pool, c, i, j, settle=FIRST_SETTLE: pool.submit(
        measure, net, sp, seq, c, c.slews[i], c.loads[j], home / c.name / f"s{i}_l{j}", settle)
    # Threads suffice: the work is in ngspice subprocesses, one thread each.
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        jobs = {(c.name, "t", 0, len(c.loads) - 1): run(pool, c, 0, len(c.loads) - 1) for c in corners}
        for c in corners:
            for n, st in enumerate(sp.states):
                jobs[(c.name, "l", n)] = pool.submit(leakage, net, sp, st, c, home / c.name / f"leak{n}")
        for c in corners:
            top = len(c.loads) - 1
            longest = jobs[(c.name, "t", 0, top)].result()["settle"]
            for i in range(len(c.slews)):
                for j in range(len(c.loads)):
                    if (i, j) != (0, top):
                        settle = max(FIRST_SETTLE, longest * c.loads[j] / c.loads[top])
                        jobs[(c.name, "t", i, j)] = run(pool, c, i, j, settle)
        done = {k: f.result() for k, f in jobs.items()}
    return {c.name: _collect(sp, c, done) for c in corners}


def _collect(sp: Spec, c: Corner, done: dict) -> dict:
    grid = [[done[(c.name, "t", i, j)] for j in range(len(c.loads))] for i in range(len(c.slews))]
    tables = {a.key: {q: [[g["arcs"][a.key][q] for g in row] for row in grid]
                      for q in ("delay", "transition", "energy")} for a in sp.arcs}
    caps = {}
    for p in sp.inputs:
        caps[p] = {}
        for d in ("rise", "fall"):
            vals = [x for row in grid for g in row for x in g["caps"][p][d]]
            if not vals:
                raise CharError(f"{sp.cell}: no single {d} of {p} in the sequence")
            caps[p][d] = sum(vals) / len(vals)
    leak = {f"{v} {o}": done[(c.name, "l", n)] for n, (v, o) in enumerate(sp.states)}
    return {"tables": tables, "caps": caps, "leakage": leak}


def timing(name: str, corners: list[Corner]) -> tuple[float, float]:
    """(wall, raw): wall time of characterising `name` from scratch (a fresh
    cache, so nothing is read back), and the time of its final ngspice decks
    re-run back to back on one core."""
    with tempfile.TemporaryDirectory(dir=CACHE.parent) as d:
        t = time.perf_counter()
        run(name, corners, cache=Path(d))
        wall = time.perf_counter() - t
        env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.pdk_root().parent))
        t = time.perf_counter()
        for deck in sorted(Path(d).rglob("bench.spice")):
            subprocess.run(["ngspice", "-b", "bench.spice"], cwd=deck.parent, env=env,
                           capture_output=True, check=True)
        raw = time.perf_counter() - t
    return wall, raw
