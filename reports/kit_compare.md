# Comparison with the kit's cells

Each ti cell is compared with its counterpart in the kit's sg13g2_stdcell library, every figure read from each library's own Liberty and LEF files, and the ratio is ti over kit. Delays, output slews and energies are interpolated from the tables at an input slew of 0.1 ns and a load of 0.004 pF (4 fF). The internal energy is the mean of rise_power and fall_power. Clock-to-Q is the rising_edge arc from the clock pin to Q, which for a latch is the arc from its enable. Setup and hold are those of the data pin of the ff or latch group against the clock, taken at that slew on both pins, and rise and fall name the data edge. The clock energy is the clock pin's rise_power plus fall_power, from its internal_power group without a when condition, or the mean of its conditional groups where it has none. The leakage is cell_leakage_power. sg13g2_dfrbp_1 has inputs besides its clock and data, so ti_dfq_ppc_1 is compared with it as a plain D flip-flop or latch with RESET_B high, where no clear or preset acts: the arcs from those inputs and their recovery, removal and pulse-width checks are left out, and its leakage is the mean of the leakage_power groups with RESET_B high. The LEF size is compared by its area.

## tt (ti_typ_1p20V_25C.lib against sg13g2_stdcell_typ_1p20V_25C.lib)

| ti cell | kit cell | figure | unit | ti | kit | ti/kit |
|---|---|---|---|---:|---:|---:|
| ti_inv_1 | sg13g2_inv_1 | area | µm² | 4.234 | 5.443 | 0.78 |
|  |  | LEF size | µm | 1.44 × 2.94 | 1.44 × 3.78 | 0.78 |
|  |  | delay rise | ps | 60.86 | 52.12 | 1.17 |
|  |  | delay fall | ps | 57.94 | 50.76 | 1.14 |
|  |  | output slew rise | ps | 42.82 | 40.75 | 1.05 |
|  |  | output slew fall | ps | 36.16 | 34.18 | 1.06 |
|  |  | input capacitance | fF | 2.492 | 2.867 | 0.87 |
|  |  | internal energy | fJ | 1.303 | 1.514 | 0.86 |
|  |  | leakage | pW | 46.48 | 63 | 0.74 |
| ti_buf_1 | sg13g2_buf_1 | area | µm² | 7.056 | 7.258 | 0.97 |
|  |  | LEF size | µm | 2.4 × 2.94 | 1.92 × 3.78 | 0.97 |
|  |  | delay rise | ps | 101 | 92.77 | 1.09 |
|  |  | delay fall | ps | 106.1 | 93.95 | 1.13 |
|  |  | output slew rise | ps | 32.01 | 29.83 | 1.07 |
|  |  | output slew fall | ps | 29 | 25.7 | 1.13 |
|  |  | input capacitance | fF | 1.659 | 2.263 | 0.73 |
|  |  | internal energy | fJ | 4.136 | 5.462 | 0.76 |
|  |  | leakage | pW | 68.42 | 110.3 | 0.62 |
| ti_dlhq_ppc_1 | sg13g2_dlhq_1 | area | µm² | 14.11 | 30.84 | 0.46 |
|  |  | LEF size | µm | 4.8 × 2.94 | 8.16 × 3.78 | 0.46 |
|  |  | clock-to-Q rise | ps | 149.9 | 194.1 | 0.77 |
|  |  | clock-to-Q fall | ps | 178.8 | 203.5 | 0.88 |
|  |  | output slew rise | ps | 70.03 | 28.7 | 2.44 |
|  |  | output slew fall | ps | 65.19 | 24.27 | 2.69 |
|  |  | setup rise | ps | 160.4 | 118.3 | 1.36 |
|  |  | setup fall | ps | 130 | 44.66 | 2.91 |
|  |  | hold rise | ps | -122.7 | -108.6 | 1.13 |
|  |  | hold fall | ps | -89.96 | -35.56 | 2.53 |
|  |  | input capacitance (D) | fF | 1.618 | 2.283 | 0.71 |
|  |  | clock capacitance | fF | 3.682 | 2.283 | 1.61 |
|  |  | clock energy | fJ | 3.815 | 22.93 | 0.17 |
|  |  | leakage | pW | 96.07 | 368.5 | 0.26 |
| ti_dfq_ppc_1 | sg13g2_dfrbp_1 | area | µm² | 28.22 | 52.62 | 0.54 |
|  |  | LEF size | µm | 9.6 × 2.94 | 13.92 × 3.78 | 0.54 |
|  |  | clock-to-Q rise | ps | 252.3 | 236.8 | 1.07 |
|  |  | clock-to-Q fall | ps | 188 | 218.1 | 0.86 |
|  |  | output slew rise | ps | 52.97 | 31.23 | 1.70 |
|  |  | output slew fall | ps | 45.11 | 24.38 | 1.85 |
|  |  | setup rise | ps | 94.08 | 126.3 | 0.74 |
|  |  | setup fall | ps | 191.9 | 123.6 | 1.55 |
|  |  | hold rise | ps | -27.02 | -69.31 | 0.39 |
|  |  | hold fall | ps | -135.1 | -41.15 | 3.28 |
|  |  | input capacitance (D) | fF | 1.543 | 1.55 | 1.00 |
|  |  | clock capacitance | fF | 6.955 | 2.796 | 2.49 |
|  |  | clock energy | fJ | 8.413 | 31.02 | 0.27 |
|  |  | leakage | pW | 168.3 | 606.3 | 0.28 |

