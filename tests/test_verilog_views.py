"""Each cell's Verilog model carries a specify block from its typical Liberty,
and Icarus simulates it with those delays."""
import subprocess

import pytest

from practicecell import cells, liberty, specify
from practicecell.lab import ROOT


@pytest.mark.parametrize("name", cells.names())
def test_specify_block_is_the_typical_liberty(name):
    text = (ROOT / "cells" / name / f"{name}.v").read_text()
    assert specify.block(liberty.path(name, specify.CORNER)) in text


@pytest.mark.parametrize("name", cells.names())
def test_icarus_applies_the_specify_delays(name, tmp_path):
    """Drive every path's input through the model's covering walk and check
    that the output moves exactly the specified delay after the input."""
    gen = cells.generator(name)
    inputs = [p for p, d in gen.PINS.items() if d == "input"]
    outputs = [p for p, d in gen.PINS.items() if d == "output"]
    paths = specify.delays(liberty.path(name, specify.CORNER))
    from practicecell import verilog
    model = verilog.Model(ROOT / "cells" / name / f"{name}.v", gen.CELL, inputs, outputs)
    seq = verilog.covering_sequence(model, ["0" * len(inputs)])
    lines = [f"reg [{len(inputs) - 1}:0] v;", f"wire {', '.join(outputs)};",
             f"{gen.CELL} dut ({', '.join(f'.{p}(v[{len(inputs) - 1 - k}])' for k, p in enumerate(inputs))}, "
             f"{', '.join(f'.{o}({o})' for o in outputs)});",
             "initial begin"]
    lines += [f"  v = {len(inputs)}'b{s}; #10;" for s in seq]
    lines += ["  $finish;", "end"]
    lines += [f"always @({o}) $display(\"{o} %b %t\", {o}, $realtime);" for o in outputs]
    lines += [f"always @(v) $display(\"v %b %t\", v, $realtime);"]
    tb = tmp_path / "tb.v"
    tb.write_text("`timescale 1ns/1ps\nmodule tb;\n" + "\n".join(lines) + "\nendmodule\n")
    subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", tmp_path / "sim",
                    ROOT / "cells" / name / f"{name}.v", tb], check=True)
    out = subprocess.run(["vvp", "-n", tmp_path / "sim"], capture_output=True, text=True, check=True).stdout
    events = [l.split() for l in out.splitlines() if l.split()[:1] and l.split()[0] in ["v"] + outputs]
    checked = 0
    for k in range(1, len(events)):
        kind, value, t = events[k][0], events[k][1], float(events[k][2]) / 1000
        prev = events[k - 1]
        if kind in outputs and prev[0] == "v" and "x" not in value and k >= 2:
            before = next(e for e in reversed(events[:k - 1]) if e[0] == "v")
            changed = [inputs[j] for j in range(len(inputs)) if before[1][j] != prev[1][j]]
            if len(changed) != 1 or (changed[0], kind) not in paths:
                continue
            rise, fall = paths[(changed[0], kind)]
            want = rise if value == "1" else fall
            assert t - float(prev[2]) / 1000 == pytest.approx(want, abs=0.0015), (changed, kind)
            checked += 1
    assert checked > 0
