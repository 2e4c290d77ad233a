# codrift mc mc_seed12

Command: `target/release/codrift mc sg13g2_buf_2,sg13g2_dfrbp_2,sg13g2_dlhq_1,sg13g2_dllrq_1,sg13g2_lgcp_1,sg13g2_sdfbbp_1,sg13g2_slgcp_1 --samples 200 --seed 12 --name mc_seed12 --jobs 6`

Sigma, interval, shift and bounds in ps; the shift is the mean's distance from the nominal value in standard errors. Delays and slews get the late and early factors (mu + 3 sigma) / mu and (mu - 3 sigma) / mu, constraints and pulse widths mu + 3 sigma and mu - 3 sigma. The mean check holds the mean within 4 standard errors plus 0.5 ps of the nominal value.

## sg13g2_buf_2

200 samples of base seed 12, mos_tt at 27 °C, models .lib cornerMOSlv.lib mos_tt_mismatch.

| arc | table | point | state | n | nominal | mean | sigma | 95% interval of sigma | skewness | shift | late | early | mean check |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_buf_2/X/A/combinational | cell_rise | (0.0966, 0.0468) | `A alone` | 200 | 150.36 ps | 150.25 ps | 2.896 ps | 2.638 to 3.212 ps | -0.05 | -0.57 | 1.0578 | 0.9422 | pass |
| sg13g2_buf_2/X/A/combinational | rise_transition | (0.0966, 0.0468) | `A alone` | 200 | 101.84 ps | 101.92 ps | 2.242 ps | 2.042 to 2.486 ps | -0.42 | +0.46 | 1.0660 | 0.9340 | pass |
| sg13g2_buf_2/X/A/combinational | cell_fall | (0.0966, 0.0468) | `A alone` | 200 | 146.18 ps | 145.98 ps | 2.277 ps | 2.074 to 2.525 ps | 0.12 | -1.27 | 1.0468 | 0.9532 | pass |
| sg13g2_buf_2/X/A/combinational | fall_transition | (0.0966, 0.0468) | `A alone` | 200 | 79.50 ps | 79.32 ps | 1.627 ps | 1.482 to 1.805 ps | 0.06 | -1.54 | 1.0616 | 0.9384 | pass |

## sg13g2_dfrbp_2

200 samples of base seed 12, mos_tt at 27 °C, models .lib cornerMOSlv.lib mos_tt_mismatch.

