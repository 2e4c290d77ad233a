# Sigma against other seeds

Each figure's sigma in runs/dllrq_seed11 against runs/dllrq_seed12: within 30 percent of the reference or 0.5 ps, whichever is larger.

| figure | sigma | reference sigma | ratio | verdict |
|---|---|---|---|---|
| sg13g2_dllrq_1/Q/D/combinational:cell_rise at (0.0966, 0.0234) | 3.659 ps | 3.940 ps | 0.929 | pass |
| sg13g2_dllrq_1/Q/D/combinational:rise_transition at (0.0966, 0.0234) | 2.298 ps | 2.415 ps | 0.951 | pass |
| sg13g2_dllrq_1/Q/D/combinational:cell_fall at (0.0966, 0.0234) | 3.450 ps | 3.390 ps | 1.018 | pass |
| sg13g2_dllrq_1/Q/D/combinational:fall_transition at (0.0966, 0.0234) | 2.417 ps | 2.220 ps | 1.089 | pass |
| sg13g2_dllrq_1/Q/GATE_N/falling_edge:cell_rise at (0.0966, 0.0234) | 3.758 ps | 3.715 ps | 1.011 | pass |
| sg13g2_dllrq_1/Q/GATE_N/falling_edge:rise_transition at (0.0966, 0.0234) | 2.293 ps | 2.409 ps | 0.952 | pass |
| sg13g2_dllrq_1/Q/GATE_N/falling_edge:cell_fall at (0.0966, 0.0234) | 3.613 ps | 3.748 ps | 0.964 | pass |
| sg13g2_dllrq_1/Q/GATE_N/falling_edge:fall_transition at (0.0966, 0.0234) | 2.414 ps | 2.214 ps | 1.090 | pass |
| sg13g2_dllrq_1/Q/RESET_B/clear:cell_fall at (0.0966, 0.0234) | 3.224 ps | 2.936 ps | 1.098 | pass |
| sg13g2_dllrq_1/Q/RESET_B/clear:fall_transition at (0.0966, 0.0234) | 2.501 ps | 2.275 ps | 1.100 | pass |
| sg13g2_dllrq_1/Q/RESET_B/preset:cell_rise at (0.0966, 0.0234) | 3.114 ps | 3.360 ps | 0.927 | pass |
| sg13g2_dllrq_1/Q/RESET_B/preset:rise_transition at (0.0966, 0.0234) | 2.299 ps | 2.418 ps | 0.951 | pass |
| sg13g2_dllrq_1/D/GATE_N/setup_rising:rise_constraint at (0.0186, 0.0186) | 2.369 ps | 2.674 ps | 0.886 | pass |
| sg13g2_dllrq_1/D/GATE_N/setup_rising:fall_constraint at (0.0186, 0.0186) | 2.037 ps | 2.043 ps | 0.997 | pass |
| sg13g2_dllrq_1/D/GATE_N/hold_rising:rise_constraint at (0.0186, 0.0186) | 2.333 ps | 2.580 ps | 0.904 | pass |
| sg13g2_dllrq_1/D/GATE_N/hold_rising:fall_constraint at (0.0186, 0.0186) | 2.008 ps | 1.963 ps | 1.023 | pass |
| sg13g2_dllrq_1/RESET_B/GATE_N/recovery_rising:rise_constraint at (0.0186, 0.0186) | 1.951 ps | 2.049 ps | 0.953 | pass |
| sg13g2_dllrq_1/RESET_B/GATE_N/removal_rising:rise_constraint at (0.0186, 0.0186) | 2.012 ps | 2.004 ps | 1.004 | pass |
| sg13g2_dllrq_1/GATE_N/GATE_N/min_pulse_width:fall_constraint at (0.0186) | 2.404 ps | 2.799 ps | 0.859 | pass |
| sg13g2_dllrq_1/RESET_B/RESET_B/min_pulse_width:fall_constraint at (0.0186) | 2.108 ps | 1.949 ps | 1.082 | pass |

20 of 20 figures pass.
