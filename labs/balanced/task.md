# Lab 2: balanced NAND2 and NOR2 completion detectors

Draw, as a Python module that writes Magic Tcl, one of two cells in the IHP
SG13G2 130 nm kit, for the 1.2 V `sg13_lv_nmos`/`sg13_lv_pmos` devices:

| cell | function | schematic | model |
|---|---|---|---|
| `pc_nand2b` | `Y = !(A & B)` | `cells/nand2b/nand2b.cdl` | `cells/nand2b/nand2b.v` |
| `pc_nor2b`  | `Y = !(A \| B)` | `cells/nor2b/nor2b.cdl` | `cells/nor2b/nor2b.v` |

## Why balanced
A completion detector must not care which input arrived last. In a plain
NAND2 the stack is `Y - A - n - B - VSS`: when A switches last, Y moves at
once; when B switches last it must also move the stack node n, so it is
slower. The delay then depends on the data, which is what a quasi-delay-
insensitive or self-timed design is trying to avoid.

The balanced cell cuts the series stack in the middle and draws it twice,
mirrored: `Y - A - n1 - B - VSS` in parallel with `Y - B - n2 - A - VSS`
(for the NOR, the PMOS stack between `VDD` and `Y`). Each input is next to
Y in one half and next to the rail in the other, so both inputs see the same
circuit. The two inner nodes n1 and n2 are separate nets: joining them
would make it a plain stack again. Balance in the schematic is the start;
the layout must keep it: the same diffusion, the same gate wiring, the same
coupling to Y for A as for B.

## What you hand in
A Python file with a function `layout() -> str` that returns the Tcl. Start
from `template.py`. The Tcl must `load pc_nand2b` or `load pc_nor2b` first
(`tcl.Script` does): that choice tells the grader which cell you drew.
Pins on Metal1: `A`, `B` (input), `Y` (output), `VDD`, `VSS` (rails), exactly these.
The row is the one of Lab 1 (`tcl.row_frame()`): width in 0.48 um sites.

## How it is graded
`practicecell grade balanced your_file.py --json report.json`

| stage | passes when |
|---|---|
| build | your module runs within 30 s in the sandbox and Magic draws `pc_nand2b` or `pc_nor2b` with the five pins |
| drc | the kit's `run_drc.py --no_density` reports zero errors |
| lvs | the kit's KLayout LVS matches your layout to the cell's schematic; the plain-stack schematic `labs/balanced/nand2_stack.cdl` (`nor2_stack.cdl`) is also accepted, and the report says which one matched |
| extract | Magic extracts R and C |
| function_tt, function_ss | the extracted netlist matches the Verilog model at `mos_tt` 25 C and `mos_ss` 125 C, 1.2 V |
| delay | the slowest arc at ss is within the limit in `bands.toml` |
| energy | energy per cycle (both inputs up, both down) at tt, with 5 fF on Y, falls in a band of `bands.toml` |
| skew | the delay from A and from B to Y, both edges, at tt and ss, on your cell and on the kit's `sg13g2_nand2_1` (`sg13g2_nor2_1`) with the same bench; your skew `|tA - tB|` over the kit's falls in a band of `bands.toml` |

The skew bench switches each input both ways while the other input holds Y
sensitive, from the same history (the sequence is `delay_sequence` in
`lab.toml`). The report shows your cell and the kit cell side by side: area,
the four delays and the skew at tt and ss, energy per cycle.

The grade is the worse of the energy and skew letters when every stage
passes, else F. Exit code: 0 pass, 1 graded fail, 2 the submission could not be graded.
`practicecell grade balanced --reference` grades both reference cells.
