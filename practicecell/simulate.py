"""ngspice transient benches on an extracted (or kit) netlist.

The kit's .spiceinit is copied beside each deck and PDK=ihp-sg13g2 is set, as
the kit's models need; devices come from cornerMOSlv.lib at the named corner.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import kit

# name: (cornerMOSlv.lib section, temperature C).  Supply is chosen per run.
CORNERS = {"tt": ("mos_tt", 25.0), "ss": ("mos_ss", 125.0), "ff": ("mos_ff", -40.0)}
VDD = 1.2


class SimError(RuntimeError):
    pass


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    """Port order of `.subckt cell ...` in a netlist (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", netlist.read_text())
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)", text, re.I | re.M)
    if not m:
        raise SimError(f"no .subckt {cell} in {netlist}")
    return [p for p in m.group(1).split() if "=" not in p]


def post_layout(netlist: Path, out: Path) -> Path:
    """Copy an extracted netlist with pre_layout=0 on every device call: the
    wiring and junction parasitics are in the netlist, so the model must not
    add its own estimate of them."""
    lines = []
    for line in netlist.read_text().splitlines():
        if re.match(r"^X\S*\s.*\bsg13_(lv|hv)_(n|p)mos\b", line):
            line += " pre_layout=0"
        lines.append(line)
    out.write_text("\n".join(lines) + "\n")
    return out


@dataclass
class Waves:
    time: list[float]
    v: dict[str, list[float]]      # node voltages
    i: dict[str, list[float]]      # source currents (into the + terminal)

    def at(self, name: str, t: float) -> float:
        """Voltage of `name` at time t, linearly interpolated."""
        ts, vs = self.time, self.v[name]
        lo, hi = 0, len(ts) - 1
        while hi - lo > 1:
            mid = (lo + hi) // 2
            if ts[mid] <= t:
                lo = mid
            else:
                hi = mid
        if ts[hi] == ts[lo]:
            return vs[lo]
        f = (t - ts[lo]) / (ts[hi] - ts[lo])
        return vs[lo] + f * (vs[hi] - vs[lo])

    def crossing(self, name: str, level: float, after: float, rising: bool | None = None) -> float | None:
        """First time after `after` that `name` crosses `level`."""
        ts, vs = self.time, self.v[name]
        for k in range(1, len(ts)):
            if ts[k] <= after:
                continue
            a, b = vs[k - 1], vs[k]
            up, down = a < level <= b, a > level >= b
            if (up and rising is not False) or (down and rising is not True):
                return ts[k - 1] + (level - a) / (b - a) * (ts[k] - ts[k - 1])
        return None

    def integral(self, name: str, t0: float, t1: float) -> float:
        """Integral of source current `name` over [t0, t1] (trapezoids)."""
        ts, xs = self.time, self.i[name]
        total = 0.0
        for k in range(1, len(ts)):
            a, b = max(ts[k - 1], t0), min(ts[k], t1)
            if b > a:
                total += 0.5 * (xs[k - 1] + xs[k]) * (b - a)
        return total


def pwl(points: list[tuple[float, float]]) -> str:
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def transient(netlist: Path, cell: str, inputs: dict[str, str], loads: dict[str, float],
              corner: str, workdir: Path, tstop: float, vdd: float = VDD,
              step: float = 1e-12, supply: str = "VDD", ground: str = "VSS",
              extra: str = "", threads: int = 1) -> Waves:
    """Run one transient: `inputs` maps an input pin to a source value (e.g. a
    PWL string), `loads` an output pin to a capacitance to ground (F)."""
    if corner not in CORNERS:
        raise SimError(f"unknown corner {corner!r}; known: {', '.join(CORNERS)}")
    section, temp = CORNERS[corner]
    workdir = workdir.resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.kit_file("libs.tech/ngspice/.spiceinit"), workdir / ".spiceinit")
    # ngspice runs 2 OpenMP threads by default; several decks at once on few
    # cores then stall each other (seen here), and our decks are small.
    with open(workdir / ".spiceinit", "a") as f:
        f.write(f"\nset num_threads={threads}\n")
    ports = subckt_ports(netlist, cell)
    node = {p: p.lower() for p in ports}
    missing = [p for p in list(inputs) + list(loads) + [supply, ground] if p not in node]
    if missing:
        raise SimError(f"{cell} has no port(s) {', '.join(missing)}; it has {', '.join(ports)}")
    node[ground] = "0"
    deck = [f"* {cell} at {corner}, {vdd} V, {temp} C",
            f".lib cornerMOSlv.lib {section}",
            f".include {netlist.resolve()}",
            f".temp {temp}",
            f"Vsupply {node[supply]} 0 {vdd}",
            f"Xdut {' '.join(node[p] for p in ports)} {cell}"]
    for pin, src in inputs.items():
        deck.append(f"V{pin.lower()} {node[pin]} 0 {src}")
    for pin, c in loads.items():
        deck.append(f"Cload_{pin.lower()} {node[pin]} 0 {c:.6g}")
    deck.append(extra)
    vnodes = [node[p] for p in list(inputs) + list(loads)]
    isrcs = ["vsupply"] + [f"v{p.lower()}" for p in inputs]
    vecs = " ".join([f"v({n})" for n in vnodes] + [f"i({s})" for s in isrcs])
    deck += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
             f"tran {step:.6g} {tstop:.6g}",
             f"wrdata waves.txt {vecs}", "quit", ".endc", ".end"]
    (workdir / "bench.spice").write_text("\n".join(deck) + "\n")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.pdk_root().parent))
    out = workdir / "waves.txt"
    out.unlink(missing_ok=True)
    p = subprocess.run(["ngspice", "-b", "bench.spice"], cwd=workdir, env=env,
                       capture_output=True, text=True, timeout=600)
    (workdir / "ngspice.log").write_text(p.stdout + p.stderr)
    if not out.exists():
        tail = "\n".join(l for l in (p.stdout + p.stderr).splitlines() if "rror" in l)[:800]
        raise SimError(f"ngspice failed on {cell} at {corner}: {tail or 'no waveform written'}")
    return _read_waves(out, vnodes, isrcs, node)


def _read_waves(path: Path, vnodes, isrcs, node) -> Waves:
    rows = path.read_text().split("\n")
    data = [list(map(float, r.split())) for r in rows[1:] if r.strip()]
    cols = list(zip(*data))
    pin_of = {v: k for k, v in node.items()}
    time = list(cols[0])
    v = {pin_of[n]: list(cols[1 + k]) for k, n in enumerate(vnodes)}
    i = {s: list(cols[1 + len(vnodes) + k]) for k, s in enumerate(isrcs)}
    return Waves(time, v, i)
