# Lab 3a: an asymmetric C-element

Draw, as a Python module that writes Magic Tcl, an asymmetric C-element in the
IHP SG13G2 130 nm kit, for the 1.2 V `sg13_lv_nmos`/`sg13_lv_pmos` devices.

## Function
`A` is a *plus* input: it takes part only in the rising transition of `Q`.
`B` is the *common* input: it takes part in both.

- `Q` rises when `A` and `B` are both high;
- `Q` falls when `B` falls, whatever `A`;
- otherwise `Q` holds (in particular `A` falling alone never moves `Q`).

That is `Q = A.B + Q.B`. The specification is the Verilog model
`cells/ac2/ac2.v`; the grader drives your extracted netlist and the model with
the same sequence: every input change, single or simultaneous, from every
state the model can reach.

Elements like this one appear in asynchronous control where one signal may
only enable an event and another both enables and resets it.

## The circuit of the reference
A state node X (= !Q) and an inverter driving `Q` from it, as in Lab 1. The
reference has no weak keeper: X is driven by a complementary gate of `A`,
`B` and the fed-back `Q`:

- pull-down (X low, Q high): `B` in series with `A` || `Q`;
- pull-up (X high, Q low): `B` in parallel with `A` in series with `Q`.

No transistor ever fights another, so no charge is lost to contention: in
Lab 1 the keeper fight costs a noticeable share of the energy per cycle. The
hand-written schematic `cells/ac2/ac2.cdl` gives the devices and their sizes;
LVS compares your layout with it, so your devices must be these.

## What you hand in
A Python file with a function `layout() -> str` that returns the Tcl. Start
from `template.py`. The Tcl must `load pc_ac2` first (`tcl.Script` does).
Pins on Metal1: `A`, `B` (input), `Q` (output), `VDD`, `VSS` (rails), exactly
these. Metal1 is the only routing layer: the gates' poly can carry a signal
under a Metal1 wire.

## The row
The cell sits in a 3.78 um row that abuts the kit's `sg13g2_stdcell`: width in
0.48 um sites, Metal1 rails VDD on top and VSS at the bottom, NWell and pSD
edges where the kit's cells have them, the substrate and NWell tied by the tap
rows under the rails. `tcl.row_frame()` draws all of that from `kit.row()`.
The build adds the kit's pSD band over the PMOS half (1.76 to 3.60 um), so
keep P+ diffusion inside it and N+ outside.

## How it is graded
`practicecell grade asymmetric your_file.py --json report.json`

| stage | passes when |
|---|---|
| build | your module runs within 30 s in the sandbox and Magic draws `pc_ac2` with the five pins |
| drc | the kit's `run_drc.py --no_density` reports zero errors (each rule is named with a count and a coordinate) |
| lvs | the kit's KLayout LVS matches your layout to `cells/ac2/ac2.cdl` |
| extract | Magic extracts R and C |
| function_tt, function_ss | the extracted netlist matches the Verilog model at `mos_tt` 25 C and `mos_ss` 125 C, 1.2 V; a mismatch names the step and the whole sequence up to it |
| delay | the slowest arc at ss (A->Q rise, B->Q rise, B->Q fall) is within the limit in `bands.toml` |
| energy | energy per cycle (A and B up, then both down) at tt, with 5 fF on Q, falls in a band of `bands.toml` |

The grade is the energy band's letter when every stage passes, else F.
Exit code: 0 pass, 1 graded fail, 2 the submission could not be graded.

Swapping the roles of `A` and `B` gives a circuit that works in its own right,
`Q = A.B + Q.A`, and is the most common mistake: LVS names the two pins, and
the function stages give the first step where the two functions differ.
