# Lab 3b: a C-element with active-low reset

Draw, as a Python module that writes Magic Tcl, a two-input Muller C-element
with an active-low reset `RN` in the IHP SG13G2 130 nm kit, for the 1.2 V
`sg13_lv_nmos`/`sg13_lv_pmos` devices.

## Function
- `RN` low forces `Q` low, whatever `A` and `B`, from any state (also from a
  held `Q = 1` with `A` and `B` still high);
- with `RN` high, `Q` goes high when `A` and `B` are both high, low when both
  are low, and holds while they differ.

That is `Q = RN.(A.B + Q.(A + B))`. The specification is the Verilog model
`cells/c2rn/c2rn.v`; the grader drives your extracted netlist and the model
with the same sequence: every change of `A`, `B` and `RN`, single or
simultaneous, from every state the model can reach, so reset is asserted and
released in every state.

## The circuit of the reference
A state node X (= !Q) and an inverter driving `Q` from it. A weak keeper (Lab
1) would fight the reset transistor on every reset, and it fights the inputs
on every transition; the reference has none. X is driven by a complementary
gate, the majority of `A`, `B` and the fed-back `Q`:

- pull-down: `A` in series with (`B` || `Q`), in parallel with `B` in series
  with `Q`, all in series with an NMOS `RN` at the VSS end;
- pull-up: the same network of PMOS, in parallel with a PMOS `RN` from VDD.

With `RN` low the series NMOS cuts every path that could hold X low and the
PMOS `RN` pulls X high: reset costs one charge of X and `Q`, with no crowbar
current. The hand-written schematic `cells/c2rn/c2rn.cdl` gives the devices
and their sizes; LVS compares your layout with it.

## What you hand in
A Python file with a function `layout() -> str` that returns the Tcl. Start
from `template.py`. The Tcl must `load pc_c2rn` first (`tcl.Script` does).
Pins on Metal1: `A`, `B`, `RN` (input), `Q` (output), `VDD`, `VSS` (rails),
exactly these. Metal1 is the only routing layer: the gates' poly can carry a
signal under a Metal1 wire, and there is room for tracks below the NMOS and
above the PMOS strip as well as between them.

## The row
The cell sits in a 3.78 um row that abuts the kit's `sg13g2_stdcell`: width in
0.48 um sites, Metal1 rails VDD on top and VSS at the bottom, NWell and pSD
edges where the kit's cells have them, the substrate and NWell tied by the tap
rows under the rails. `tcl.row_frame()` draws all of that from `kit.row()`.
The build adds the kit's pSD band over the PMOS half (1.76 to 3.60 um), so
keep P+ diffusion inside it and N+ outside.

## How it is graded
`practicecell grade resetc your_file.py --json report.json`

| stage | passes when |
|---|---|
| build | your module runs within 30 s in the sandbox and Magic draws `pc_c2rn` with the six pins |
| drc | the kit's `run_drc.py --no_density` reports zero errors (each rule is named with a count and a coordinate) |
| lvs | the kit's KLayout LVS matches your layout to `cells/c2rn/c2rn.cdl` |
| extract | Magic extracts R and C |
| function_tt, function_ss | the extracted netlist matches the Verilog model at `mos_tt` 25 C and `mos_ss` 125 C, 1.2 V; a mismatch names the step, the inputs and the whole sequence up to it |
| delay | the slowest arc at ss (A, B and RN to Q, rise and fall) is within the limit in `bands.toml` |
| energy | energy per cycle with `RN` high (A and B up, then both down) at tt, with 5 fF on Q, falls in a band of `bands.toml` |

The grade is the energy band's letter when every stage passes, else F.
Exit code: 0 pass, 1 graded fail, 2 the submission could not be graded.
