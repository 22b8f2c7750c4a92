# Comparison with the kit's cells

Each ti cell is compared with its counterpart in the kit's sg13g2_stdcell library. Both are characterised by tilesieve.char on the netlists that signoff extract writes from their layouts, with the same benches, corners and models, so each ratio of ti over kit compares the two cells and not two characterisations. The kit cells have datasheets of the project's own in kit/, and their Liberty is written to build/kit/lib. The kit's own Liberty is given beside them for reference, and its ratio to the project's figure of the same kit cell is marked † where the two differ by more than 10%. Delays, output slews and energies are interpolated from the tables at an input slew of 0.1 ns and a load of 0.004 pF (4 fF). The internal energy of a combinational cell is the mean of rise_power and fall_power. Clock-to-Q is the rising_edge arc from the clock pin to Q, which for a latch is the arc from its enable. Setup and hold are those of the data pin of the ff or latch group against the clock, taken at that slew on both pins, and rise and fall name the data edge. The clock energy is the clock pin's rise_power plus fall_power with the data steady, the mean of the data and stored value at 1 and at 0, each from the internal_power group whose when holds in that state, or the group without a when where none does. The clock cost per cycle adds to it the energy that the clock's driver draws to charge the pin, the supply voltage squared times the clock pin's rise_capacitance. The internal energy per cycle is that of one clock cycle in which the data and the outputs toggle, the mean of storing 1 and storing 0: the data pin's group while the clock is low, the clock pin's rising edge, each output's group related to the clock for its own edge, and the clock pin's falling edge, each picked by the state in which its edge comes. The leakage is cell_leakage_power. sg13g2_dfrbp_1 has inputs besides its clock and data, so its datasheet holds RESET_B high and ti_dfq_ppc_1 is compared with it as a plain D flip-flop or latch, where no clear or preset acts. The arcs from those inputs and their recovery, removal and pulse-width checks are left out, its leakage is the mean of the leakage_power groups with RESET_B high, and the kit's own Liberty is read at the same levels. sg13g2_dfrbp_1 has the outputs Q, Q_N. The project's characterisation loads each with the same capacitance at every table point and shares the energy of a clock edge that switches them equally between their internal_power groups, and a line under each table gives how each Liberty shares that edge. The LEF size is compared by its area.

## tt (ti_typ_1p20V_25C.lib and kit_typ_1p20V_25C.lib, with sg13g2_stdcell_typ_1p20V_25C.lib for reference)

