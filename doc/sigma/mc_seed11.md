# codrift mc mc_seed11

Command: `target/release/codrift mc sg13g2_buf_2,sg13g2_dfrbp_2,sg13g2_dlhq_1,sg13g2_dllrq_1,sg13g2_lgcp_1,sg13g2_sdfbbp_1,sg13g2_slgcp_1 --samples 100 --seed 11 --name mc_seed11 --jobs 6`

Sigma, interval, shift and bounds in ps; the shift is the mean's distance from the nominal value in standard errors. Delays and slews get the late and early factors (mu + 3 sigma) / mu and (mu - 3 sigma) / mu, constraints and pulse widths mu + 3 sigma and mu - 3 sigma. The mean check holds the mean within 4 standard errors plus 0.5 ps of the nominal value.

## sg13g2_buf_2

100 samples of base seed 11, mos_tt at 27 °C, models .lib cornerMOSlv.lib mos_tt_mismatch.

| arc | table | point | state | n | nominal | mean | sigma | 95% interval of sigma | skewness | shift | late | early | mean check |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_buf_2/X/A/combinational | cell_rise | (0.0966, 0.0468) | `A alone` | 100 | 150.36 ps | 149.97 ps | 3.101 ps | 2.723 to 3.603 ps | 0.20 | -1.27 | 1.0620 | 0.9380 | pass |
| sg13g2_buf_2/X/A/combinational | rise_transition | (0.0966, 0.0468) | `A alone` | 100 | 101.84 ps | 101.59 ps | 2.624 ps | 2.304 to 3.048 ps | -0.42 | -0.99 | 1.0775 | 0.9225 | pass |
| sg13g2_buf_2/X/A/combinational | cell_fall | (0.0966, 0.0468) | `A alone` | 100 | 146.18 ps | 146.44 ps | 2.140 ps | 1.879 to 2.486 ps | 0.33 | +1.20 | 1.0438 | 0.9562 | pass |
| sg13g2_buf_2/X/A/combinational | fall_transition | (0.0966, 0.0468) | `A alone` | 100 | 79.50 ps | 79.70 ps | 1.438 ps | 1.263 to 1.670 ps | 0.44 | +1.37 | 1.0541 | 0.9459 | pass |

## sg13g2_dfrbp_2

100 samples of base seed 11, mos_tt at 27 °C, models .lib cornerMOSlv.lib mos_tt_mismatch.