## ss (ti_slow_1p08V_125C.lib against sg13g2_stdcell_slow_1p08V_125C.lib)

| ti cell | kit cell | figure | unit | ti | kit | ti/kit |
|---|---|---|---|---:|---:|---:|
| ti_inv_1 | sg13g2_inv_1 | area | µm² | 4.234 | 5.443 | 0.78 |
|  |  | LEF size | µm | 1.44 × 2.94 | 1.44 × 3.78 | 0.78 |
|  |  | delay rise | ps | 80.17 | 72.02 | 1.11 |
|  |  | delay fall | ps | 76.79 | 70.02 | 1.10 |
|  |  | output slew rise | ps | 51.41 | 52.41 | 0.98 |
|  |  | output slew fall | ps | 44.08 | 45.58 | 0.97 |
|  |  | input capacitance | fF | 2.398 | 2.703 | 0.89 |
|  |  | internal energy | fJ | 1.092 | 1.216 | 0.90 |
|  |  | leakage | pW | 240.8 | 306.5 | 0.79 |
| ti_buf_1 | sg13g2_buf_1 | area | µm² | 7.056 | 7.258 | 0.97 |
|  |  | LEF size | µm | 2.4 × 2.94 | 1.92 × 3.78 | 0.97 |
|  |  | delay rise | ps | 142 | 130.4 | 1.09 |
|  |  | delay fall | ps | 147.9 | 130.6 | 1.13 |
|  |  | output slew rise | ps | 49.37 | 43.94 | 1.12 |
|  |  | output slew fall | ps | 46.37 | 39.08 | 1.19 |
|  |  | input capacitance | fF | 1.61 | 2.115 | 0.76 |
|  |  | internal energy | fJ | 3.401 | 4.389 | 0.77 |
|  |  | leakage | pW | 351.1 | 531.7 | 0.66 |
| ti_dlhq_ppc_1 | sg13g2_dlhq_1 | area | µm² | 14.11 | 30.84 | 0.46 |
|  |  | LEF size | µm | 4.8 × 2.94 | 8.16 × 3.78 | 0.46 |
|  |  | clock-to-Q rise | ps | 225.9 | 288.6 | 0.78 |
|  |  | clock-to-Q fall | ps | 273.6 | 305.9 | 0.89 |
|  |  | output slew rise | ps | 110.2 | 44.56 | 2.47 |
|  |  | output slew fall | ps | 107.4 | 38.82 | 2.77 |
|  |  | setup rise | ps | 217.3 | 179.8 | 1.21 |
|  |  | setup fall | ps | 192.8 | 74.2 | 2.60 |
|  |  | hold rise | ps | -172.7 | -164.7 | 1.05 |
|  |  | hold fall | ps | -130.6 | -60.18 | 2.17 |
|  |  | input capacitance (D) | fF | 1.569 | 2.133 | 0.74 |
|  |  | clock capacitance | fF | 3.606 | 2.129 | 1.69 |
|  |  | clock energy | fJ | 3.124 | 19.03 | 0.16 |
|  |  | leakage | pW | 522.8 | 1701 | 0.31 |
| ti_dfq_ppc_1 | sg13g2_dfrbp_1 | area | µm² | 28.22 | 52.62 | 0.54 |
|  |  | LEF size | µm | 9.6 × 2.94 | 13.92 × 3.78 | 0.54 |
|  |  | clock-to-Q rise | ps | 393.9 | 351.2 | 1.12 |
|  |  | clock-to-Q fall | ps | 290.4 | 326.6 | 0.89 |
|  |  | output slew rise | ps | 83.48 | 48.17 | 1.73 |
|  |  | output slew fall | ps | 75.04 | 39.38 | 1.91 |
|  |  | setup rise | ps | 150.9 | 205.9 | 0.73 |
|  |  | setup fall | ps | 285.3 | 191.7 | 1.49 |
|  |  | hold rise | ps | -35.52 | -109.7 | 0.32 |
|  |  | hold fall | ps | -184 | -55.71 | 3.30 |
|  |  | input capacitance (D) | fF | 1.494 | 1.463 | 1.02 |
|  |  | clock capacitance | fF | 6.855 | 2.614 | 2.62 |
|  |  | clock energy | fJ | 7.003 | 24.95 | 0.28 |
|  |  | leakage | pW | 926.2 | 2823 | 0.33 |

Made by python -m tilesieve.char.compare on commit 35a745a, 2026-12-21.
