# pc_nor2b

pc_nor2b: balanced two-input NOR (Y = !(A + B)), for completion detection.

![layout](pc_nor2b_layout.png)

## Function

From the Verilog model (`nor2b.v`), every input change from every reachable state:

| A | B | Y before | Y after |
|---|---|---|---|
| 0 | 0 | 0 | 1 |
| 0 | 1 | 0 | 0 |
| 0 | 1 | 1 | 0 |
| 1 | 0 | 0 | 0 |
| 1 | 0 | 1 | 0 |
| 1 | 1 | 0 | 0 |
| 1 | 1 | 1 | 0 |

## Pins

| pin | direction | capacitance at typ (fF) |
|---|---|---|
| A | input | 4.23 |
| B | input | 4.45 |
| Y | output | - |
| VDD | inout | - |
| VSS | inout | - |

Area 10.89 um2 (2.88 x 3.78 um).

## Corners

Delays at 40 ps input slew and 5 fF load, from our Liberty tables (slowest over the `when` conditions); leakage averaged over the states.

| corner | A->Y rise/fall (ps) | B->Y rise/fall (ps) | leakage (pW) | energy/cycle (fJ) |
|---|---|---|---|---|
| typ_1p20V_25C (mos_tt, 1.2 V) | 72.0 / 39.5 | 72.9 / 39.9 | 52.7 | 25.04 |
| slow_1p08V_125C (mos_ss, 1.08 V) | 109.5 / 59.1 | 111.0 / 59.8 | 380.4 | 20.32 |
| fast_1p32V_m40C (mos_ff, 1.32 V) | 47.3 / 28.7 | 47.8 / 28.9 | 63.0 | 30.40 |

Energy per cycle 00 -> 11 -> 00 with 5 fF on the output: supply plus input charge (lab `balanced`).

## Views

- `nor2b.cdl` hand-written schematic; `nor2b.v` Verilog model with a specify block from the typical Liberty; `pc_nor2b.lef`; `pc_nor2b_<corner>.lib` for typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C.
- Combinational: Liberty `function` on the output.
- Compared with the same function from kit cells (sg13g2_nor2_1): `reports/balanced_vs_kit.md`.

## Waveform

![waveform](pc_nor2b_wave.png)