| arc | table | point | state | n | nominal | mean | sigma | 95% interval of sigma | skewness | shift | late | early | mean check |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2/Q/CLK/rising_edge | cell_rise | (0.0966, 0.0468) | `RESET_B=1` | 100 | 325.52 ps | 325.89 ps | 4.827 ps | 4.238 to 5.607 ps | -0.04 | +0.76 | 1.0444 | 0.9556 | pass |
| sg13g2_dfrbp_2/Q/CLK/rising_edge | rise_transition | (0.0966, 0.0468) | `RESET_B=1` | 100 | 103.00 ps | 102.84 ps | 2.146 ps | 1.884 to 2.493 ps | -0.28 | -0.76 | 1.0626 | 0.9374 | pass |
| sg13g2_dfrbp_2/Q/CLK/rising_edge | cell_fall | (0.0966, 0.0468) | `RESET_B=1` | 100 | 282.27 ps | 282.41 ps | 3.269 ps | 2.870 to 3.798 ps | -0.28 | +0.42 | 1.0347 | 0.9653 | pass |
| sg13g2_dfrbp_2/Q/CLK/rising_edge | fall_transition | (0.0966, 0.0468) | `RESET_B=1` | 100 | 80.39 ps | 80.60 ps | 1.452 ps | 1.275 to 1.687 ps | -0.10 | +1.40 | 1.0541 | 0.9459 | pass |
| sg13g2_dfrbp_2/Q_N/CLK/rising_edge | cell_rise | (0.0966, 0.0468) | `RESET_B=1` | 100 | 246.81 ps | 247.25 ps | 3.278 ps | 2.878 to 3.808 ps | -0.27 | +1.32 | 1.0398 | 0.9602 | pass |
| sg13g2_dfrbp_2/Q_N/CLK/rising_edge | rise_transition | (0.0966, 0.0468) | `RESET_B=1` | 100 | 113.24 ps | 113.59 ps | 2.084 ps | 1.830 to 2.421 ps | -0.11 | +1.69 | 1.0550 | 0.9450 | pass |
| sg13g2_dfrbp_2/Q_N/CLK/rising_edge | cell_fall | (0.0966, 0.0468) | `RESET_B=1` | 100 | 275.40 ps | 275.34 ps | 4.168 ps | 3.659 to 4.842 ps | -0.01 | -0.14 | 1.0454 | 0.9546 | pass |
| sg13g2_dfrbp_2/Q_N/CLK/rising_edge | fall_transition | (0.0966, 0.0468) | `RESET_B=1` | 100 | 108.43 ps | 108.41 ps | 1.655 ps | 1.453 to 1.922 ps | -0.23 | -0.15 | 1.0458 | 0.9542 | pass |
| sg13g2_dfrbp_2/Q/RESET_B/clear | cell_fall | (0.0966, 0.0468) | `CLK=0 D=0` | 100 | 380.36 ps | 381.60 ps | 6.432 ps | 5.647 to 7.472 ps | 0.35 | +1.93 | 1.0506 | 0.9494 | pass |
| sg13g2_dfrbp_2/Q/RESET_B/clear | fall_transition | (0.0966, 0.0468) | `CLK=0 D=0` | 100 | 81.46 ps | 81.70 ps | 1.419 ps | 1.246 to 1.649 ps | -0.08 | +1.71 | 1.0521 | 0.9479 | pass |
| sg13g2_dfrbp_2/Q_N/RESET_B/preset | cell_rise | (0.0966, 0.0468) | `CLK=0 D=0` | 100 | 342.03 ps | 343.69 ps | 6.601 ps | 5.796 to 7.669 ps | 0.27 | +2.52 | 1.0576 | 0.9424 | pass |
| sg13g2_dfrbp_2/Q_N/RESET_B/preset | rise_transition | (0.0966, 0.0468) | `CLK=0 D=0` | 100 | 127.05 ps | 127.45 ps | 2.269 ps | 1.992 to 2.636 ps | 0.03 | +1.76 | 1.0534 | 0.9466 | pass |
| sg13g2_dfrbp_2/D/CLK/setup_rising | rise_constraint | (0.0186, 0.0186) | `RESET_B=1` | 100 | 117.25 ps | 117.52 ps | 3.548 ps | 3.115 to 4.121 ps | -0.23 | +0.76 | 128.16 ps | 106.88 ps | pass |
| sg13g2_dfrbp_2/D/CLK/setup_rising | fall_constraint | (0.0186, 0.0186) | `RESET_B=1` | 100 | 119.50 ps | 119.73 ps | 3.675 ps | 3.227 to 4.269 ps | -0.47 | +0.61 | 130.75 ps | 108.70 ps | pass |
| sg13g2_dfrbp_2/D/CLK/hold_rising | rise_constraint | (0.0186, 0.0186) | `Q=1 before` | 100 | -41.87 ps | -41.73 ps | 2.527 ps | 2.219 to 2.936 ps | 0.27 | +0.53 | -34.15 ps | -49.31 ps | pass |
| sg13g2_dfrbp_2/D/CLK/hold_rising | fall_constraint | (0.0186, 0.0186) | `Q=0 before` | 100 | -22.99 ps | -22.92 ps | 1.774 ps | 1.558 to 2.061 ps | 0.41 | +0.43 | -17.60 ps | -28.24 ps | pass |
| sg13g2_dfrbp_2/RESET_B/CLK/recovery_rising | rise_constraint | (0.0186, 0.0186) | `D=1` | 100 | 126.42 ps | 126.79 ps | 3.592 ps | 3.154 to 4.173 ps | -0.24 | +1.05 | 137.57 ps | 116.02 ps | pass |
| sg13g2_dfrbp_2/RESET_B/CLK/removal_rising | rise_constraint | (0.0186, 0.0186) | `D=1` | 100 | -102.91 ps | -103.05 ps | 3.133 ps | 2.750 to 3.639 ps | 0.40 | -0.47 | -93.65 ps | -112.45 ps | pass |
| sg13g2_dfrbp_2/CLK/CLK/min_pulse_width | rise_constraint | (0.0186) | `D rises` | 100 | 126.01 ps | 126.98 ps | 4.370 ps | 3.837 to 5.077 ps | -0.05 | +2.22 | 140.09 ps | 113.87 ps | pass |
| sg13g2_dfrbp_2/CLK/CLK/min_pulse_width | fall_constraint | (0.0186) | `D falls` | 100 | 128.73 ps | 129.00 ps | 3.294 ps | 2.892 to 3.826 ps | -0.70 | +0.83 | 138.89 ps | 119.12 ps | pass |
| sg13g2_dfrbp_2/RESET_B/RESET_B/min_pulse_width | fall_constraint | (0.0186) | `CLK=1` | 100 | 99.56 ps | 99.73 ps | 2.998 ps | 2.632 to 3.483 ps | 0.09 | +0.56 | 108.73 ps | 90.74 ps | pass |

## sg13g2_dlhq_1

100 samples of base seed 11, mos_tt at 27 °C, models .lib cornerMOSlv.lib mos_tt_mismatch.

