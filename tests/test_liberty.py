"""Liberty of the reference cells: committed files are what the characterisation
writes, a table entry re-simulated from scratch agrees, OpenSTA reads every
file beside the kit's and times a path through each arc, and the checker
names a damaged table."""
import functools
import re
import subprocess

import pytest

from practicecell import cells, characterise, kit, liberty

NAMES = cells.names()


@pytest.fixture(scope="module")
def regenerated():
    """regenerated(name): Liberty text per path, from the cache or a fresh characterisation."""
    return functools.cache(liberty.regenerate)


@pytest.mark.parametrize("name", NAMES)
def test_committed_liberty_equals_regenerated(name, regenerated):
    texts = regenerated(name)
    for corner in liberty.CORNERS:
        p = liberty.path(name, corner)
        assert p.exists(), f"{p} is not committed; run liberty.write_all()"
        assert p.read_text() == texts[p], f"{p} differs from a regeneration; run liberty.write_all()"


@pytest.mark.parametrize("name", NAMES)
def test_one_arc_resimulated_from_scratch_lands_within_10_percent(name):
    # The test's choice: at the slow corner, the last delay table of the file,
    # at an inner point (second slew, third load) rather than a table corner.
    lib = liberty.path(name, "slow_1p08V_125C")
    delays = [e for e in liberty.entries(lib) if e.table.startswith("cell_")]
    e = delays[-1]
    chosen = liberty.Entry(e.out, e.related, e.when, e.table, 1, 2)
    assert liberty.check(lib, name, [chosen]) == []


def _netlist(name: str) -> tuple[str, characterise.Spec]:
    """Kit buffers drive our inputs, our outputs drive kit inverters."""
    sp = characterise.spec(name)
    ins, outs = [p.lower() for p in sp.inputs], [p.lower() for p in sp.outputs]
    lines = [f"module top ({', '.join(ins + [o + '_y' for o in outs])});",
             f"  input {', '.join(ins)};", f"  output {', '.join(o + '_y' for o in outs)};",
             f"  wire {', '.join([i + '_b' for i in ins] + outs)};"]
    lines += [f"  sg13g2_buf_1 buf_{i} (.A({i}), .X({i}_b));" for i in ins]
    conn = [f".{p}({p.lower()}_b)" for p in sp.inputs] + [f".{p}({p.lower()})" for p in sp.outputs]
    lines.append(f"  {sp.cell} dut ({', '.join(conn)});")
    lines += [f"  sg13g2_inv_1 inv_{o} (.A({o}), .Y({o}_y));" for o in outs]
    return "\n".join(lines + ["endmodule"]) + "\n", sp


@pytest.mark.parametrize("name", NAMES)
@pytest.mark.parametrize("corner", list(liberty.CORNERS))
def test_opensta_reads_ours_beside_the_kit_and_times_every_arc(name, corner, tmp_path):
    verilog, sp = _netlist(name)
    (tmp_path / "top.v").write_text(verilog)
    tcl = [f"read_liberty {kit.liberty(corner)}", f"read_liberty {liberty.path(name, corner)}",
           "read_verilog top.v", "link_design top", "create_clock -name clk -period 20",
           "set_input_delay 0 -clock clk [all_inputs]", "set_output_delay 0 -clock clk [all_outputs]"]
    for a in sp.arcs:
        edge = "rise" if a.rise_in else "fall"
        tcl.append(f"puts \"ARC {a.key}\"")
        tcl.append(f"report_checks -{edge}_from {a.pin.lower()} -through dut/{a.out} "
                   f"-to {a.out.lower()}_y -format full")
    (tmp_path / "run.tcl").write_text("\n".join(tcl) + "\n")
    p = subprocess.run(["sta", "-no_splash", "-exit", "run.tcl"], cwd=tmp_path,
                       capture_output=True, text=True, timeout=120)
    log = p.stdout + p.stderr
    assert p.returncode == 0, log
    bad = [l for l in log.splitlines() if re.match(r"\s*(Warning|Error)", l)]
    assert not bad, "\n".join(bad)
    reports = log.split("ARC ")[1:]
    assert len(reports) == len(sp.arcs)
    for a, rep in zip(sp.arcs, reports):
        assert rep.startswith(a.key)
        edge = "\\^" if a.rise_out else "v"
        m = re.search(rf"^\s*([\d.]+)\s+[\d.]+\s+{edge} dut/{a.out} \({sp.cell}\)", rep, re.M)
        assert m, f"no path through {a.key} at {corner}:\n{rep}"
        assert float(m.group(1)) > 0


def _halve_first(lib_text: str, table: str) -> str:
    """The text with every value of the first `table` group halved."""
    start = lib_text.index(f"{table} (")
    vstart = lib_text.index("values (", start)
    vend = lib_text.index(");", vstart)
    block = re.sub(r"\d+\.?\d*(?:e-?\d+)?", lambda m: f"{float(m.group()) / 2:.4g}",
                   lib_text[vstart:vend])
    return lib_text[:vstart] + block + lib_text[vend:]


@pytest.mark.parametrize("name", NAMES)
def test_a_halved_delay_table_is_caught_and_named(name, tmp_path):
    lib = liberty.path(name, "typ_1p20V_25C")
    table = next(e.table for e in liberty.entries(lib) if e.table.startswith("cell_"))
    damaged = tmp_path / lib.name
    damaged.write_text(_halve_first(lib.read_text(), table))
    hit = next(e for e in liberty.entries(damaged) if e.table == table and (e.i, e.j) == (0, 0))
    assert liberty.check(lib, name, [hit]) == []
    problems = liberty.check(damaged, name, [hit])
    assert len(problems) == 1, problems
    why = problems[0]
    cell = characterise.spec(name).cell
    for part in (cell, f"{hit.related}->{hit.out}", f"{table}[0][0]", "Liberty", "simulated"):
        assert part in why, why
    assert re.search(r"off by -(4[5-9]|5[0-5])\.\d %", why), why


def test_characterising_three_corners_takes_at_most_3x_the_raw_simulations():
    """From scratch, c2 at three corners against its ngspice decks run back to back."""
    wall, raw = characterise.timing("c2", liberty.corners())
    print(f"characterisation {wall:.1f} s, raw ngspice back to back {raw:.1f} s")
    assert wall <= 3 * raw
