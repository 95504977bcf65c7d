"""The benches a lab grades with: function against the Verilog model, arc
delays and energy per cycle, all on one netlist at one corner."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from . import simulate


@dataclass
class Stimulus:
    inputs: list[str]
    outputs: list[str]
    load: float = 5e-15      # F on every output
    slew: float = 40e-12     # s, 10-90 % of the input ramps
    period: float = 1e-9     # s per input vector

    def ramp(self) -> float:
        return self.slew / 0.8

    def sources(self, vectors: list[str], vdd: float) -> dict[str, str]:
        """A PWL source per input: vector k is applied at k * period."""
        out = {}
        for j, pin in enumerate(self.inputs):
            pts, level = [(0.0, vdd * int(vectors[0][j]))], int(vectors[0][j])
            for k, v in enumerate(vectors[1:], start=1):
                new = int(v[j])
                if new != level:
                    t = k * self.period
                    pts += [(t, vdd * level), (t + self.ramp(), vdd * new)]
                    level = new
            out[pin] = simulate.pwl(pts)
        return out

    def run(self, netlist: Path, cell: str, vectors: list[str], corner: str,
            workdir: Path, vdd: float = simulate.VDD) -> simulate.Waves:
        return simulate.transient(
            netlist, cell, self.sources(vectors, vdd), {o: self.load for o in self.outputs},
            corner, workdir, tstop=len(vectors) * self.period, vdd=vdd)


def logic(v: float, vdd: float) -> str:
    return "1" if v > 0.8 * vdd else "0" if v < 0.2 * vdd else "x"


def function(waves: simulate.Waves, stim: Stimulus, vectors: list[str], expected: list[str],
             vdd: float = simulate.VDD) -> tuple[bool, str]:
    """Compare the outputs at the end of every step with the model's."""
    for k, (vec, exp) in enumerate(zip(vectors, expected)):
        t = (k + 1) * stim.period - stim.period / 20
        vs = [waves.at(o, t) for o in stim.outputs]
        seen = "".join(logic(v, vdd) for v in vs)
        if "x" in exp:          # the model does not know yet (before the first agreement)
            continue
        if seen != exp:
            ins = ", ".join(f"{p}={b}" for p, b in zip(stim.inputs, vec))
            outs = ", ".join(f"{o}={e} expected, {v:.2f} V seen" for o, e, v in zip(stim.outputs, exp, vs))
            return False, (f"step {k} of sequence {' '.join(vectors[:k + 1])}: after {ins}: {outs}")
    return True, f"{len(vectors)} steps match the Verilog model"


def arcs(waves: simulate.Waves, stim: Stimulus, vectors: list[str], expected: list[str],
         vdd: float = simulate.VDD) -> dict[str, float]:
    """Delay (s) of every single-input change that switches an output: from
    the input's 50 % to the output's 50 %, first occurrence of each arc."""
    found: dict[str, float] = {}
    for k in range(1, len(vectors)):
        prev, cur = vectors[k - 1], vectors[k]
        changed = [j for j in range(len(cur)) if cur[j] != prev[j]]
        if len(changed) != 1:
            continue
        pin = stim.inputs[changed[0]]
        t_in = k * stim.period + stim.ramp() / 2
        for o, (a, b) in zip(stim.outputs, zip(expected[k - 1], expected[k])):
            if a == b or "x" in (a, b):
                continue
            name = f"{pin}->{o} {'rise' if b == '1' else 'fall'}"
            if name in found:
                continue
            t_out = waves.crossing(o, vdd / 2, t_in - stim.ramp(), rising=(b == "1"))
            if t_out is not None and t_out < (k + 1) * stim.period:
                found[name] = t_out - t_in
    return found


def energy_per_cycle(netlist: Path, cell: str, stim: Stimulus, cycle: list[str], corner: str,
                     workdir: Path, vdd: float = simulate.VDD) -> float:
    """Energy (J) of one full cycle (e.g. 00, 11, back to 00): what the supply
    gives the cell and its load, plus what drivers spend charging the inputs
    (vdd times the charge each input source delivers while it is high)."""
    vectors = cycle + cycle + cycle[:1]        # settle one cycle, measure the second
    w = stim.run(netlist, cell, vectors, corner, workdir, vdd)
    t0, t1 = len(cycle) * stim.period, 2 * len(cycle) * stim.period
    e = -vdd * w.integral("vsupply", t0, t1)
    for j, pin in enumerate(stim.inputs):
        for k in range(len(cycle), 2 * len(cycle)):
            if vectors[k][j] == "1":
                e += vdd * max(0.0, -w.integral(f"v{pin.lower()}", k * stim.period, (k + 1) * stim.period))
    return e