| arc | table | point | state | n | nominal | mean | sigma | 95% interval of sigma | skewness | shift | late | early | mean check |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dlhq_1/Q/D/combinational | cell_rise | (0.0966, 0.0234) | `GATE=1` | 100 | 263.72 ps | 264.16 ps | 3.934 ps | 3.454 to 4.570 ps | -0.04 | +1.10 | 1.0447 | 0.9553 | pass |
| sg13g2_dlhq_1/Q/D/combinational | rise_transition | (0.0966, 0.0234) | `GATE=1` | 100 | 102.16 ps | 102.21 ps | 2.398 ps | 2.105 to 2.786 ps | 0.35 | +0.17 | 1.0704 | 0.9296 | pass |
| sg13g2_dlhq_1/Q/D/combinational | cell_fall | (0.0966, 0.0234) | `GATE=1` | 100 | 229.96 ps | 230.31 ps | 3.026 ps | 2.657 to 3.515 ps | -0.08 | +1.15 | 1.0394 | 0.9606 | pass |
| sg13g2_dlhq_1/Q/D/combinational | fall_transition | (0.0966, 0.0234) | `GATE=1` | 100 | 77.99 ps | 78.11 ps | 2.241 ps | 1.967 to 2.603 ps | 0.38 | +0.51 | 1.0861 | 0.9139 | pass |
| sg13g2_dlhq_1/Q/GATE/rising_edge | cell_rise | (0.0966, 0.0234) | `D follows` | 100 | 242.05 ps | 242.16 ps | 3.573 ps | 3.137 to 4.150 ps | 0.09 | +0.32 | 1.0443 | 0.9557 | pass |
| sg13g2_dlhq_1/Q/GATE/rising_edge | rise_transition | (0.0966, 0.0234) | `D follows` | 100 | 102.19 ps | 102.21 ps | 2.397 ps | 2.104 to 2.784 ps | 0.34 | +0.07 | 1.0703 | 0.9297 | pass |
| sg13g2_dlhq_1/Q/GATE/rising_edge | cell_fall | (0.0966, 0.0234) | `D follows` | 100 | 237.77 ps | 237.86 ps | 3.630 ps | 3.188 to 4.217 ps | -0.17 | +0.25 | 1.0458 | 0.9542 | pass |
| sg13g2_dlhq_1/Q/GATE/rising_edge | fall_transition | (0.0966, 0.0234) | `D follows` | 100 | 78.00 ps | 78.14 ps | 2.238 ps | 1.965 to 2.600 ps | 0.38 | +0.62 | 1.0859 | 0.9141 | pass |
| sg13g2_dlhq_1/D/GATE/setup_falling | rise_constraint | (0.0186, 0.0186) | `` | 100 | 95.84 ps | 96.13 ps | 2.160 ps | 1.896 to 2.509 ps | -0.03 | +1.34 | 102.61 ps | 89.65 ps | pass |
| sg13g2_dlhq_1/D/GATE/setup_falling | fall_constraint | (0.0186, 0.0186) | `` | 100 | 44.19 ps | 44.60 ps | 2.043 ps | 1.794 to 2.373 ps | -0.27 | +2.01 | 50.73 ps | 38.47 ps | pass |
| sg13g2_dlhq_1/D/GATE/hold_falling | rise_constraint | (0.0186, 0.0186) | `` | 100 | -90.42 ps | -90.67 ps | 2.090 ps | 1.835 to 2.428 ps | 0.01 | -1.18 | -84.40 ps | -96.94 ps | pass |
| sg13g2_dlhq_1/D/GATE/hold_falling | fall_constraint | (0.0186, 0.0186) | `` | 100 | -36.77 ps | -37.05 ps | 1.863 ps | 1.635 to 2.164 ps | 0.20 | -1.49 | -31.46 ps | -42.64 ps | pass |
| sg13g2_dlhq_1/GATE/GATE/min_pulse_width | rise_constraint | (0.0186) | `D rises` | 100 | 72.73 ps | 72.91 ps | 1.710 ps | 1.501 to 1.986 ps | 0.19 | +1.09 | 78.04 ps | 67.78 ps | pass |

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

## sg13g2_lgcp_1

100 samples of base seed 11, mos_tt at 27 °C, models .lib cornerMOSlv.lib mos_tt_mismatch.

