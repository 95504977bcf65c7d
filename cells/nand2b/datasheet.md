# pc_nand2b

pc_nand2b: balanced two-input NAND (Y = !(A.B)), for completion detection.

![layout](pc_nand2b_layout.png)

## Function

From the Verilog model (`nand2b.v`), every input change from every reachable state:

| A | B | Y before | Y after |
|---|---|---|---|
| 0 | 0 | 0 | 1 |
| 0 | 0 | 1 | 1 |
| 0 | 1 | 0 | 1 |
| 0 | 1 | 1 | 1 |
| 1 | 0 | 0 | 1 |
| 1 | 0 | 1 | 1 |
| 1 | 1 | 1 | 0 |

## Pins

| pin | direction | capacitance at typ (fF) |
|---|---|---|
| A | input | 3.68 |
| B | input | 3.67 |
| Y | output | - |
| VDD | inout | - |
| VSS | inout | - |

Area 10.89 um2 (2.88 x 3.78 um).

## Corners

Delays at 40 ps input slew and 5 fF load, from our Liberty tables (slowest over the `when` conditions); leakage averaged over the states.

| corner | A->Y rise/fall (ps) | B->Y rise/fall (ps) | leakage (pW) | energy/cycle (fJ) |
|---|---|---|---|---|
| typ_1p20V_25C (mos_tt, 1.2 V) | 43.7 / 59.2 | 43.9 / 59.5 | 55.7 | 24.70 |
| slow_1p08V_125C (mos_ss, 1.08 V) | 62.9 / 93.3 | 63.4 / 94.0 | 289.7 | 20.06 |
| fast_1p32V_m40C (mos_ff, 1.32 V) | 30.4 / 41.6 | 30.6 / 41.8 | 76.2 | 29.95 |

Energy per cycle 00 -> 11 -> 00 with 5 fF on the output: supply plus input charge (lab `balanced`).

## Views

- `nand2b.cdl` hand-written schematic; `nand2b.v` Verilog model with a specify block from the typical Liberty; `pc_nand2b.lef`; `pc_nand2b_<corner>.lib` for typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C.
- Combinational: Liberty `function` on the output.
- Compared with the same function from kit cells (sg13g2_nand2_1): `reports/balanced_vs_kit.md`.

## Waveform

![waveform](pc_nand2b_wave.png)