| arc | table | point | state | n | nominal | mean | sigma | 95% interval of sigma | skewness | shift | late | early | mean check |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2/Q/CLK/rising_edge | cell_rise | (0.0966, 0.0468) | `RESET_B=1` | 200 | 325.52 ps | 325.73 ps | 5.157 ps | 4.696 to 5.719 ps | 0.25 | +0.58 | 1.0475 | 0.9525 | pass |
| sg13g2_dfrbp_2/Q/CLK/rising_edge | rise_transition | (0.0966, 0.0468) | `RESET_B=1` | 200 | 103.00 ps | 103.24 ps | 2.196 ps | 2.000 to 2.435 ps | 0.04 | +1.55 | 1.0638 | 0.9362 | pass |
| sg13g2_dfrbp_2/Q/CLK/rising_edge | cell_fall | (0.0966, 0.0468) | `RESET_B=1` | 200 | 282.27 ps | 282.10 ps | 3.303 ps | 3.008 to 3.662 ps | 0.64 | -0.74 | 1.0351 | 0.9649 | pass |
| sg13g2_dfrbp_2/Q/CLK/rising_edge | fall_transition | (0.0966, 0.0468) | `RESET_B=1` | 200 | 80.39 ps | 80.33 ps | 1.564 ps | 1.425 to 1.735 ps | 0.32 | -0.59 | 1.0584 | 0.9416 | pass |
| sg13g2_dfrbp_2/Q_N/CLK/rising_edge | cell_rise | (0.0966, 0.0468) | `RESET_B=1` | 200 | 246.81 ps | 246.88 ps | 3.369 ps | 3.068 to 3.736 ps | 0.35 | +0.27 | 1.0409 | 0.9591 | pass |
| sg13g2_dfrbp_2/Q_N/CLK/rising_edge | rise_transition | (0.0966, 0.0468) | `RESET_B=1` | 200 | 113.24 ps | 113.36 ps | 2.315 ps | 2.108 to 2.567 ps | 0.17 | +0.75 | 1.0613 | 0.9387 | pass |
| sg13g2_dfrbp_2/Q_N/CLK/rising_edge | cell_fall | (0.0966, 0.0468) | `RESET_B=1` | 200 | 275.40 ps | 275.19 ps | 3.417 ps | 3.112 to 3.789 ps | -0.01 | -0.85 | 1.0372 | 0.9628 | pass |
| sg13g2_dfrbp_2/Q_N/CLK/rising_edge | fall_transition | (0.0966, 0.0468) | `RESET_B=1` | 200 | 108.43 ps | 108.45 ps | 1.290 ps | 1.175 to 1.430 ps | -0.09 | +0.17 | 1.0357 | 0.9643 | pass |
| sg13g2_dfrbp_2/Q/RESET_B/clear | cell_fall | (0.0966, 0.0468) | `CLK=0 D=0` | 200 | 380.36 ps | 380.21 ps | 6.627 ps | 6.035 to 7.349 ps | -0.08 | -0.32 | 1.0523 | 0.9477 | pass |
| sg13g2_dfrbp_2/Q/RESET_B/clear | fall_transition | (0.0966, 0.0468) | `CLK=0 D=0` | 200 | 81.46 ps | 81.42 ps | 1.545 ps | 1.407 to 1.713 ps | 0.32 | -0.40 | 1.0569 | 0.9431 | pass |
| sg13g2_dfrbp_2/Q_N/RESET_B/preset | cell_rise | (0.0966, 0.0468) | `CLK=0 D=0` | 200 | 342.03 ps | 342.20 ps | 6.426 ps | 5.852 to 7.126 ps | -0.20 | +0.37 | 1.0563 | 0.9437 | pass |
| sg13g2_dfrbp_2/Q_N/RESET_B/preset | rise_transition | (0.0966, 0.0468) | `CLK=0 D=0` | 200 | 127.05 ps | 127.03 ps | 2.376 ps | 2.164 to 2.635 ps | -0.03 | -0.13 | 1.0561 | 0.9439 | pass |
| sg13g2_dfrbp_2/D/CLK/setup_rising | rise_constraint | (0.0186, 0.0186) | `RESET_B=1` | 200 | 117.25 ps | 117.71 ps | 3.956 ps | 3.603 to 4.387 ps | 0.29 | +1.64 | 129.58 ps | 105.84 ps | pass |
| sg13g2_dfrbp_2/D/CLK/setup_rising | fall_constraint | (0.0186, 0.0186) | `RESET_B=1` | 200 | 119.50 ps | 119.67 ps | 3.978 ps | 3.623 to 4.412 ps | -0.11 | +0.58 | 131.60 ps | 107.73 ps | pass |
| sg13g2_dfrbp_2/D/CLK/hold_rising | rise_constraint | (0.0186, 0.0186) | `Q=1 before` | 200 | -41.87 ps | -41.98 ps | 2.849 ps | 2.595 to 3.160 ps | -0.01 | -0.56 | -33.43 ps | -50.53 ps | pass |
| sg13g2_dfrbp_2/D/CLK/hold_rising | fall_constraint | (0.0186, 0.0186) | `Q=0 before` | 200 | -22.99 ps | -22.88 ps | 1.857 ps | 1.692 to 2.060 ps | 0.01 | +0.84 | -17.31 ps | -28.46 ps | pass |
| sg13g2_dfrbp_2/RESET_B/CLK/recovery_rising | rise_constraint | (0.0186, 0.0186) | `D=1` | 200 | 126.42 ps | 126.98 ps | 4.178 ps | 3.805 to 4.633 ps | 0.28 | +1.89 | 139.51 ps | 114.44 ps | pass |
| sg13g2_dfrbp_2/RESET_B/CLK/removal_rising | rise_constraint | (0.0186, 0.0186) | `D=1` | 200 | -102.91 ps | -103.22 ps | 3.670 ps | 3.342 to 4.070 ps | -0.28 | -1.22 | -92.21 ps | -114.23 ps | pass |
| sg13g2_dfrbp_2/CLK/CLK/min_pulse_width | rise_constraint | (0.0186) | `D rises` | 200 | 126.01 ps | 126.52 ps | 4.802 ps | 4.373 to 5.325 ps | 0.13 | +1.50 | 140.92 ps | 112.11 ps | pass |
| sg13g2_dfrbp_2/CLK/CLK/min_pulse_width | fall_constraint | (0.0186) | `D falls` | 200 | 128.73 ps | 129.32 ps | 3.812 ps | 3.472 to 4.228 ps | -0.07 | +2.18 | 140.76 ps | 117.88 ps | pass |
| sg13g2_dfrbp_2/RESET_B/RESET_B/min_pulse_width | fall_constraint | (0.0186) | `CLK=1` | 200 | 99.56 ps | 100.11 ps | 3.003 ps | 2.735 to 3.330 ps | 0.39 | +2.56 | 109.12 ps | 91.10 ps | pass |

## sg13g2_dlhq_1

200 samples of base seed 12, mos_tt at 27 °C, models .lib cornerMOSlv.lib mos_tt_mismatch.