| arc | table | point | state | n | nominal | mean | sigma | 95% interval of sigma | skewness | shift | late | early | mean check |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_lgcp_1/GCLK/CLK/combinational | cell_rise | (0.0966, 0.0234) | `GATE=1` | 100 | 168.04 ps | 167.83 ps | 3.049 ps | 2.677 to 3.542 ps | -0.12 | -0.68 | 1.0545 | 0.9455 | pass |
| sg13g2_lgcp_1/GCLK/CLK/combinational | rise_transition | (0.0966, 0.0234) | `GATE=1` | 100 | 104.49 ps | 104.34 ps | 2.606 ps | 2.288 to 3.027 ps | -0.35 | -0.55 | 1.0749 | 0.9251 | pass |
| sg13g2_lgcp_1/GCLK/CLK/combinational | cell_fall | (0.0966, 0.0234) | `GATE=1` | 100 | 149.25 ps | 149.55 ps | 2.753 ps | 2.417 to 3.198 ps | 0.10 | +1.11 | 1.0552 | 0.9448 | pass |
| sg13g2_lgcp_1/GCLK/CLK/combinational | fall_transition | (0.0966, 0.0234) | `GATE=1` | 100 | 79.33 ps | 79.75 ps | 2.315 ps | 2.033 to 2.690 ps | 0.29 | +1.78 | 1.0871 | 0.9129 | pass |
| sg13g2_lgcp_1/GATE/CLK/setup_rising | rise_constraint | (0.0186, 0.0186) | `` | 100 | 91.69 ps | 91.85 ps | 2.314 ps | 2.032 to 2.688 ps | -0.22 | +0.66 | 98.79 ps | 84.90 ps | pass |
| sg13g2_lgcp_1/GATE/CLK/setup_rising | fall_constraint | (0.0186, 0.0186) | `` | 100 | 51.59 ps | 51.78 ps | 2.032 ps | 1.784 to 2.361 ps | 0.63 | +0.92 | 57.87 ps | 45.68 ps | pass |
| sg13g2_lgcp_1/GATE/CLK/hold_rising | rise_constraint | (0.0186, 0.0186) | `` | 100 | -52.69 ps | -52.73 ps | 1.707 ps | 1.499 to 1.983 ps | 0.43 | -0.23 | -47.61 ps | -57.85 ps | pass |
| sg13g2_lgcp_1/GATE/CLK/hold_rising | fall_constraint | (0.0186, 0.0186) | `` | 100 | -38.97 ps | -38.43 ps | 1.750 ps | 1.537 to 2.033 ps | -0.25 | +3.06 | -33.18 ps | -43.68 ps | pass |
| sg13g2_lgcp_1/CLK/CLK/min_pulse_width | rise_constraint | (0.0186) | `GATE=1` | 100 | 67.15 ps | 67.14 ps | 1.348 ps | 1.184 to 1.566 ps | -0.00 | -0.10 | 71.19 ps | 63.09 ps | pass |
| sg13g2_lgcp_1/CLK/CLK/min_pulse_width | fall_constraint | (0.0186) | `GATE falls` | 100 | 99.43 ps | 99.70 ps | 1.886 ps | 1.656 to 2.191 ps | -0.27 | +1.41 | 105.36 ps | 94.04 ps | pass |

## sg13g2_sdfbbp_1

100 samples of base seed 11, mos_tt at 27 °C, models .lib cornerMOSlv.lib mos_tt_mismatch.

