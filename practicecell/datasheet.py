"""One page per reference cell: cells/<name>/datasheet.md with a picture of
the layout (KLayout, the kit's layer colours) and one of a simulated waveform.
Every figure is read from the committed views or simulated here."""
from __future__ import annotations

from pathlib import Path

from . import bench, cells, compare, extract, kit, lab, liberty, simulate, specify, verilog
from .lab import ROOT

CORNERS = {"typ_1p20V_25C": ("tt", 1.2), "slow_1p08V_125C": ("ss", 1.08), "fast_1p32V_m40C": ("ff", 1.32)}


def lab_of(cell: str) -> lab.Lab | None:
    for name in lab.names():
        for L in lab.load_all(name):
            if L.cell == cell:
                return L
    return None


def render_layout(gds: Path, png: Path) -> None:
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(kit.kit_file("libs.tech/klayout/tech/sg13g2.lyp")))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(str(png), 600, 680)


def render_waves(waves: simulate.Waves, pins: list[str], title: str, png: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(len(pins), 1, sharex=True, figsize=(8, 1.1 * len(pins) + 0.8))
    t = [x * 1e9 for x in waves.time]
    for ax, p in zip(axes, pins):
        ax.plot(t, waves.v[p], lw=1)
        ax.set_ylabel(p, rotation=0, labelpad=14)
        ax.set_ylim(-0.1, 1.4)
        ax.set_yticks([0, 1.2])
    axes[-1].set_xlabel("time (ns)")
    axes[0].set_title(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(png, dpi=90, metadata={"Software": None})
    plt.close(fig)


def function_rows(model: verilog.Model, seq: list[str], exp: list[str], inputs, outputs) -> list[str]:
    """Rows `inputs | outputs before -> after` for every step of the covering walk, once each."""
    rows, seen = [], set()
    for k in range(1, len(seq)):
        key = (seq[k], exp[k - 1], exp[k])
        if key in seen or "x" in exp[k - 1]:
            continue
        seen.add(key)
        rows.append(f"| {' | '.join(seq[k])} | {' '.join(exp[k - 1])} | {' '.join(exp[k])} |")
    return sorted(rows)


def write(name: str) -> Path:
    gen = cells.generator(name)
    folder = ROOT / "cells" / name
    work = ROOT / "build" / "datasheet" / name
    gds = cells.build_cell(name, work / "gds")
    render_layout(gds, folder / f"{gen.CELL}_layout.png")
    inputs = [p for p, d in gen.PINS.items() if d == "input"]
    outputs = [p for p, d in gen.PINS.items() if d == "output"]
    model = verilog.Model(folder / f"{name}.v", gen.CELL, inputs, outputs)
    L = lab_of(gen.CELL)
    start = L.start if L else [inputs and "0" * len(inputs)]
    seq = verilog.covering_sequence(model, start)
    exp = model.run(seq)
    libs = {c: liberty.parse(liberty.path(name, c).read_text()) for c in CORNERS}
    typ = libs["typ_1p20V_25C"].find("cell")[0]
    u = liberty.units(libs["typ_1p20V_25C"])
    stateful = bool(typ.find("statetable"))

    lines = [f"# {gen.CELL}", "", (gen.__doc__ or "").strip().splitlines()[0], "",
             f"![layout]({gen.CELL}_layout.png)", "",
             "## Function", "", "From the Verilog model (`" + f"{name}.v`), every input change "
             "from every reachable state:", "",
             f"| {' | '.join(inputs)} | {' '.join(outputs)} before | {' '.join(outputs)} after |",
             "|" + "---|" * (len(inputs) + 2)] + function_rows(model, seq, exp, inputs, outputs)
    lines += ["", "## Pins", "", "| pin | direction | capacitance at typ (fF) |", "|---|---|---|"]
    for p, d in gen.PINS.items():
        caps = [g for g in typ.find("pin", p)]
        cap = f"{float(caps[0].value('capacitance')) * u['cap'] * 1e15:.2f}" if d == "input" and caps else "-"
        lines.append(f"| {p} | {d} | {cap} |")
    area = float(typ.value("area"))
    lines += ["", f"Area {area:.2f} um2 ({area / kit.row().height:.2f} x {kit.row().height} um).", ""]

    lines += ["## Corners", "", f"Delays at {specify.SLEW_S * 1e12:g} ps input slew and "
              f"{specify.LOAD_F * 1e15:g} fF load, from our Liberty tables (slowest over the `when` "
              "conditions); leakage averaged over the states.", ""]
    arcs = list(specify.delays(liberty.path(name, "typ_1p20V_25C")))
    head = ["corner"] + [f"{a}->{o} rise/fall (ps)" for a, o in arcs] + ["leakage (pW)"]
    if L:
        head.append("energy/cycle (fJ)")
    lines += ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    pex = extract.run(gds, gen.CELL, work / "pex")
    net = simulate.post_layout(pex, work / f"{gen.CELL}.post.spice")
    for c, (sim, vdd) in CORNERS.items():
        d = specify.delays(liberty.path(name, c))
        cl = libs[c].find("cell")[0]
        leak = float(cl.value("cell_leakage_power")) * liberty.units(libs[c])["leakage"] * 1e12
        row = [f"{c} (mos_{sim}, {vdd} V)"] + [f"{d[k][0] * 1e3:.1f} / {d[k][1] * 1e3:.1f}" for k in arcs]
        row.append(f"{leak:.1f}")
        if L:
            e = bench.energy_per_cycle(net, gen.CELL, L.stimulus, L.energy_cycle, sim,
                                       work / f"energy_{sim}", vdd)
            row.append(f"{e * 1e15:.2f}")
        lines.append("| " + " | ".join(row) + " |")
    if L:
        st = L.stimulus
        lines += ["", f"Energy per cycle {' -> '.join(L.energy_cycle)} -> {L.energy_cycle[0]} with "
                  f"{st.load * 1e15:g} fF on the output: supply plus input charge (lab `{L.name}`)."]
    lines += ["", "## Views", "",
              f"- `{name}.cdl` hand-written schematic; `{name}.v` Verilog model with a specify block "
              "from the typical Liberty; `" + f"{gen.CELL}.lef`; `{gen.CELL}_<corner>.lib` for "
              + ", ".join(CORNERS) + ".",
              "- State is modelled in Liberty with a `statetable` and `state_function` on the output, "
              "which OpenSTA reads and times." if stateful else
              "- Combinational: Liberty `function` on the output."]
    if L and (L.kit_netlist or L.kit_cell):
        kc = L.kit_cell or ", ".join(l.split()[-1] for l in L.kit_netlist.strip().splitlines())
        lines.append(f"- Compared with the same function from kit cells ({kc}): "
                     f"`reports/{L.name}_vs_kit.md`.")

    st = L.stimulus if L else bench.Stimulus(inputs, outputs)
    w = st.run(net, gen.CELL, seq, "tt", work / "wave_tt")
    render_waves(w, inputs + outputs, f"{gen.CELL}, extracted, mos_tt 1.2 V: the function walk",
                 folder / f"{gen.CELL}_wave.png")
    lines += ["", "## Waveform", "", f"![waveform]({gen.CELL}_wave.png)", ""]
    out = folder / "datasheet.md"
    out.write_text("\n".join(lines))
    return out


def write_all(names: list[str] | None = None) -> list[Path]:
    return [write(n) for n in names or cells.names()]
