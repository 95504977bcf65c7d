# pc_c2

pc_c2: two-input Muller C-element with a weak keeper.

![layout](pc_c2_layout.png)

## Function

From the Verilog model (`c2.v`), every input change from every reachable state:

| A | B | Q before | Q after |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 0 |
| 0 | 1 | 0 | 0 |
| 0 | 1 | 1 | 1 |
| 1 | 0 | 0 | 0 |
| 1 | 0 | 1 | 1 |
| 1 | 1 | 0 | 1 |
| 1 | 1 | 1 | 1 |

## Pins

| pin | direction | capacitance at typ (fF) |
|---|---|---|
| A | input | 1.44 |
| B | input | 1.51 |
| Q | output | - |
| VDD | inout | - |
| VSS | inout | - |

Area 12.70 um2 (3.36 x 3.78 um).

## Corners

Delays at 40 ps input slew and 5 fF load, from our Liberty tables (slowest over the `when` conditions); leakage averaged over the states.

| corner | A->Q rise/fall (ps) | B->Q rise/fall (ps) | leakage (pW) | energy/cycle (fJ) |
|---|---|---|---|---|
| typ_1p20V_25C (mos_tt, 1.2 V) | 139.3 / 195.9 | 136.5 / 194.0 | 133.4 | 27.44 |
| slow_1p08V_125C (mos_ss, 1.08 V) | 215.9 / 290.7 | 212.4 / 288.9 | 427.4 | 21.30 |
| fast_1p32V_m40C (mos_ff, 1.32 V) | 96.2 / 129.9 | 93.3 / 127.2 | 322.0 | 34.18 |

Energy per cycle 00 -> 11 -> 00 with 5 fF on the output: supply plus input charge (lab `celement`).

## Views

- `c2.cdl` hand-written schematic; `c2.v` Verilog model with a specify block from the typical Liberty; `pc_c2.lef`; `pc_c2_<corner>.lib` for typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C.
- State is modelled in Liberty with a `statetable` and `state_function` on the output, which OpenSTA reads and times.
- Compared with the same function from kit cells (sg13g2_and2_1, sg13g2_or2_1, sg13g2_a21o_1): `reports/celement_vs_kit.md`.

## Waveform

![waveform](pc_c2_wave.png)
