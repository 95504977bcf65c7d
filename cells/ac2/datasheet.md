# pc_ac2

pc_ac2: asymmetric C-element, plus input A and common input B.

![layout](pc_ac2_layout.png)

## Function

From the Verilog model (`ac2.v`), every input change from every reachable state:

| A | B | Q before | Q after |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 0 |
| 0 | 1 | 0 | 0 |
| 0 | 1 | 1 | 1 |
| 1 | 0 | 0 | 0 |
| 1 | 0 | 1 | 0 |
| 1 | 1 | 0 | 1 |
| 1 | 1 | 1 | 1 |

## Pins

| pin | direction | capacitance at typ (fF) |
|---|---|---|
| A | input | 0.93 |
| B | input | 0.94 |
| Q | output | - |
| VDD | inout | - |
| VSS | inout | - |

Area 12.70 um2 (3.36 x 3.78 um).

## Corners

Delays at 40 ps input slew and 5 fF load, from our Liberty tables (slowest over the `when` conditions); leakage averaged over the states.

| corner | A->Q rise/fall (ps) | B->Q rise/fall (ps) | leakage (pW) | energy/cycle (fJ) |
|---|---|---|---|---|
| typ_1p20V_25C (mos_tt, 1.2 V) | 149.9 / 0.0 | 142.1 / 110.0 | 9.3 | 14.77 |
| slow_1p08V_125C (mos_ss, 1.08 V) | 261.4 / 0.0 | 248.9 / 183.4 | 71.4 | 11.97 |
| fast_1p32V_m40C (mos_ff, 1.32 V) | 103.9 / 0.0 | 99.0 / 75.2 | 11.9 | 17.97 |

Energy per cycle 00 -> 11 -> 00 with 5 fF on the output: supply plus input charge (lab `asymmetric`).

## Views

- `ac2.cdl` hand-written schematic; `ac2.v` Verilog model with a specify block from the typical Liberty; `pc_ac2.lef`; `pc_ac2_<corner>.lib` for typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C.
- State is modelled in Liberty with a `statetable` and `state_function` on the output, which OpenSTA reads and times.
- Compared with the same function from kit cells (sg13g2_o21ai_1, sg13g2_inv_1): `reports/asymmetric_vs_kit.md`.

## Waveform

![waveform](pc_ac2_wave.png)