| arc | table | point | state | n | nominal | mean | sigma | 95% interval of sigma | skewness | shift | late | early | mean check |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_sdfbbp_1/Q/CLK/rising_edge | cell_rise | (0.0966, 0.0234) | `SCE=0` | 100 | 379.49 ps | 380.25 ps | 5.175 ps | 4.543 to 6.011 ps | 0.51 | +1.45 | 1.0408 | 0.9592 | pass |
| sg13g2_sdfbbp_1/Q/CLK/rising_edge | rise_transition | (0.0966, 0.0234) | `SCE=0` | 100 | 103.06 ps | 103.12 ps | 2.127 ps | 1.867 to 2.471 ps | 0.05 | +0.31 | 1.0619 | 0.9381 | pass |
| sg13g2_sdfbbp_1/Q/CLK/rising_edge | cell_fall | (0.0966, 0.0234) | `SCE=0` | 100 | 322.52 ps | 322.87 ps | 4.252 ps | 3.733 to 4.939 ps | 0.21 | +0.82 | 1.0395 | 0.9605 | pass |
| sg13g2_sdfbbp_1/Q/CLK/rising_edge | fall_transition | (0.0966, 0.0234) | `SCE=0` | 100 | 79.02 ps | 78.95 ps | 2.298 ps | 2.018 to 2.670 ps | 0.07 | -0.30 | 1.0873 | 0.9127 | pass |
| sg13g2_sdfbbp_1/Q_N/CLK/rising_edge | cell_rise | (0.0966, 0.0234) | `SCE=0` | 100 | 303.51 ps | 303.85 ps | 3.963 ps | 3.480 to 4.604 ps | 0.46 | +0.85 | 1.0391 | 0.9609 | pass |
| sg13g2_sdfbbp_1/Q_N/CLK/rising_edge | rise_transition | (0.0966, 0.0234) | `SCE=1` | 100 | 108.73 ps | 108.61 ps | 2.252 ps | 1.977 to 2.616 ps | 0.11 | -0.54 | 1.0622 | 0.9378 | pass |
| sg13g2_sdfbbp_1/Q_N/CLK/rising_edge | cell_fall | (0.0966, 0.0234) | `SCE=0` | 100 | 346.64 ps | 346.81 ps | 4.878 ps | 4.283 to 5.666 ps | -0.00 | +0.34 | 1.0422 | 0.9578 | pass |
| sg13g2_sdfbbp_1/Q_N/CLK/rising_edge | fall_transition | (0.0966, 0.0234) | `SCE=0` | 100 | 96.55 ps | 96.40 ps | 2.073 ps | 1.820 to 2.408 ps | 0.01 | -0.75 | 1.0645 | 0.9355 | pass |
| sg13g2_sdfbbp_1/Q/CLK/rising_edge/SCE | cell_rise | (0.0966, 0.0234) | `SCE=1` | 100 | 379.49 ps | 380.23 ps | 5.158 ps | 4.529 to 5.992 ps | 0.50 | +1.43 | 1.0407 | 0.9593 | pass |
| sg13g2_sdfbbp_1/Q/CLK/rising_edge/SCE | rise_transition | (0.0966, 0.0234) | `SCE=1` | 100 | 103.06 ps | 103.12 ps | 2.126 ps | 1.867 to 2.470 ps | 0.05 | +0.31 | 1.0618 | 0.9382 | pass |
| sg13g2_sdfbbp_1/Q/CLK/rising_edge/SCE | cell_fall | (0.0966, 0.0234) | `SCE=1` | 100 | 322.50 ps | 322.85 ps | 4.251 ps | 3.732 to 4.938 ps | 0.21 | +0.82 | 1.0395 | 0.9605 | pass |
| sg13g2_sdfbbp_1/Q/CLK/rising_edge/SCE | fall_transition | (0.0966, 0.0234) | `SCE=1` | 100 | 79.02 ps | 78.95 ps | 2.298 ps | 2.018 to 2.670 ps | 0.07 | -0.30 | 1.0873 | 0.9127 | pass |
| sg13g2_sdfbbp_1/Q_N/CLK/rising_edge/SCE | cell_rise | (0.0966, 0.0234) | `SCE=1` | 100 | 303.48 ps | 303.82 ps | 3.963 ps | 3.479 to 4.604 ps | 0.46 | +0.85 | 1.0391 | 0.9609 | pass |
| sg13g2_sdfbbp_1/Q_N/CLK/rising_edge/SCE | rise_transition | (0.0966, 0.0234) | `SCE=1` | 100 | 108.73 ps | 108.61 ps | 2.252 ps | 1.977 to 2.616 ps | 0.11 | -0.54 | 1.0622 | 0.9378 | pass |
| sg13g2_sdfbbp_1/Q_N/CLK/rising_edge/SCE | cell_fall | (0.0966, 0.0234) | `SCE=1` | 100 | 346.64 ps | 346.79 ps | 4.918 ps | 4.318 to 5.713 ps | -0.03 | +0.31 | 1.0425 | 0.9575 | pass |
| sg13g2_sdfbbp_1/Q_N/CLK/rising_edge/SCE | fall_transition | (0.0966, 0.0234) | `SCE=1` | 100 | 96.55 ps | 96.40 ps | 2.082 ps | 1.828 to 2.418 ps | 0.01 | -0.76 | 1.0648 | 0.9352 | pass |
| sg13g2_sdfbbp_1/Q/RESET_B/clear | cell_fall | (0.0966, 0.0234) | `CLK=1 D=1` | 100 | 280.93 ps | 281.15 ps | 4.190 ps | 3.679 to 4.867 ps | -0.23 | +0.52 | 1.0447 | 0.9553 | pass |
| sg13g2_sdfbbp_1/Q/RESET_B/clear | fall_transition | (0.0966, 0.0234) | `CLK=1 D=1` | 100 | 79.30 ps | 79.23 ps | 2.297 ps | 2.016 to 2.668 ps | 0.07 | -0.33 | 1.0870 | 0.9130 | pass |
| sg13g2_sdfbbp_1/Q/SET_B/preset | cell_rise | (0.0966, 0.0234) | `CLK=1 D=0` | 100 | 216.56 ps | 216.27 ps | 3.822 ps | 3.355 to 4.440 ps | 0.34 | -0.76 | 1.0530 | 0.9470 | pass |
| sg13g2_sdfbbp_1/Q/SET_B/preset | rise_transition | (0.0966, 0.0234) | `CLK=0 D=0` | 100 | 102.70 ps | 102.77 ps | 2.135 ps | 1.874 to 2.480 ps | 0.06 | +0.31 | 1.0623 | 0.9377 | pass |
| sg13g2_sdfbbp_1/Q_N/RESET_B/preset | cell_rise | (0.0966, 0.0234) | `CLK=1 D=1` | 100 | 264.63 ps | 264.82 ps | 3.967 ps | 3.483 to 4.608 ps | -0.42 | +0.48 | 1.0449 | 0.9551 | pass |
| sg13g2_sdfbbp_1/Q_N/RESET_B/preset | rise_transition | (0.0966, 0.0234) | `CLK=1 D=0` | 100 | 113.34 ps | 113.24 ps | 2.234 ps | 1.961 to 2.595 ps | 0.09 | -0.45 | 1.0592 | 0.9408 | pass |
| sg13g2_sdfbbp_1/Q_N/SET_B/clear | cell_fall | (0.0966, 0.0234) | `CLK=1 D=1` | 100 | 179.46 ps | 178.70 ps | 3.626 ps | 3.184 to 4.212 ps | -0.19 | -2.09 | 1.0609 | 0.9391 | pass |
| sg13g2_sdfbbp_1/Q_N/SET_B/clear | fall_transition | (0.0966, 0.0234) | `CLK=0 D=0` | 100 | 87.14 ps | 86.90 ps | 2.256 ps | 1.981 to 2.621 ps | 0.14 | -1.09 | 1.0779 | 0.9221 | pass |
| sg13g2_sdfbbp_1/D/CLK/setup_rising | rise_constraint | (0.0186, 0.0186) | `RESET_B=1 SCD=0 SCE=0 SET_B=1` | 100 | 131.85 ps | 131.60 ps | 3.955 ps | 3.472 to 4.594 ps | -0.34 | -0.64 | 143.46 ps | 119.73 ps | pass |
| sg13g2_sdfbbp_1/D/CLK/setup_rising | fall_constraint | (0.0186, 0.0186) | `RESET_B=1 SCD=0 SCE=0 SET_B=1` | 100 | 175.22 ps | 175.04 ps | 4.166 ps | 3.657 to 4.839 ps | 0.32 | -0.44 | 187.53 ps | 162.54 ps | pass |
| sg13g2_sdfbbp_1/D/CLK/hold_rising | rise_constraint | (0.0186, 0.0186) | `RESET_B=1 SCD=0 SCE=0 SET_B=1 Q=1 before` | 100 | -89.72 ps | -89.40 ps | 3.044 ps | 2.673 to 3.536 ps | 0.18 | +1.06 | -80.27 ps | -98.53 ps | pass |
| sg13g2_sdfbbp_1/D/CLK/hold_rising | fall_constraint | (0.0186, 0.0186) | `RESET_B=1 SCD=0 SCE=0 SET_B=1 Q=0 before` | 100 | -99.93 ps | -99.42 ps | 3.113 ps | 2.733 to 3.616 ps | 0.13 | +1.65 | -90.08 ps | -108.76 ps | pass |
| sg13g2_sdfbbp_1/SCD/CLK/setup_rising | rise_constraint | (0.0186, 0.0186) | `D=0 RESET_B=1 SCE=1 SET_B=1` | 100 | 159.54 ps | 159.52 ps | 4.386 ps | 3.851 to 5.095 ps | -0.25 | -0.05 | 172.68 ps | 146.37 ps | pass |
| sg13g2_sdfbbp_1/SCD/CLK/setup_rising | fall_constraint | (0.0186, 0.0186) | `D=0 RESET_B=1 SCE=1 SET_B=1` | 100 | 211.94 ps | 212.39 ps | 4.372 ps | 3.839 to 5.079 ps | 0.03 | +1.04 | 225.51 ps | 199.27 ps | pass |
| sg13g2_sdfbbp_1/SCD/CLK/hold_rising | rise_constraint | (0.0186, 0.0186) | `D=0 RESET_B=1 SCE=1 SET_B=1 Q=1 before` | 100 | -115.31 ps | -115.22 ps | 3.541 ps | 3.109 to 4.113 ps | 0.40 | +0.24 | -104.60 ps | -125.85 ps | pass |
| sg13g2_sdfbbp_1/SCD/CLK/hold_rising | fall_constraint | (0.0186, 0.0186) | `D=0 RESET_B=1 SCE=1 SET_B=1 Q=0 before` | 100 | -128.42 ps | -128.50 ps | 3.414 ps | 2.997 to 3.966 ps | 0.29 | -0.24 | -118.26 ps | -138.74 ps | pass |
| sg13g2_sdfbbp_1/SCE/CLK/setup_rising | rise_constraint | (0.0186, 0.0186) | `D=1 RESET_B=1 SCD=0 SET_B=1` | 100 | 214.17 ps | 214.57 ps | 4.194 ps | 3.682 to 4.872 ps | 0.04 | +0.96 | 227.16 ps | 201.99 ps | pass |
| sg13g2_sdfbbp_1/SCE/CLK/setup_rising | fall_constraint | (0.0186, 0.0186) | `D=0 RESET_B=1 SCD=1 SET_B=1` | 100 | 177.78 ps | 177.61 ps | 4.162 ps | 3.654 to 4.834 ps | 0.37 | -0.40 | 190.10 ps | 165.13 ps | pass |
| sg13g2_sdfbbp_1/SCE/CLK/hold_rising | rise_constraint | (0.0186, 0.0186) | `D=0 RESET_B=1 SCD=1 SET_B=1 Q=1 before` | 100 | -98.41 ps | -98.26 ps | 3.291 ps | 2.890 to 3.824 ps | 0.36 | +0.45 | -88.39 ps | -108.13 ps | pass |
| sg13g2_sdfbbp_1/SCE/CLK/hold_rising | fall_constraint | (0.0186, 0.0186) | `D=0 RESET_B=1 SCD=1 SET_B=1 Q=0 before` | 100 | -100.73 ps | -100.24 ps | 3.078 ps | 2.702 to 3.575 ps | 0.11 | +1.61 | -91.00 ps | -109.47 ps | pass |
| sg13g2_sdfbbp_1/RESET_B/CLK/recovery_rising | rise_constraint | (0.0186, 0.0186) | `D=1 SCD=0 SCE=0 SET_B=1` | 100 | 76.95 ps | 76.71 ps | 3.603 ps | 3.164 to 4.186 ps | -0.08 | -0.67 | 87.52 ps | 65.90 ps | pass |
| sg13g2_sdfbbp_1/RESET_B/CLK/removal_rising | rise_constraint | (0.0186, 0.0186) | `D=1 SCD=0 SCE=0 SET_B=1` | 100 | -41.85 ps | -41.53 ps | 2.536 ps | 2.226 to 2.946 ps | 0.21 | +1.26 | -33.92 ps | -49.13 ps | pass |
| sg13g2_sdfbbp_1/SET_B/CLK/recovery_rising | rise_constraint | (0.0186, 0.0186) | `D=0 RESET_B=1 SCD=0 SCE=0` | 100 | 38.32 ps | 38.19 ps | 2.462 ps | 2.162 to 2.860 ps | 0.34 | -0.51 | 45.58 ps | 30.81 ps | pass |
| sg13g2_sdfbbp_1/SET_B/CLK/removal_rising | rise_constraint | (0.0186, 0.0186) | `D=0 RESET_B=1 SCD=0 SCE=0` | 100 | 27.99 ps | 28.36 ps | 2.241 ps | 1.968 to 2.604 ps | -0.08 | +1.66 | 35.09 ps | 21.64 ps | pass |
| sg13g2_sdfbbp_1/SET_B/RESET_B/non_seq_setup_rising | rise_constraint | (0.0186, 0.0186) | `CLK=0 D=0 SCD=0 SCE=0` | 100 | 107.39 ps | 107.74 ps | 2.785 ps | 2.445 to 3.235 ps | 0.05 | +1.27 | 116.09 ps | 99.38 ps | pass |
| sg13g2_sdfbbp_1/SET_B/RESET_B/non_seq_hold_rising | rise_constraint | (0.0186, 0.0186) | `CLK=0 D=0 SCD=0 SCE=0` | 100 | -77.38 ps | -77.34 ps | 2.235 ps | 1.962 to 2.596 ps | 0.17 | +0.19 | -70.64 ps | -84.05 ps | pass |
| sg13g2_sdfbbp_1/CLK/CLK/min_pulse_width | rise_constraint | (0.0186) | `SCD falls` | 100 | 94.38 ps | 94.98 ps | 2.741 ps | 2.406 to 3.184 ps | 0.17 | +2.19 | 103.20 ps | 86.75 ps | pass |
| sg13g2_sdfbbp_1/CLK/CLK/min_pulse_width | fall_constraint | (0.0186) | `D falls` | 100 | 125.62 ps | 125.33 ps | 3.567 ps | 3.132 to 4.144 ps | 0.52 | -0.80 | 136.04 ps | 114.63 ps | pass |
| sg13g2_sdfbbp_1/RESET_B/RESET_B/min_pulse_width | fall_constraint | (0.0186) | `CLK=0` | 100 | 145.84 ps | 146.84 ps | 3.324 ps | 2.918 to 3.861 ps | -0.03 | +3.01 | 156.81 ps | 136.87 ps | pass |
| sg13g2_sdfbbp_1/SET_B/SET_B/min_pulse_width | fall_constraint | (0.0186) | `CLK=0` | 100 | 93.99 ps | 93.44 ps | 2.979 ps | 2.616 to 3.461 ps | 0.25 | -1.85 | 102.38 ps | 84.50 ps | pass |

