"""The Verilog model is the specification: Icarus runs it on input sequences,
and the state graph it defines gives the sequences every bench must pass."""
from __future__ import annotations

import re
import subprocess
import tempfile
from collections import deque
from itertools import product
from pathlib import Path


# The specify block between these markers is generated (practicecell.specify);
# the rest of a model is hand-written.
SPECIFY_BEGIN = "  // specify: from the typical Liberty (practicecell views)"
SPECIFY_END = "  // specify: end"


def behaviour(text: str) -> str:
    """A model's text without its generated specify block."""
    return re.sub(re.escape(SPECIFY_BEGIN) + r".*?" + re.escape(SPECIFY_END) + r"\n?", "", text, flags=re.S)


class ModelError(RuntimeError):
    pass


class Model:
    """A compiled Verilog model of one cell, driven one input vector per step."""

    def __init__(self, source: Path, module: str, inputs: list[str], outputs: list[str],
                 settle_ns: float = 10.0):
        self.inputs, self.outputs = inputs, outputs
        self._dir = Path(tempfile.mkdtemp(prefix=f"model_{module}_"))
        ports = ", ".join(f".{p}({p})" for p in inputs + outputs)
        tb = f"""`timescale 1ns/1ps
module tb;
  reg [{len(inputs) - 1}:0] vec [0:4095];
  integer n, k;
  reg {', '.join(inputs)};
  wire {', '.join(outputs)};
  {module} dut ({ports});
  initial begin
    if (!$value$plusargs("n=%d", n)) n = 0;
    $readmemb("seq.mem", vec);
    for (k = 0; k < n; k = k + 1) begin
      {{{', '.join(inputs)}}} = vec[k];
      #{settle_ns};
      $display("%b", {{{', '.join(outputs)}}});
    end
    $finish;
  end
endmodule
"""
        (self._dir / "tb.v").write_text(tb)
        p = subprocess.run(["iverilog", "-g2012", "-o", "model.vvp", str(source.resolve()), "tb.v"],
                           cwd=self._dir, capture_output=True, text=True)
        if p.returncode:
            raise ModelError(f"iverilog could not compile {source}:\n{p.stderr[-800:]}")

    def run(self, vectors: list[str]) -> list[str]:
        """Outputs (one bit string per step) after each input vector."""
        (self._dir / "seq.mem").write_text("\n".join(vectors) + "\n")
        p = subprocess.run(["vvp", "-n", "model.vvp", f"+n={len(vectors)}"],
                           cwd=self._dir, capture_output=True, text=True, timeout=60)
        lines = [l.strip() for l in p.stdout.splitlines()
                 if l.strip() and set(l.strip()) <= set("01xz")]
        if len(lines) != len(vectors):
            raise ModelError(f"model printed {len(lines)} steps for {len(vectors)}:\n{p.stdout[-500:]}")
        return lines


def covering_sequence(model: Model, start: list[str]) -> list[str]:
    """Input vectors that make every input change from every reachable state.

    A state is (outputs, inputs) after a step.  From each state every other
    input vector is one edge; the walk takes each edge at least once."""
    width = len(model.inputs)
    vectors = ["".join(b) for b in product("01", repeat=width)]
    first = model.run(start)
    root = (first[-1], start[-1])
    prefix = {root: list(start)}
    edges: dict[tuple, dict[str, tuple]] = {}
    todo = deque([root])
    while todo:
        state = todo.popleft()
        edges[state] = {}
        for v in vectors:
            if v == state[1]:
                continue
            out = model.run(prefix[state] + [v])[-1]
            nxt = (out, v)
            edges[state][v] = nxt
            if nxt not in prefix:
                prefix[nxt] = prefix[state] + [v]
                todo.append(nxt)
    seq, state = list(start), root
    unused = {(s, v) for s, e in edges.items() for v in e}
    while unused:
        path = _path_to_unused(edges, state, unused)
        for v in path:
            unused.discard((state, v))
            state = edges[state][v]
            seq.append(v)
    return seq


def _path_to_unused(edges, state, unused) -> list[str]:
    """Shortest list of vectors from `state` that ends by taking an unused edge."""
    seen, todo = {state}, deque([(state, [])])
    while todo:
        s, path = todo.popleft()
        for v, nxt in edges[s].items():
            if (s, v) in unused:
                return path + [v]
            if nxt not in seen:
                seen.add(nxt)
                todo.append((nxt, path + [v]))
    raise ModelError("state graph has unused edges that cannot be reached")
