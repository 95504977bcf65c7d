# Lab 1: a C-element with a weak keeper

Draw, as a Python module that writes Magic Tcl, a two-input Muller C-element
in the IHP SG13G2 130 nm kit, for the 1.2 V `sg13_lv_nmos`/`sg13_lv_pmos` devices.

## Function
`Q` goes high when `A` and `B` are both high, low when both are low, and holds
its value while they differ. The specification is the Verilog model
`cells/c2/c2.v`; the grader drives your extracted netlist and the model with
the same sequence, every input change from every state.

The usual circuit: a series stack (PMOS A, B to VDD; NMOS A, B to VSS) drives
a state node X, an inverter drives `Q` from X, and a weak inverter from `Q`
back onto X keeps the state while the inputs differ. The keeper must lose to
both stacks at every corner; the PMOS stack is the weaker one.

## What you hand in
A Python file with a function `layout() -> str` that returns the Tcl. Start
from `template.py`. The Tcl must `load pc_c2` first (`tcl.Script` does).
Pins on Metal1: `A`, `B` (input), `Q` (output), `VDD`, `VSS` (rails), exactly these.

## The row
The cell sits in a 3.78 um row that abuts the kit's `sg13g2_stdcell`: width in
0.48 um sites, Metal1 rails VDD on top and VSS at the bottom, NWell and pSD
edges where the kit's cells have them, the substrate and NWell tied by the tap
rows under the rails. `tcl.row_frame()` draws all of that from `kit.row()`,
which is measured from the kit's `sg13g2_inv_1`. Magic makes pSD from your
pdiff; the build then adds the kit's pSD band over the PMOS half (1.76 to
3.60 um, as in the kit), so keep P+ diffusion inside it and N+ outside.

## How it is graded
`practicecell grade celement your_file.py --json report.json`

| stage | passes when |
|---|---|
| build | your module runs within 30 s in the sandbox and Magic draws `pc_c2` with the five pins |
| drc | the kit's `run_drc.py --no_density` reports zero errors (each rule is named with a count and a coordinate) |
| lvs | the kit's KLayout LVS matches your layout to `cells/c2/c2.cdl` (nets and devices that differ are named) |
| extract | Magic extracts R and C |
| function_tt, function_ss | the extracted netlist matches the Verilog model at `mos_tt` 25 C and `mos_ss` 125 C, 1.2 V |
| delay | the slowest arc at ss is within the limit in `bands.toml` |
| energy | energy per cycle (both inputs up, both down) at tt, with 5 fF on Q, falls in a band of `bands.toml` |

The grade is the energy band's letter when every stage passes, else F.
Exit code: 0 pass, 1 graded fail, 2 the submission could not be graded.

LVS compares against the reference schematic, so a passing layout has its
devices and sizes; what you win on is layout: diffusion sharing, wire lengths
and the parasitics that cost energy.
