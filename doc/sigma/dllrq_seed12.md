# codrift mc dllrq_seed12

Command: `./target/release/codrift mc sg13g2_dllrq_1 --samples 200 --seed 12 --name dllrq_seed12 --jobs 8`

Sigma, interval, shift and bounds in ps; the shift is the mean's distance from the nominal value in standard errors. Delays and slews get the late and early factors (mu + 3 sigma) / mu and (mu - 3 sigma) / mu, constraints and pulse widths mu + 3 sigma and mu - 3 sigma. The mean check holds the mean within 4 standard errors plus 0.5 ps of the nominal value.

## sg13g2_dllrq_1

200 samples of base seed 12, mos_tt at 27 °C, models .lib cornerMOSlv.lib mos_tt_mismatch.

| arc | table | point | state | n | nominal | mean | sigma | 95% interval of sigma | skewness | shift | late | early | mean check |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dllrq_1/Q/D/combinational | cell_rise | (0.0966, 0.0234) | `GATE_N=0` | 200 | 281.59 ps | 281.87 ps | 3.940 ps | 3.588 to 4.370 ps | 0.41 | +0.98 | 1.0419 | 0.9581 | pass |
| sg13g2_dllrq_1/Q/D/combinational | rise_transition | (0.0966, 0.0234) | `GATE_N=0` | 200 | 104.72 ps | 104.72 ps | 2.415 ps | 2.199 to 2.678 ps | 0.21 | -0.03 | 1.0692 | 0.9308 | pass |
| sg13g2_dllrq_1/Q/D/combinational | cell_fall | (0.0966, 0.0234) | `GATE_N=0` | 200 | 243.69 ps | 243.35 ps | 3.390 ps | 3.087 to 3.759 ps | -0.07 | -1.44 | 1.0418 | 0.9582 | pass |
| sg13g2_dllrq_1/Q/D/combinational | fall_transition | (0.0966, 0.0234) | `GATE_N=0` | 200 | 78.84 ps | 78.78 ps | 2.220 ps | 2.022 to 2.462 ps | 0.31 | -0.38 | 1.0845 | 0.9155 | pass |
| sg13g2_dllrq_1/Q/GATE_N/falling_edge | cell_rise | (0.0966, 0.0234) | `D follows` | 200 | 300.81 ps | 300.77 ps | 3.715 ps | 3.384 to 4.120 ps | 0.24 | -0.17 | 1.0371 | 0.9629 | pass |
| sg13g2_dllrq_1/Q/GATE_N/falling_edge | rise_transition | (0.0966, 0.0234) | `D follows` | 200 | 104.77 ps | 104.75 ps | 2.409 ps | 2.194 to 2.672 ps | 0.21 | -0.09 | 1.0690 | 0.9310 | pass |
| sg13g2_dllrq_1/Q/GATE_N/falling_edge | cell_fall | (0.0966, 0.0234) | `D follows` | 200 | 242.00 ps | 241.35 ps | 3.748 ps | 3.413 to 4.156 ps | -0.08 | -2.44 | 1.0466 | 0.9534 | pass |
| sg13g2_dllrq_1/Q/GATE_N/falling_edge | fall_transition | (0.0966, 0.0234) | `D follows` | 200 | 78.85 ps | 78.83 ps | 2.214 ps | 2.016 to 2.455 ps | 0.31 | -0.13 | 1.0843 | 0.9157 | pass |
| sg13g2_dllrq_1/Q/RESET_B/clear | cell_fall | (0.0966, 0.0234) | `GATE_N=1 D=0` | 200 | 155.98 ps | 156.05 ps | 2.936 ps | 2.674 to 3.256 ps | 0.06 | +0.36 | 1.0565 | 0.9435 | pass |
| sg13g2_dllrq_1/Q/RESET_B/clear | fall_transition | (0.0966, 0.0234) | `GATE_N=1 D=0` | 200 | 82.89 ps | 82.88 ps | 2.275 ps | 2.071 to 2.522 ps | 0.26 | -0.05 | 1.0823 | 0.9177 | pass |
| sg13g2_dllrq_1/Q/RESET_B/preset | cell_rise | (0.0966, 0.0234) | `GATE_N=0 D=1` | 200 | 175.87 ps | 176.16 ps | 3.360 ps | 3.060 to 3.726 ps | 0.34 | +1.21 | 1.0572 | 0.9428 | pass |
| sg13g2_dllrq_1/Q/RESET_B/preset | rise_transition | (0.0966, 0.0234) | `GATE_N=0 D=1` | 200 | 104.62 ps | 104.59 ps | 2.418 ps | 2.202 to 2.682 ps | 0.21 | -0.16 | 1.0694 | 0.9306 | pass |
| sg13g2_dllrq_1/D/GATE_N/setup_rising | rise_constraint | (0.0186, 0.0186) | `RESET_B=1` | 200 | 83.00 ps | 83.16 ps | 2.674 ps | 2.435 to 2.965 ps | 0.08 | +0.85 | 91.18 ps | 75.14 ps | pass |
| sg13g2_dllrq_1/D/GATE_N/setup_rising | fall_constraint | (0.0186, 0.0186) | `RESET_B=1` | 200 | 91.18 ps | 90.93 ps | 2.043 ps | 1.860 to 2.265 ps | -0.11 | -1.76 | 97.06 ps | 84.80 ps | pass |
| sg13g2_dllrq_1/D/GATE_N/hold_rising | rise_constraint | (0.0186, 0.0186) | `RESET_B=1` | 200 | -72.31 ps | -72.49 ps | 2.580 ps | 2.350 to 2.861 ps | -0.08 | -0.98 | -64.75 ps | -80.23 ps | pass |
| sg13g2_dllrq_1/D/GATE_N/hold_rising | fall_constraint | (0.0186, 0.0186) | `RESET_B=1` | 200 | -85.07 ps | -84.76 ps | 1.963 ps | 1.788 to 2.177 ps | 0.10 | +2.26 | -78.87 ps | -90.65 ps | pass |
| sg13g2_dllrq_1/RESET_B/GATE_N/recovery_rising | rise_constraint | (0.0186, 0.0186) | `D=1` | 200 | -20.84 ps | -20.55 ps | 2.049 ps | 1.866 to 2.272 ps | 0.14 | +2.01 | -14.40 ps | -26.70 ps | pass |
| sg13g2_dllrq_1/RESET_B/GATE_N/removal_rising | rise_constraint | (0.0186, 0.0186) | `D=1` | 200 | 38.83 ps | 38.63 ps | 2.004 ps | 1.825 to 2.222 ps | -0.02 | -1.44 | 44.64 ps | 32.61 ps | pass |
| sg13g2_dllrq_1/GATE_N/GATE_N/min_pulse_width | fall_constraint | (0.0186) | `D rises` | 200 | 94.64 ps | 94.60 ps | 2.799 ps | 2.549 to 3.104 ps | -0.05 | -0.18 | 103.00 ps | 86.20 ps | pass |
| sg13g2_dllrq_1/RESET_B/RESET_B/min_pulse_width | fall_constraint | (0.0186) | `GATE_N=1 D=0` | 200 | 77.01 ps | 77.22 ps | 1.949 ps | 1.775 to 2.161 ps | -0.02 | +1.52 | 83.06 ps | 71.37 ps | pass |

Samples measured by a second deck (noopiter), after a section of the first failed:

| sample | seed | first deck's failed figures | first failure | second deck's failed figures |
|---|---|---|---|---|
| 86 | 1200086 | 20 | the deck's log holds error lines (1 in the text of section 2, 1 in the text of section 6, 1 in the text of section 7, 6 in the text of section 8, 1 in the text of section 9, 7 in the text of section 10, 1 in the text of section 14, 7 in the text of section 15), which it cannot place in the section that printed them | 0 |


## Effort

| figure | value |
|---|---|
| decks | 220 |
| simulated | 0 |
| from the cache | 220 |
| failed | 0 |
| workers | 8 |
| wall time | 0.3 s |
| summed ngspice time | 0.0 s |
| ngspice time recorded with the cached decks | 2735.7 s |