| arc | table | point | state | n | nominal | mean | sigma | 95% interval of sigma | skewness | shift | late | early | mean check |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dlhq_1/Q/D/combinational | cell_rise | (0.0966, 0.0234) | `GATE=1` | 200 | 263.72 ps | 263.40 ps | 3.993 ps | 3.636 to 4.428 ps | 0.03 | -1.16 | 1.0455 | 0.9545 | pass |
| sg13g2_dlhq_1/Q/D/combinational | rise_transition | (0.0966, 0.0234) | `GATE=1` | 200 | 102.16 ps | 101.96 ps | 2.378 ps | 2.166 to 2.638 ps | 0.01 | -1.25 | 1.0700 | 0.9300 | pass |
| sg13g2_dlhq_1/Q/D/combinational | cell_fall | (0.0966, 0.0234) | `GATE=1` | 200 | 229.96 ps | 229.92 ps | 3.014 ps | 2.745 to 3.343 ps | 0.32 | -0.18 | 1.0393 | 0.9607 | pass |
| sg13g2_dlhq_1/Q/D/combinational | fall_transition | (0.0966, 0.0234) | `GATE=1` | 200 | 77.99 ps | 77.81 ps | 2.190 ps | 1.994 to 2.428 ps | 0.45 | -1.20 | 1.0844 | 0.9156 | pass |
| sg13g2_dlhq_1/Q/GATE/rising_edge | cell_rise | (0.0966, 0.0234) | `D follows` | 200 | 242.05 ps | 241.58 ps | 3.459 ps | 3.150 to 3.836 ps | -0.08 | -1.93 | 1.0430 | 0.9570 | pass |
| sg13g2_dlhq_1/Q/GATE/rising_edge | rise_transition | (0.0966, 0.0234) | `D follows` | 200 | 102.19 ps | 101.96 ps | 2.378 ps | 2.166 to 2.637 ps | 0.01 | -1.40 | 1.0700 | 0.9300 | pass |
| sg13g2_dlhq_1/Q/GATE/rising_edge | cell_fall | (0.0966, 0.0234) | `D follows` | 200 | 237.77 ps | 237.70 ps | 3.265 ps | 2.974 to 3.621 ps | -0.06 | -0.34 | 1.0412 | 0.9588 | pass |
| sg13g2_dlhq_1/Q/GATE/rising_edge | fall_transition | (0.0966, 0.0234) | `D follows` | 200 | 78.00 ps | 77.84 ps | 2.187 ps | 1.991 to 2.425 ps | 0.46 | -1.06 | 1.0843 | 0.9157 | pass |
| sg13g2_dlhq_1/D/GATE/setup_falling | rise_constraint | (0.0186, 0.0186) | `` | 200 | 95.84 ps | 95.78 ps | 2.173 ps | 1.979 to 2.410 ps | -0.20 | -0.43 | 102.30 ps | 89.26 ps | pass |
| sg13g2_dlhq_1/D/GATE/setup_falling | fall_constraint | (0.0186, 0.0186) | `` | 200 | 44.19 ps | 44.35 ps | 2.244 ps | 2.044 to 2.488 ps | 0.41 | +1.02 | 51.08 ps | 37.62 ps | pass |
| sg13g2_dlhq_1/D/GATE/hold_falling | rise_constraint | (0.0186, 0.0186) | `` | 200 | -90.42 ps | -90.31 ps | 2.138 ps | 1.947 to 2.371 ps | 0.21 | +0.70 | -83.90 ps | -96.73 ps | pass |
| sg13g2_dlhq_1/D/GATE/hold_falling | fall_constraint | (0.0186, 0.0186) | `` | 200 | -36.77 ps | -36.83 ps | 2.004 ps | 1.825 to 2.222 ps | -0.42 | -0.44 | -30.82 ps | -42.85 ps | pass |
| sg13g2_dlhq_1/GATE/GATE/min_pulse_width | rise_constraint | (0.0186) | `D rises` | 200 | 72.73 ps | 72.72 ps | 1.621 ps | 1.476 to 1.797 ps | 0.21 | -0.06 | 77.58 ps | 67.86 ps | pass |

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

## sg13g2_lgcp_1

200 samples of base seed 12, mos_tt at 27 °C, models .lib cornerMOSlv.lib mos_tt_mismatch.

