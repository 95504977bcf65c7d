# pc_c2rn

pc_c2rn: two-input Muller C-element with active-low reset RN.

![layout](pc_c2rn_layout.png)

## Function

From the Verilog model (`c2rn.v`), every input change from every reachable state:

| A | B | RN | Q before | Q after |
|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 0 |
| 0 | 0 | 0 | 1 | 0 |
| 0 | 0 | 1 | 0 | 0 |
| 0 | 0 | 1 | 1 | 0 |
| 0 | 1 | 0 | 0 | 0 |
| 0 | 1 | 0 | 1 | 0 |
| 0 | 1 | 1 | 0 | 0 |
| 0 | 1 | 1 | 1 | 1 |
| 1 | 0 | 0 | 0 | 0 |
| 1 | 0 | 0 | 1 | 0 |
| 1 | 0 | 1 | 0 | 0 |
| 1 | 0 | 1 | 1 | 1 |
| 1 | 1 | 0 | 0 | 0 |
| 1 | 1 | 0 | 1 | 0 |
| 1 | 1 | 1 | 0 | 1 |
| 1 | 1 | 1 | 1 | 1 |

## Pins

| pin | direction | capacitance at typ (fF) |
|---|---|---|
| A | input | 0.97 |
| B | input | 2.23 |
| RN | input | 1.28 |
| Q | output | - |
| VDD | inout | - |
| VSS | inout | - |

Area 18.14 um2 (4.80 x 3.78 um).

## Corners

Delays at 40 ps input slew and 5 fF load, from our Liberty tables (slowest over the `when` conditions); leakage averaged over the states.

| corner | A->Q rise/fall (ps) | B->Q rise/fall (ps) | RN->Q rise/fall (ps) | leakage (pW) | energy/cycle (fJ) |
|---|---|---|---|---|---|
| typ_1p20V_25C (mos_tt, 1.2 V) | 214.9 / 189.4 | 230.4 / 200.7 | 240.0 / 177.3 | 11.2 | 20.94 |
| slow_1p08V_125C (mos_ss, 1.08 V) | 380.8 / 334.1 | 407.5 / 355.6 | 421.9 / 299.3 | 78.1 | 16.90 |
| fast_1p32V_m40C (mos_ff, 1.32 V) | 148.2 / 122.5 | 158.3 / 129.5 | 165.5 / 123.9 | 16.9 | 25.54 |

Energy per cycle 001 -> 111 -> 001 with 5 fF on the output: supply plus input charge (lab `resetc`).

## Views

- `c2rn.cdl` hand-written schematic; `c2rn.v` Verilog model with a specify block from the typical Liberty; `pc_c2rn.lef`; `pc_c2rn_<corner>.lib` for typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C.
- State is modelled in Liberty with a `statetable` and `state_function` on the output, which OpenSTA reads and times.
- Compared with the same function from kit cells (sg13g2_and2_1, sg13g2_and2_1, sg13g2_and2_1, sg13g2_or2_1, sg13g2_a21o_1): `reports/resetc_vs_kit.md`.

## Waveform

![waveform](pc_c2rn_wave.png)
