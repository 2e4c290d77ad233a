# codrift mc dllrq_seed11

Command: `./target/release/codrift mc sg13g2_dllrq_1 --samples 100 --seed 11 --name dllrq_seed11 --jobs 8`

Sigma, interval, shift and bounds in ps; the shift is the mean's distance from the nominal value in standard errors. Delays and slews get the late and early factors (mu + 3 sigma) / mu and (mu - 3 sigma) / mu, constraints and pulse widths mu + 3 sigma and mu - 3 sigma. The mean check holds the mean within 4 standard errors plus 0.5 ps of the nominal value.

## sg13g2_dllrq_1

100 samples of base seed 11, mos_tt at 27 °C, models .lib cornerMOSlv.lib mos_tt_mismatch.

| arc | table | point | state | n | nominal | mean | sigma | 95% interval of sigma | skewness | shift | late | early | mean check |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dllrq_1/Q/D/combinational | cell_rise | (0.0966, 0.0234) | `GATE_N=0` | 100 | 281.59 ps | 281.63 ps | 3.659 ps | 3.212 to 4.250 ps | -0.10 | +0.09 | 1.0390 | 0.9610 | pass |
| sg13g2_dllrq_1/Q/D/combinational | rise_transition | (0.0966, 0.0234) | `GATE_N=0` | 100 | 104.72 ps | 104.60 ps | 2.298 ps | 2.018 to 2.669 ps | 0.25 | -0.51 | 1.0659 | 0.9341 | pass |
| sg13g2_dllrq_1/Q/D/combinational | cell_fall | (0.0966, 0.0234) | `GATE_N=0` | 100 | 243.69 ps | 244.31 ps | 3.450 ps | 3.029 to 4.008 ps | -0.01 | +1.80 | 1.0424 | 0.9576 | pass |
| sg13g2_dllrq_1/Q/D/combinational | fall_transition | (0.0966, 0.0234) | `GATE_N=0` | 100 | 78.84 ps | 79.20 ps | 2.417 ps | 2.122 to 2.808 ps | 0.12 | +1.49 | 1.0916 | 0.9084 | pass |
| sg13g2_dllrq_1/Q/GATE_N/falling_edge | cell_rise | (0.0966, 0.0234) | `D follows` | 100 | 300.81 ps | 300.70 ps | 3.758 ps | 3.299 to 4.365 ps | 0.06 | -0.30 | 1.0375 | 0.9625 | pass |
| sg13g2_dllrq_1/Q/GATE_N/falling_edge | rise_transition | (0.0966, 0.0234) | `D follows` | 100 | 104.77 ps | 104.64 ps | 2.293 ps | 2.013 to 2.663 ps | 0.25 | -0.57 | 1.0657 | 0.9343 | pass |
| sg13g2_dllrq_1/Q/GATE_N/falling_edge | cell_fall | (0.0966, 0.0234) | `D follows` | 100 | 242.00 ps | 242.56 ps | 3.613 ps | 3.172 to 4.197 ps | -0.12 | +1.56 | 1.0447 | 0.9553 | pass |
| sg13g2_dllrq_1/Q/GATE_N/falling_edge | fall_transition | (0.0966, 0.0234) | `D follows` | 100 | 78.85 ps | 79.25 ps | 2.414 ps | 2.119 to 2.804 ps | 0.12 | +1.64 | 1.0914 | 0.9086 | pass |
| sg13g2_dllrq_1/Q/RESET_B/clear | cell_fall | (0.0966, 0.0234) | `GATE_N=1 D=0` | 100 | 155.98 ps | 156.26 ps | 3.224 ps | 2.830 to 3.745 ps | 0.04 | +0.88 | 1.0619 | 0.9381 | pass |
| sg13g2_dllrq_1/Q/RESET_B/clear | fall_transition | (0.0966, 0.0234) | `GATE_N=1 D=0` | 100 | 82.89 ps | 83.27 ps | 2.501 ps | 2.196 to 2.906 ps | 0.07 | +1.52 | 1.0901 | 0.9099 | pass |
| sg13g2_dllrq_1/Q/RESET_B/preset | cell_rise | (0.0966, 0.0234) | `GATE_N=0 D=1` | 100 | 175.87 ps | 175.87 ps | 3.114 ps | 2.734 to 3.618 ps | -0.25 | +0.01 | 1.0531 | 0.9469 | pass |
| sg13g2_dllrq_1/Q/RESET_B/preset | rise_transition | (0.0966, 0.0234) | `GATE_N=0 D=1` | 100 | 104.62 ps | 104.47 ps | 2.299 ps | 2.019 to 2.671 ps | 0.26 | -0.63 | 1.0660 | 0.9340 | pass |
| sg13g2_dllrq_1/D/GATE_N/setup_rising | rise_constraint | (0.0186, 0.0186) | `RESET_B=1` | 100 | 83.00 ps | 83.17 ps | 2.369 ps | 2.080 to 2.752 ps | -0.23 | +0.71 | 90.27 ps | 76.06 ps | pass |
| sg13g2_dllrq_1/D/GATE_N/setup_rising | fall_constraint | (0.0186, 0.0186) | `RESET_B=1` | 100 | 91.18 ps | 91.38 ps | 2.037 ps | 1.789 to 2.367 ps | -0.03 | +0.97 | 97.49 ps | 85.27 ps | pass |
| sg13g2_dllrq_1/D/GATE_N/hold_rising | rise_constraint | (0.0186, 0.0186) | `RESET_B=1` | 100 | -72.31 ps | -72.47 ps | 2.333 ps | 2.049 to 2.710 ps | 0.25 | -0.69 | -65.47 ps | -79.47 ps | pass |
| sg13g2_dllrq_1/D/GATE_N/hold_rising | fall_constraint | (0.0186, 0.0186) | `RESET_B=1` | 100 | -85.07 ps | -85.14 ps | 2.008 ps | 1.763 to 2.333 ps | 0.01 | -0.37 | -79.12 ps | -91.17 ps | pass |
| sg13g2_dllrq_1/RESET_B/GATE_N/recovery_rising | rise_constraint | (0.0186, 0.0186) | `D=1` | 100 | -20.84 ps | -20.62 ps | 1.951 ps | 1.713 to 2.267 ps | -0.37 | +1.14 | -14.77 ps | -26.47 ps | pass |
| sg13g2_dllrq_1/RESET_B/GATE_N/removal_rising | rise_constraint | (0.0186, 0.0186) | `D=1` | 100 | 38.83 ps | 38.71 ps | 2.012 ps | 1.767 to 2.338 ps | 0.51 | -0.60 | 44.75 ps | 32.67 ps | pass |
| sg13g2_dllrq_1/GATE_N/GATE_N/min_pulse_width | fall_constraint | (0.0186) | `D rises` | 100 | 94.64 ps | 94.77 ps | 2.404 ps | 2.111 to 2.792 ps | -0.02 | +0.54 | 101.98 ps | 87.55 ps | pass |
| sg13g2_dllrq_1/RESET_B/RESET_B/min_pulse_width | fall_constraint | (0.0186) | `GATE_N=1 D=0` | 100 | 77.01 ps | 77.02 ps | 2.108 ps | 1.851 to 2.449 ps | 0.02 | +0.05 | 83.34 ps | 70.69 ps | pass |


## Effort

| figure | value |
|---|---|
| decks | 119 |
| simulated | 0 |
| from the cache | 119 |
| failed | 0 |
| workers | 8 |
| wall time | 0.2 s |
| summed ngspice time | 0.0 s |
| ngspice time recorded with the cached decks | 1234.2 s |