| arc | table | point | state | n | nominal | mean | sigma | 95% interval of sigma | skewness | shift | late | early | mean check |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_lgcp_1/GCLK/CLK/combinational | cell_rise | (0.0966, 0.0234) | `GATE=1` | 200 | 168.04 ps | 168.38 ps | 2.947 ps | 2.684 to 3.268 ps | -0.04 | +1.65 | 1.0525 | 0.9475 | pass |
| sg13g2_lgcp_1/GCLK/CLK/combinational | rise_transition | (0.0966, 0.0234) | `GATE=1` | 200 | 104.49 ps | 104.59 ps | 2.258 ps | 2.057 to 2.504 ps | 0.29 | +0.62 | 1.0648 | 0.9352 | pass |
| sg13g2_lgcp_1/GCLK/CLK/combinational | cell_fall | (0.0966, 0.0234) | `GATE=1` | 200 | 149.25 ps | 149.30 ps | 2.563 ps | 2.334 to 2.842 ps | -0.08 | +0.28 | 1.0515 | 0.9485 | pass |
| sg13g2_lgcp_1/GCLK/CLK/combinational | fall_transition | (0.0966, 0.0234) | `GATE=1` | 200 | 79.33 ps | 79.34 ps | 2.182 ps | 1.987 to 2.420 ps | 0.04 | +0.02 | 1.0825 | 0.9175 | pass |
| sg13g2_lgcp_1/GATE/CLK/setup_rising | rise_constraint | (0.0186, 0.0186) | `` | 200 | 91.69 ps | 91.83 ps | 2.427 ps | 2.210 to 2.691 ps | -0.06 | +0.80 | 99.11 ps | 84.55 ps | pass |
| sg13g2_lgcp_1/GATE/CLK/setup_rising | fall_constraint | (0.0186, 0.0186) | `` | 200 | 51.59 ps | 51.42 ps | 2.034 ps | 1.852 to 2.256 ps | 0.40 | -1.19 | 57.52 ps | 45.32 ps | pass |
| sg13g2_lgcp_1/GATE/CLK/hold_rising | rise_constraint | (0.0186, 0.0186) | `` | 200 | -52.69 ps | -52.71 ps | 1.797 ps | 1.637 to 1.993 ps | -0.18 | -0.18 | -47.32 ps | -58.10 ps | pass |
| sg13g2_lgcp_1/GATE/CLK/hold_rising | fall_constraint | (0.0186, 0.0186) | `` | 200 | -38.97 ps | -38.23 ps | 1.879 ps | 1.711 to 2.083 ps | -0.51 | +5.53 | -32.60 ps | -43.87 ps | pass |
| sg13g2_lgcp_1/CLK/CLK/min_pulse_width | rise_constraint | (0.0186) | `GATE=1` | 200 | 67.15 ps | 67.39 ps | 1.377 ps | 1.254 to 1.528 ps | -0.26 | +2.46 | 71.53 ps | 63.26 ps | pass |
| sg13g2_lgcp_1/CLK/CLK/min_pulse_width | fall_constraint | (0.0186) | `GATE falls` | 200 | 99.43 ps | 99.17 ps | 2.064 ps | 1.880 to 2.289 ps | 0.40 | -1.82 | 105.36 ps | 92.97 ps | pass |

## sg13g2_sdfbbp_1

200 samples of base seed 12, mos_tt at 27 °C, models .lib cornerMOSlv.lib mos_tt_mismatch.