## sg13g2_slgcp_1

100 samples of base seed 11, mos_tt at 27 °C, models .lib cornerMOSlv.lib mos_tt_mismatch.

| arc | table | point | state | n | nominal | mean | sigma | 95% interval of sigma | skewness | shift | late | early | mean check |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_slgcp_1/GCLK/CLK/combinational | cell_rise | (0.0966, 0.0234) | `GATE=1 SCE=1` | 100 | 168.04 ps | 168.19 ps | 2.951 ps | 2.591 to 3.428 ps | -0.09 | +0.51 | 1.0526 | 0.9474 | pass |
| sg13g2_slgcp_1/GCLK/CLK/combinational | rise_transition | (0.0966, 0.0234) | `GATE=1 SCE=1` | 100 | 104.49 ps | 104.53 ps | 2.402 ps | 2.109 to 2.791 ps | 0.33 | +0.16 | 1.0689 | 0.9311 | pass |
| sg13g2_slgcp_1/GCLK/CLK/combinational | cell_fall | (0.0966, 0.0234) | `GATE=1 SCE=1` | 100 | 149.25 ps | 149.68 ps | 2.668 ps | 2.343 to 3.100 ps | -0.05 | +1.62 | 1.0535 | 0.9465 | pass |
| sg13g2_slgcp_1/GCLK/CLK/combinational | fall_transition | (0.0966, 0.0234) | `GATE=1 SCE=1` | 100 | 79.34 ps | 79.92 ps | 2.206 ps | 1.937 to 2.563 ps | 0.46 | +2.63 | 1.0828 | 0.9172 | pass |
| sg13g2_slgcp_1/GATE/CLK/setup_rising | rise_constraint | (0.0186, 0.0186) | `SCE=0` | 100 | 89.74 ps | 89.99 ps | 2.363 ps | 2.075 to 2.745 ps | 0.45 | +1.06 | 97.08 ps | 82.90 ps | pass |
| sg13g2_slgcp_1/GATE/CLK/setup_rising | fall_constraint | (0.0186, 0.0186) | `SCE=0` | 100 | 92.48 ps | 92.61 ps | 2.547 ps | 2.236 to 2.959 ps | 0.05 | +0.54 | 100.26 ps | 84.97 ps | pass |
| sg13g2_slgcp_1/GATE/CLK/hold_rising | rise_constraint | (0.0186, 0.0186) | `SCE=0` | 100 | -50.08 ps | -50.11 ps | 1.989 ps | 1.747 to 2.311 ps | -0.40 | -0.17 | -44.15 ps | -56.08 ps | pass |
| sg13g2_slgcp_1/GATE/CLK/hold_rising | fall_constraint | (0.0186, 0.0186) | `SCE=0` | 100 | -73.87 ps | -73.92 ps | 2.210 ps | 1.940 to 2.567 ps | -0.08 | -0.21 | -67.29 ps | -80.55 ps | pass |
| sg13g2_slgcp_1/SCE/CLK/setup_rising | rise_constraint | (0.0186, 0.0186) | `GATE=0` | 100 | 94.90 ps | 95.45 ps | 2.712 ps | 2.381 to 3.151 ps | -0.01 | +2.02 | 103.58 ps | 87.31 ps | pass |
| sg13g2_slgcp_1/SCE/CLK/setup_rising | fall_constraint | (0.0186, 0.0186) | `GATE=0` | 100 | 100.44 ps | 100.59 ps | 2.588 ps | 2.272 to 3.006 ps | -0.01 | +0.59 | 108.35 ps | 92.83 ps | pass |
| sg13g2_slgcp_1/SCE/CLK/hold_rising | rise_constraint | (0.0186, 0.0186) | `GATE=0` | 100 | -55.16 ps | -55.36 ps | 2.213 ps | 1.943 to 2.571 ps | 0.16 | -0.93 | -48.72 ps | -62.00 ps | pass |
| sg13g2_slgcp_1/SCE/CLK/hold_rising | fall_constraint | (0.0186, 0.0186) | `GATE=0` | 100 | -81.94 ps | -81.88 ps | 2.234 ps | 1.962 to 2.595 ps | 0.07 | +0.26 | -75.18 ps | -88.58 ps | pass |
| sg13g2_slgcp_1/CLK/CLK/min_pulse_width | rise_constraint | (0.0186) | `GATE=1 SCE=0` | 100 | 67.15 ps | 67.34 ps | 1.339 ps | 1.176 to 1.556 ps | -0.26 | +1.39 | 71.36 ps | 63.32 ps | pass |
| sg13g2_slgcp_1/CLK/CLK/min_pulse_width | fall_constraint | (0.0186) | `GATE falls` | 100 | 102.41 ps | 102.50 ps | 2.277 ps | 2.000 to 2.646 ps | 0.11 | +0.35 | 109.33 ps | 95.66 ps | pass |


## Effort

| figure | value |
|---|---|
| decks | 868 |
| simulated | 408 |
| from the cache | 460 |
| failed | 0 |
| workers | 6 |
| wall time | 2571.9 s |
| summed ngspice time | 15058.0 s |
| ngspice time recorded with the cached decks | 6451.5 s |