| ti cell | kit cell | figure | unit | ti | kit | ti/kit | kit Liberty | kit Liberty/kit |
|---|---|---|---|---:|---:|---:|---:|---:|
| ti_inv_1 | sg13g2_inv_1 | area | µm² | 4.234 | 5.443 | 0.78 | 5.443 | 1.00 |
|  |  | LEF size | µm | 1.44 × 2.94 | 1.44 × 3.78 | 0.78 | 1.44 × 3.78 | 1.00 |
|  |  | delay rise | ps | 60.86 | 56.44 | 1.08 | 52.12 | 0.92 |
|  |  | delay fall | ps | 57.94 | 53.81 | 1.08 | 50.76 | 0.94 |
|  |  | output slew rise | ps | 42.82 | 40.16 | 1.07 | 40.75 | 1.01 |
|  |  | output slew fall | ps | 36.16 | 33.81 | 1.07 | 34.18 | 1.01 |
|  |  | input capacitance | fF | 2.492 | 3.093 | 0.81 | 2.867 | 0.93 |
|  |  | internal energy | fJ | 1.303 | 1.622 | 0.80 | 1.514 | 0.93 |
|  |  | leakage | pW | 46.48 | 58 | 0.80 | 63 | 1.09 |
| ti_buf_1 | sg13g2_buf_1 | area | µm² | 7.056 | 7.258 | 0.97 | 7.258 | 1.00 |
|  |  | LEF size | µm | 2.4 × 2.94 | 1.92 × 3.78 | 0.97 | 1.92 × 3.78 | 1.00 |
|  |  | delay rise | ps | 101 | 88.19 | 1.15 | 92.77 | 1.05 |
|  |  | delay fall | ps | 106.1 | 90.2 | 1.18 | 93.95 | 1.04 |
|  |  | output slew rise | ps | 32.01 | 27.95 | 1.14 | 29.83 | 1.07 |
|  |  | output slew fall | ps | 29 | 24.92 | 1.16 | 25.7 | 1.03 |
|  |  | input capacitance | fF | 1.659 | 2.637 | 0.63 | 2.263 | 0.86 † |
|  |  | internal energy | fJ | 4.136 | 5.554 | 0.74 | 5.462 | 0.98 |
|  |  | leakage | pW | 68.42 | 100.9 | 0.68 | 110.3 | 1.09 |
| ti_dlhq_ppc_1 | sg13g2_dlhq_1 | area | µm² | 16.93 | 30.84 | 0.55 | 30.84 | 1.00 |
|  |  | LEF size | µm | 5.76 × 2.94 | 8.16 × 3.78 | 0.55 | 8.16 × 3.78 | 1.00 |
|  |  | clock-to-Q rise | ps | 158.9 | 202.6 | 0.78 | 194.1 | 0.96 |
|  |  | clock-to-Q fall | ps | 190.9 | 215.4 | 0.89 | 203.5 | 0.94 |
|  |  | output slew rise | ps | 64.58 | 29.01 | 2.23 | 28.7 | 0.99 |
|  |  | output slew fall | ps | 67.51 | 25.33 | 2.67 | 24.27 | 0.96 |
|  |  | setup rise | ps | 177.6 | 116.7 | 1.52 | 118.3 | 1.01 |
|  |  | setup fall | ps | 151.2 | 36.87 | 4.10 | 44.66 | 1.21 † |
|  |  | hold rise | ps | -133.1 | -105.5 | 1.26 | -108.6 | 1.03 |
|  |  | hold fall | ps | -102.8 | -27.31 | 3.76 | -35.56 | 1.30 † |
|  |  | input capacitance (D) | fF | 1.618 | 2.684 | 0.60 | 2.283 | 0.85 † |
|  |  | clock capacitance | fF | 3.682 | 2.906 | 1.27 | 2.283 | 0.79 † |
|  |  | clock energy | fJ | 3.818 | 18.83 | 0.20 | 22.93 | 1.22 † |
|  |  | clock cost per cycle | fJ | 9.121 | 23.02 | 0.40 | 26.64 | 1.16 † |
|  |  | internal energy per cycle | fJ | 12.07 | 36.91 | 0.33 | 39.36 | 1.07 |
|  |  | leakage | pW | 118 | 334.2 | 0.35 | 368.5 | 1.10 † |
| ti_dfq_ppc_1 | sg13g2_dfrbp_1 | area | µm² | 28.22 | 52.62 | 0.54 | 52.62 | 1.00 |
|  |  | LEF size | µm | 9.6 × 2.94 | 13.92 × 3.78 | 0.54 | 13.92 × 3.78 | 1.00 |
|  |  | clock-to-Q rise | ps | 252.3 | 200.7 | 1.26 | 236.8 | 1.18 † |
|  |  | clock-to-Q fall | ps | 188 | 201 | 0.94 | 218.1 | 1.09 |
|  |  | output slew rise | ps | 52.97 | 28.63 | 1.85 | 31.23 | 1.09 |
|  |  | output slew fall | ps | 45.11 | 23.58 | 1.91 | 24.38 | 1.03 |
|  |  | setup rise | ps | 94.08 | 164.5 | 0.57 | 126.3 | 0.77 † |
|  |  | setup fall | ps | 191.9 | 148.1 | 1.30 | 123.6 | 0.83 † |
|  |  | hold rise | ps | -27.02 | -26.33 | 1.03 | -69.31 | 2.63 † |
|  |  | hold fall | ps | -135.1 | -40.75 | 3.32 | -41.15 | 1.01 |
|  |  | input capacitance (D) | fF | 1.543 | 2.054 | 0.75 | 1.55 | 0.75 † |
|  |  | clock capacitance | fF | 6.955 | 3.319 | 2.10 | 2.796 | 0.84 † |
|  |  | clock energy | fJ | 8.413 | 21.49 | 0.39 | 25.94 | 1.21 † |
|  |  | clock cost per cycle | fJ | 18.43 | 26.26 | 0.70 | 30.22 | 1.15 † |
|  |  | internal energy per cycle | fJ | 23.65 | 52.54 | 0.45 | 90.23 | 1.72 † |
|  |  | leakage | pW | 168.3 | 545.6 | 0.31 | 606.3 | 1.11 † |