| arc | table | point | state | n | nominal | mean | sigma | 95% interval of sigma | skewness | shift | late | early | mean check |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_sdfbbp_1/Q/CLK/rising_edge | cell_rise | (0.0966, 0.0234) | `SCE=0` | 200 | 379.49 ps | 379.25 ps | 5.289 ps | 4.816 to 5.865 ps | -0.03 | -0.66 | 1.0418 | 0.9582 | pass |
| sg13g2_sdfbbp_1/Q/CLK/rising_edge | rise_transition | (0.0966, 0.0234) | `SCE=0` | 200 | 103.06 ps | 102.88 ps | 2.522 ps | 2.297 to 2.797 ps | -0.14 | -0.98 | 1.0735 | 0.9265 | pass |
| sg13g2_sdfbbp_1/Q/CLK/rising_edge | cell_fall | (0.0966, 0.0234) | `SCE=0` | 200 | 322.52 ps | 323.01 ps | 4.719 ps | 4.298 to 5.233 ps | -0.18 | +1.45 | 1.0438 | 0.9562 | pass |
| sg13g2_sdfbbp_1/Q/CLK/rising_edge | fall_transition | (0.0966, 0.0234) | `SCE=0` | 200 | 79.02 ps | 79.20 ps | 2.282 ps | 2.078 to 2.530 ps | 0.11 | +1.12 | 1.0864 | 0.9136 | pass |
| sg13g2_sdfbbp_1/Q_N/CLK/rising_edge | cell_rise | (0.0966, 0.0234) | `SCE=0` | 200 | 303.51 ps | 303.90 ps | 4.736 ps | 4.313 to 5.252 ps | -0.04 | +1.16 | 1.0468 | 0.9532 | pass |
| sg13g2_sdfbbp_1/Q_N/CLK/rising_edge | rise_transition | (0.0966, 0.0234) | `SCE=1` | 200 | 108.73 ps | 108.77 ps | 2.477 ps | 2.255 to 2.746 ps | 0.01 | +0.22 | 1.0683 | 0.9317 | pass |
| sg13g2_sdfbbp_1/Q_N/CLK/rising_edge | cell_fall | (0.0966, 0.0234) | `SCE=0` | 200 | 346.64 ps | 346.99 ps | 5.269 ps | 4.798 to 5.843 ps | 0.02 | +0.95 | 1.0456 | 0.9544 | pass |
| sg13g2_sdfbbp_1/Q_N/CLK/rising_edge | fall_transition | (0.0966, 0.0234) | `SCE=0` | 200 | 96.55 ps | 96.86 ps | 2.169 ps | 1.975 to 2.405 ps | -0.08 | +1.98 | 1.0672 | 0.9328 | pass |
| sg13g2_sdfbbp_1/Q/CLK/rising_edge/SCE | cell_rise | (0.0966, 0.0234) | `SCE=1` | 200 | 379.49 ps | 379.23 ps | 5.277 ps | 4.805 to 5.852 ps | -0.01 | -0.72 | 1.0417 | 0.9583 | pass |
| sg13g2_sdfbbp_1/Q/CLK/rising_edge/SCE | rise_transition | (0.0966, 0.0234) | `SCE=1` | 200 | 103.06 ps | 102.88 ps | 2.522 ps | 2.297 to 2.797 ps | -0.14 | -0.98 | 1.0735 | 0.9265 | pass |
| sg13g2_sdfbbp_1/Q/CLK/rising_edge/SCE | cell_fall | (0.0966, 0.0234) | `SCE=1` | 200 | 322.50 ps | 322.99 ps | 4.719 ps | 4.298 to 5.233 ps | -0.18 | +1.45 | 1.0438 | 0.9562 | pass |
| sg13g2_sdfbbp_1/Q/CLK/rising_edge/SCE | fall_transition | (0.0966, 0.0234) | `SCE=1` | 200 | 79.02 ps | 79.20 ps | 2.282 ps | 2.078 to 2.530 ps | 0.11 | +1.12 | 1.0864 | 0.9136 | pass |
| sg13g2_sdfbbp_1/Q_N/CLK/rising_edge/SCE | cell_rise | (0.0966, 0.0234) | `SCE=1` | 200 | 303.48 ps | 303.87 ps | 4.736 ps | 4.313 to 5.252 ps | -0.04 | +1.16 | 1.0468 | 0.9532 | pass |
| sg13g2_sdfbbp_1/Q_N/CLK/rising_edge/SCE | rise_transition | (0.0966, 0.0234) | `SCE=1` | 200 | 108.73 ps | 108.77 ps | 2.477 ps | 2.255 to 2.746 ps | 0.01 | +0.22 | 1.0683 | 0.9317 | pass |
| sg13g2_sdfbbp_1/Q_N/CLK/rising_edge/SCE | cell_fall | (0.0966, 0.0234) | `SCE=1` | 200 | 346.64 ps | 346.97 ps | 5.256 ps | 4.786 to 5.828 ps | 0.04 | +0.89 | 1.0454 | 0.9546 | pass |
| sg13g2_sdfbbp_1/Q_N/CLK/rising_edge/SCE | fall_transition | (0.0966, 0.0234) | `SCE=1` | 200 | 96.55 ps | 96.85 ps | 2.167 ps | 1.974 to 2.403 ps | -0.09 | +1.95 | 1.0671 | 0.9329 | pass |
| sg13g2_sdfbbp_1/Q/RESET_B/clear | cell_fall | (0.0966, 0.0234) | `CLK=1 D=1` | 200 | 280.93 ps | 281.42 ps | 4.171 ps | 3.799 to 4.626 ps | 0.29 | +1.67 | 1.0445 | 0.9555 | pass |
| sg13g2_sdfbbp_1/Q/RESET_B/clear | fall_transition | (0.0966, 0.0234) | `CLK=1 D=1` | 200 | 79.30 ps | 79.48 ps | 2.282 ps | 2.079 to 2.531 ps | 0.10 | +1.09 | 1.0862 | 0.9138 | pass |
| sg13g2_sdfbbp_1/Q/SET_B/preset | cell_rise | (0.0966, 0.0234) | `CLK=1 D=0` | 200 | 216.56 ps | 216.07 ps | 3.477 ps | 3.166 to 3.855 ps | 0.17 | -2.01 | 1.0483 | 0.9517 | pass |
| sg13g2_sdfbbp_1/Q/SET_B/preset | rise_transition | (0.0966, 0.0234) | `CLK=0 D=0` | 200 | 102.70 ps | 102.52 ps | 2.534 ps | 2.308 to 2.811 ps | -0.14 | -1.01 | 1.0742 | 0.9258 | pass |
| sg13g2_sdfbbp_1/Q_N/RESET_B/preset | cell_rise | (0.0966, 0.0234) | `CLK=1 D=1` | 200 | 264.63 ps | 265.02 ps | 4.363 ps | 3.974 to 4.839 ps | 0.15 | +1.28 | 1.0494 | 0.9506 | pass |
| sg13g2_sdfbbp_1/Q_N/RESET_B/preset | rise_transition | (0.0966, 0.0234) | `CLK=1 D=0` | 200 | 113.34 ps | 113.36 ps | 2.467 ps | 2.246 to 2.735 ps | 0.02 | +0.12 | 1.0653 | 0.9347 | pass |
| sg13g2_sdfbbp_1/Q_N/SET_B/clear | cell_fall | (0.0966, 0.0234) | `CLK=1 D=1` | 200 | 179.46 ps | 179.48 ps | 3.359 ps | 3.059 to 3.725 ps | 0.06 | +0.06 | 1.0561 | 0.9439 | pass |
| sg13g2_sdfbbp_1/Q_N/SET_B/clear | fall_transition | (0.0966, 0.0234) | `CLK=0 D=0` | 200 | 87.14 ps | 87.44 ps | 2.406 ps | 2.191 to 2.668 ps | -0.13 | +1.74 | 1.0825 | 0.9175 | pass |
| sg13g2_sdfbbp_1/D/CLK/setup_rising | rise_constraint | (0.0186, 0.0186) | `RESET_B=1 SCD=0 SCE=0 SET_B=1` | 200 | 131.85 ps | 132.34 ps | 3.791 ps | 3.453 to 4.204 ps | 0.03 | +1.81 | 143.71 ps | 120.97 ps | pass |
| sg13g2_sdfbbp_1/D/CLK/setup_rising | fall_constraint | (0.0186, 0.0186) | `RESET_B=1 SCD=0 SCE=0 SET_B=1` | 200 | 175.22 ps | 175.44 ps | 4.056 ps | 3.693 to 4.497 ps | -0.10 | +0.79 | 187.61 ps | 163.28 ps | pass |
| sg13g2_sdfbbp_1/D/CLK/hold_rising | rise_constraint | (0.0186, 0.0186) | `RESET_B=1 SCD=0 SCE=0 SET_B=1 Q=1 before` | 200 | -89.72 ps | -89.99 ps | 2.911 ps | 2.651 to 3.228 ps | -0.22 | -1.30 | -81.26 ps | -98.72 ps | pass |
| sg13g2_sdfbbp_1/D/CLK/hold_rising | fall_constraint | (0.0186, 0.0186) | `RESET_B=1 SCD=0 SCE=0 SET_B=1 Q=0 before` | 200 | -99.93 ps | -99.93 ps | 3.249 ps | 2.958 to 3.602 ps | 0.15 | +0.01 | -90.19 ps | -109.68 ps | pass |
| sg13g2_sdfbbp_1/SCD/CLK/setup_rising | rise_constraint | (0.0186, 0.0186) | `D=0 RESET_B=1 SCE=1 SET_B=1` | 200 | 159.54 ps | 160.17 ps | 4.580 ps | 4.171 to 5.079 ps | 0.14 | +1.93 | 173.91 ps | 146.43 ps | pass |
| sg13g2_sdfbbp_1/SCD/CLK/setup_rising | fall_constraint | (0.0186, 0.0186) | `D=0 RESET_B=1 SCE=1 SET_B=1` | 200 | 211.94 ps | 211.83 ps | 4.861 ps | 4.427 to 5.391 ps | 0.07 | -0.32 | 226.41 ps | 197.24 ps | pass |
| sg13g2_sdfbbp_1/SCD/CLK/hold_rising | rise_constraint | (0.0186, 0.0186) | `D=0 RESET_B=1 SCE=1 SET_B=1 Q=1 before` | 200 | -115.31 ps | -115.77 ps | 3.727 ps | 3.394 to 4.133 ps | -0.03 | -1.74 | -104.59 ps | -126.95 ps | pass |
| sg13g2_sdfbbp_1/SCD/CLK/hold_rising | fall_constraint | (0.0186, 0.0186) | `D=0 RESET_B=1 SCE=1 SET_B=1 Q=0 before` | 200 | -128.42 ps | -128.14 ps | 3.873 ps | 3.527 to 4.294 ps | -0.03 | +1.01 | -116.52 ps | -139.76 ps | pass |
| sg13g2_sdfbbp_1/SCE/CLK/setup_rising | rise_constraint | (0.0186, 0.0186) | `D=1 RESET_B=1 SCD=0 SET_B=1` | 200 | 214.17 ps | 214.06 ps | 4.725 ps | 4.303 to 5.240 ps | -0.08 | -0.33 | 228.24 ps | 199.88 ps | pass |
| sg13g2_sdfbbp_1/SCE/CLK/setup_rising | fall_constraint | (0.0186, 0.0186) | `D=0 RESET_B=1 SCD=1 SET_B=1` | 200 | 177.78 ps | 178.03 ps | 4.039 ps | 3.679 to 4.479 ps | -0.09 | +0.87 | 190.15 ps | 165.91 ps | pass |
| sg13g2_sdfbbp_1/SCE/CLK/hold_rising | rise_constraint | (0.0186, 0.0186) | `D=0 RESET_B=1 SCD=1 SET_B=1 Q=1 before` | 200 | -98.41 ps | -98.79 ps | 3.368 ps | 3.067 to 3.735 ps | -0.03 | -1.60 | -88.68 ps | -108.89 ps | pass |
| sg13g2_sdfbbp_1/SCE/CLK/hold_rising | fall_constraint | (0.0186, 0.0186) | `D=0 RESET_B=1 SCD=1 SET_B=1 Q=0 before` | 200 | -100.73 ps | -100.75 ps | 3.211 ps | 2.924 to 3.561 ps | 0.15 | -0.07 | -91.12 ps | -110.38 ps | pass |
| sg13g2_sdfbbp_1/RESET_B/CLK/recovery_rising | rise_constraint | (0.0186, 0.0186) | `D=1 SCD=0 SCE=0 SET_B=1` | 200 | 76.95 ps | 77.31 ps | 3.212 ps | 2.925 to 3.562 ps | 0.29 | +1.61 | 86.95 ps | 67.68 ps | pass |
| sg13g2_sdfbbp_1/RESET_B/CLK/removal_rising | rise_constraint | (0.0186, 0.0186) | `D=1 SCD=0 SCE=0 SET_B=1` | 200 | -41.85 ps | -41.94 ps | 2.443 ps | 2.225 to 2.709 ps | -0.16 | -0.54 | -34.61 ps | -49.27 ps | pass |
| sg13g2_sdfbbp_1/SET_B/CLK/recovery_rising | rise_constraint | (0.0186, 0.0186) | `D=0 RESET_B=1 SCD=0 SCE=0` | 200 | 38.32 ps | 38.29 ps | 2.342 ps | 2.133 to 2.597 ps | -0.08 | -0.18 | 45.32 ps | 31.26 ps | pass |
| sg13g2_sdfbbp_1/SET_B/CLK/removal_rising | rise_constraint | (0.0186, 0.0186) | `D=0 RESET_B=1 SCD=0 SCE=0` | 200 | 27.99 ps | 28.05 ps | 2.502 ps | 2.279 to 2.775 ps | -0.00 | +0.32 | 35.55 ps | 20.54 ps | pass |
| sg13g2_sdfbbp_1/SET_B/RESET_B/non_seq_setup_rising | rise_constraint | (0.0186, 0.0186) | `CLK=0 D=0 SCD=0 SCE=0` | 200 | 107.39 ps | 107.67 ps | 3.105 ps | 2.827 to 3.443 ps | 0.18 | +1.29 | 116.98 ps | 98.36 ps | pass |
| sg13g2_sdfbbp_1/SET_B/RESET_B/non_seq_hold_rising | rise_constraint | (0.0186, 0.0186) | `CLK=0 D=0 SCD=0 SCE=0` | 200 | -77.38 ps | -77.48 ps | 2.427 ps | 2.210 to 2.692 ps | -0.24 | -0.55 | -70.20 ps | -84.76 ps | pass |
| sg13g2_sdfbbp_1/CLK/CLK/min_pulse_width | rise_constraint | (0.0186) | `SCD falls` | 200 | 94.38 ps | 95.01 ps | 2.648 ps | 2.411 to 2.936 ps | 0.37 | +3.40 | 102.96 ps | 87.07 ps | pass |
| sg13g2_sdfbbp_1/CLK/CLK/min_pulse_width | fall_constraint | (0.0186) | `D falls` | 200 | 125.62 ps | 125.64 ps | 3.555 ps | 3.238 to 3.942 ps | -0.24 | +0.06 | 136.30 ps | 114.97 ps | pass |
| sg13g2_sdfbbp_1/RESET_B/RESET_B/min_pulse_width | fall_constraint | (0.0186) | `CLK=0` | 200 | 145.84 ps | 146.69 ps | 3.624 ps | 3.300 to 4.019 ps | 0.25 | +3.30 | 157.56 ps | 135.82 ps | pass |
| sg13g2_sdfbbp_1/SET_B/SET_B/min_pulse_width | fall_constraint | (0.0186) | `CLK=0` | 200 | 93.99 ps | 93.35 ps | 2.900 ps | 2.641 to 3.216 ps | -0.14 | -3.11 | 102.05 ps | 84.65 ps | pass |

