# Comparison with the kit's cells

Each ti cell is compared with its counterpart in the kit's sg13g2_stdcell library, every figure read from each library's own Liberty and LEF files, and the ratio is ti over kit. Delays, output slews and energies are interpolated from the tables at an input slew of 0.1 ns and a load of 0.004 pF (4 fF). The internal energy is the mean of rise_power and fall_power. The LEF size is compared by its area.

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

Made by python -m tilesieve.char.compare on commit 440eaa6, 2026-12-20.