On a storing edge of sg13g2_dfrbp_1, the mean of storing 1 and storing 0, the groups of Q and Q_N related to the clock hold 8.812 and 8.812 fJ in the project's characterisation, 17.62 fJ in all, and 32.32 and 32.33 fJ in the kit's own Liberty. The internal energy per cycle adds the groups of every output in both.

## ss (ti_slow_1p08V_125C.lib and kit_slow_1p08V_125C.lib, with sg13g2_stdcell_slow_1p08V_125C.lib for reference)

| ti cell | kit cell | figure | unit | ti | kit | ti/kit | kit Liberty | kit Liberty/kit |
|---|---|---|---|---:|---:|---:|---:|---:|
| ti_inv_1 | sg13g2_inv_1 | area | µm² | 4.234 | 5.443 | 0.78 | 5.443 | 1.00 |
|  |  | LEF size | µm | 1.44 × 2.94 | 1.44 × 3.78 | 0.78 | 1.44 × 3.78 | 1.00 |
|  |  | delay rise | ps | 80.17 | 74.86 | 1.07 | 72.02 | 0.96 |
|  |  | delay fall | ps | 76.79 | 71.39 | 1.08 | 70.02 | 0.98 |
|  |  | output slew rise | ps | 51.41 | 47.51 | 1.08 | 52.41 | 1.10 † |
|  |  | output slew fall | ps | 44.08 | 40.71 | 1.08 | 45.58 | 1.12 † |
|  |  | input capacitance | fF | 2.398 | 2.977 | 0.81 | 2.703 | 0.91 |
|  |  | internal energy | fJ | 1.092 | 1.333 | 0.82 | 1.216 | 0.91 |
|  |  | leakage | pW | 240.8 | 303.5 | 0.79 | 306.5 | 1.01 |
| ti_buf_1 | sg13g2_buf_1 | area | µm² | 7.056 | 7.258 | 0.97 | 7.258 | 1.00 |
|  |  | LEF size | µm | 2.4 × 2.94 | 1.92 × 3.78 | 0.97 | 1.92 × 3.78 | 1.00 |
|  |  | delay rise | ps | 142 | 122.1 | 1.16 | 130.4 | 1.07 |
|  |  | delay fall | ps | 147.9 | 124.9 | 1.18 | 130.6 | 1.05 |
|  |  | output slew rise | ps | 49.37 | 42.01 | 1.18 | 43.94 | 1.05 |
|  |  | output slew fall | ps | 46.37 | 38.16 | 1.22 | 39.08 | 1.02 |
|  |  | input capacitance | fF | 1.61 | 2.55 | 0.63 | 2.115 | 0.83 † |
|  |  | internal energy | fJ | 3.401 | 4.537 | 0.75 | 4.389 | 0.97 |
|  |  | leakage | pW | 351.1 | 525.8 | 0.67 | 531.7 | 1.01 |
| ti_dlhq_ppc_1 | sg13g2_dlhq_1 | area | µm² | 16.93 | 30.84 | 0.55 | 30.84 | 1.00 |
|  |  | LEF size | µm | 5.76 × 2.94 | 8.16 × 3.78 | 0.55 | 8.16 × 3.78 | 1.00 |
|  |  | clock-to-Q rise | ps | 242.4 | 305.8 | 0.79 | 288.6 | 0.94 |
|  |  | clock-to-Q fall | ps | 292.9 | 327.4 | 0.89 | 305.9 | 0.93 |
|  |  | output slew rise | ps | 103.9 | 44.88 | 2.32 | 44.56 | 0.99 |
|  |  | output slew fall | ps | 110.6 | 40.65 | 2.72 | 38.82 | 0.95 |
|  |  | setup rise | ps | 245.1 | 173.5 | 1.41 | 179.8 | 1.04 |
|  |  | setup fall | ps | 225.4 | 65.72 | 3.43 | 74.2 | 1.13 † |
|  |  | hold rise | ps | -187.1 | -160.1 | 1.17 | -164.7 | 1.03 |
|  |  | hold fall | ps | -148.9 | -48.8 | 3.05 | -60.18 | 1.23 † |
|  |  | input capacitance (D) | fF | 1.569 | 2.594 | 0.60 | 2.133 | 0.82 † |
|  |  | clock capacitance | fF | 3.606 | 2.802 | 1.29 | 2.129 | 0.76 † |
|  |  | clock energy | fJ | 3.129 | 15.29 | 0.20 | 19.03 | 1.24 † |
|  |  | clock cost per cycle | fJ | 7.335 | 18.56 | 0.40 | 21.85 | 1.18 † |
|  |  | internal energy per cycle | fJ | 9.814 | 29.85 | 0.33 | 31.43 | 1.05 |
|  |  | leakage | pW | 633.2 | 1679 | 0.38 | 1701 | 1.01 |
| ti_dfq_ppc_1 | sg13g2_dfrbp_1 | area | µm² | 28.22 | 52.62 | 0.54 | 52.62 | 1.00 |
|  |  | LEF size | µm | 9.6 × 2.94 | 13.92 × 3.78 | 0.54 | 13.92 × 3.78 | 1.00 |
|  |  | clock-to-Q rise | ps | 393.9 | 299.4 | 1.32 | 351.2 | 1.17 † |
|  |  | clock-to-Q fall | ps | 290.4 | 304.1 | 0.96 | 326.6 | 1.07 |
|  |  | output slew rise | ps | 83.48 | 44.34 | 1.88 | 48.17 | 1.09 |
|  |  | output slew fall | ps | 75.04 | 38.12 | 1.97 | 39.38 | 1.03 |
|  |  | setup rise | ps | 150.9 | 274.7 | 0.55 | 205.9 | 0.75 † |
|  |  | setup fall | ps | 285.3 | 244.6 | 1.17 | 191.7 | 0.78 † |
|  |  | hold rise | ps | -35.52 | -21.29 | 1.67 | -109.7 | 5.15 † |
|  |  | hold fall | ps | -184 | -51.64 | 3.56 | -55.71 | 1.08 |
|  |  | input capacitance (D) | fF | 1.494 | 1.997 | 0.75 | 1.463 | 0.73 † |
|  |  | clock capacitance | fF | 6.855 | 3.199 | 2.14 | 2.614 | 0.82 † |
|  |  | clock energy | fJ | 7.003 | 17.36 | 0.40 | 21.33 | 1.23 † |
|  |  | clock cost per cycle | fJ | 15 | 21.09 | 0.71 | 24.58 | 1.17 † |
|  |  | internal energy per cycle | fJ | 19.43 | 42.45 | 0.46 | 72.55 | 1.71 † |
|  |  | leakage | pW | 926.2 | 2783 | 0.33 | 2823 | 1.01 |

On a storing edge of sg13g2_dfrbp_1, the mean of storing 1 and storing 0, the groups of Q and Q_N related to the clock hold 7.099 and 7.099 fJ in the project's characterisation, 14.2 fJ in all, and 25.72 and 25.73 fJ in the kit's own Liberty. The internal energy per cycle adds the groups of every output in both.

Made by make compare on commit f9ecaf1, 2026-12-21.