## sg13g2_slgcp_1

200 samples of base seed 12, mos_tt at 27 °C, models .lib cornerMOSlv.lib mos_tt_mismatch.

| arc | table | point | state | n | nominal | mean | sigma | 95% interval of sigma | skewness | shift | late | early | mean check |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_slgcp_1/GCLK/CLK/combinational | cell_rise | (0.0966, 0.0234) | `GATE=1 SCE=1` | 200 | 168.04 ps | 167.79 ps | 2.890 ps | 2.632 to 3.205 ps | 0.25 | -1.23 | 1.0517 | 0.9483 | pass |
| sg13g2_slgcp_1/GCLK/CLK/combinational | rise_transition | (0.0966, 0.0234) | `GATE=1 SCE=1` | 200 | 104.49 ps | 104.27 ps | 2.359 ps | 2.148 to 2.616 ps | 0.03 | -1.34 | 1.0679 | 0.9321 | pass |
| sg13g2_slgcp_1/GCLK/CLK/combinational | cell_fall | (0.0966, 0.0234) | `GATE=1 SCE=1` | 200 | 149.25 ps | 149.40 ps | 2.769 ps | 2.521 to 3.070 ps | -0.18 | +0.79 | 1.0556 | 0.9444 | pass |
| sg13g2_slgcp_1/GCLK/CLK/combinational | fall_transition | (0.0966, 0.0234) | `GATE=1 SCE=1` | 200 | 79.34 ps | 79.47 ps | 2.316 ps | 2.109 to 2.568 ps | -0.20 | +0.79 | 1.0874 | 0.9126 | pass |
| sg13g2_slgcp_1/GATE/CLK/setup_rising | rise_constraint | (0.0186, 0.0186) | `SCE=0` | 200 | 89.74 ps | 89.91 ps | 2.281 ps | 2.077 to 2.529 ps | 0.20 | +1.10 | 96.76 ps | 83.07 ps | pass |
| sg13g2_slgcp_1/GATE/CLK/setup_rising | fall_constraint | (0.0186, 0.0186) | `SCE=0` | 200 | 92.48 ps | 92.61 ps | 2.756 ps | 2.510 to 3.056 ps | -0.15 | +0.65 | 100.87 ps | 84.34 ps | pass |
| sg13g2_slgcp_1/GATE/CLK/hold_rising | rise_constraint | (0.0186, 0.0186) | `SCE=0` | 200 | -50.08 ps | -50.09 ps | 1.669 ps | 1.520 to 1.851 ps | -0.31 | -0.06 | -45.08 ps | -55.10 ps | pass |
| sg13g2_slgcp_1/GATE/CLK/hold_rising | fall_constraint | (0.0186, 0.0186) | `SCE=0` | 200 | -73.87 ps | -73.91 ps | 2.260 ps | 2.058 to 2.506 ps | 0.15 | -0.27 | -67.14 ps | -80.69 ps | pass |
| sg13g2_slgcp_1/SCE/CLK/setup_rising | rise_constraint | (0.0186, 0.0186) | `GATE=0` | 200 | 94.90 ps | 95.01 ps | 2.486 ps | 2.264 to 2.757 ps | -0.05 | +0.66 | 102.47 ps | 87.56 ps | pass |
| sg13g2_slgcp_1/SCE/CLK/setup_rising | fall_constraint | (0.0186, 0.0186) | `GATE=0` | 200 | 100.44 ps | 100.65 ps | 2.880 ps | 2.623 to 3.194 ps | -0.13 | +1.05 | 109.29 ps | 92.01 ps | pass |
| sg13g2_slgcp_1/SCE/CLK/hold_rising | rise_constraint | (0.0186, 0.0186) | `GATE=0` | 200 | -55.16 ps | -55.01 ps | 1.910 ps | 1.740 to 2.119 ps | 0.03 | +1.06 | -49.28 ps | -60.75 ps | pass |
| sg13g2_slgcp_1/SCE/CLK/hold_rising | fall_constraint | (0.0186, 0.0186) | `GATE=0` | 200 | -81.94 ps | -81.96 ps | 2.376 ps | 2.163 to 2.635 ps | 0.11 | -0.15 | -74.84 ps | -89.09 ps | pass |
| sg13g2_slgcp_1/CLK/CLK/min_pulse_width | rise_constraint | (0.0186) | `GATE=1 SCE=0` | 200 | 67.15 ps | 67.15 ps | 1.342 ps | 1.222 to 1.488 ps | 0.31 | -0.05 | 71.17 ps | 63.12 ps | pass |
| sg13g2_slgcp_1/CLK/CLK/min_pulse_width | fall_constraint | (0.0186) | `GATE falls` | 200 | 102.41 ps | 102.34 ps | 2.415 ps | 2.199 to 2.678 ps | -0.07 | -0.43 | 109.58 ps | 95.10 ps | pass |


## Effort

| figure | value |
|---|---|
| decks | 1569 |
| simulated | 1200 |
| from the cache | 369 |
| failed | 0 |
| workers | 6 |
| wall time | 6342.8 s |
| summed ngspice time | 37812.8 s |
| ngspice time recorded with the cached decks | 3442.2 s |
