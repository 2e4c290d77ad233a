# Sigma against other seeds

Each figure's sigma in runs/mc_seed11 against runs/mc_seed12: within 30 percent of the reference or 0.5 ps, whichever is larger.

| figure | sigma | reference sigma | ratio | verdict |
|---|---|---|---|---|
| sg13g2_buf_2/X/A/combinational:cell_rise at (0.0966, 0.0468) | 3.101 ps | 2.896 ps | 1.071 | pass |
| sg13g2_buf_2/X/A/combinational:rise_transition at (0.0966, 0.0468) | 2.624 ps | 2.242 ps | 1.170 | pass |
| sg13g2_buf_2/X/A/combinational:cell_fall at (0.0966, 0.0468) | 2.140 ps | 2.277 ps | 0.940 | pass |
| sg13g2_buf_2/X/A/combinational:fall_transition at (0.0966, 0.0468) | 1.438 ps | 1.627 ps | 0.884 | pass |
| sg13g2_dfrbp_2/Q/CLK/rising_edge:cell_rise at (0.0966, 0.0468) | 4.827 ps | 5.157 ps | 0.936 | pass |
| sg13g2_dfrbp_2/Q/CLK/rising_edge:rise_transition at (0.0966, 0.0468) | 2.146 ps | 2.196 ps | 0.977 | pass |
| sg13g2_dfrbp_2/Q/CLK/rising_edge:cell_fall at (0.0966, 0.0468) | 3.269 ps | 3.303 ps | 0.990 | pass |
| sg13g2_dfrbp_2/Q/CLK/rising_edge:fall_transition at (0.0966, 0.0468) | 1.452 ps | 1.564 ps | 0.928 | pass |
| sg13g2_dfrbp_2/Q_N/CLK/rising_edge:cell_rise at (0.0966, 0.0468) | 3.278 ps | 3.369 ps | 0.973 | pass |
| sg13g2_dfrbp_2/Q_N/CLK/rising_edge:rise_transition at (0.0966, 0.0468) | 2.084 ps | 2.315 ps | 0.900 | pass |
| sg13g2_dfrbp_2/Q_N/CLK/rising_edge:cell_fall at (0.0966, 0.0468) | 4.168 ps | 3.417 ps | 1.220 | pass |
| sg13g2_dfrbp_2/Q_N/CLK/rising_edge:fall_transition at (0.0966, 0.0468) | 1.655 ps | 1.290 ps | 1.283 | pass |
| sg13g2_dfrbp_2/Q/RESET_B/clear:cell_fall at (0.0966, 0.0468) | 6.432 ps | 6.627 ps | 0.971 | pass |
| sg13g2_dfrbp_2/Q/RESET_B/clear:fall_transition at (0.0966, 0.0468) | 1.419 ps | 1.545 ps | 0.919 | pass |
| sg13g2_dfrbp_2/Q_N/RESET_B/preset:cell_rise at (0.0966, 0.0468) | 6.601 ps | 6.426 ps | 1.027 | pass |
| sg13g2_dfrbp_2/Q_N/RESET_B/preset:rise_transition at (0.0966, 0.0468) | 2.269 ps | 2.376 ps | 0.955 | pass |
| sg13g2_dfrbp_2/D/CLK/setup_rising:rise_constraint at (0.0186, 0.0186) | 3.548 ps | 3.956 ps | 0.897 | pass |
| sg13g2_dfrbp_2/D/CLK/setup_rising:fall_constraint at (0.0186, 0.0186) | 3.675 ps | 3.978 ps | 0.924 | pass |
| sg13g2_dfrbp_2/D/CLK/hold_rising:rise_constraint at (0.0186, 0.0186) | 2.527 ps | 2.849 ps | 0.887 | pass |
| sg13g2_dfrbp_2/D/CLK/hold_rising:fall_constraint at (0.0186, 0.0186) | 1.774 ps | 1.857 ps | 0.955 | pass |
| sg13g2_dfrbp_2/RESET_B/CLK/recovery_rising:rise_constraint at (0.0186, 0.0186) | 3.592 ps | 4.178 ps | 0.860 | pass |
| sg13g2_dfrbp_2/RESET_B/CLK/removal_rising:rise_constraint at (0.0186, 0.0186) | 3.133 ps | 3.670 ps | 0.854 | pass |
| sg13g2_dfrbp_2/CLK/CLK/min_pulse_width:rise_constraint at (0.0186) | 4.370 ps | 4.802 ps | 0.910 | pass |
| sg13g2_dfrbp_2/CLK/CLK/min_pulse_width:fall_constraint at (0.0186) | 3.294 ps | 3.812 ps | 0.864 | pass |
| sg13g2_dfrbp_2/RESET_B/RESET_B/min_pulse_width:fall_constraint at (0.0186) | 2.998 ps | 3.003 ps | 0.998 | pass |
| sg13g2_dlhq_1/Q/D/combinational:cell_rise at (0.0966, 0.0234) | 3.934 ps | 3.993 ps | 0.985 | pass |
| sg13g2_dlhq_1/Q/D/combinational:rise_transition at (0.0966, 0.0234) | 2.398 ps | 2.378 ps | 1.008 | pass |
| sg13g2_dlhq_1/Q/D/combinational:cell_fall at (0.0966, 0.0234) | 3.026 ps | 3.014 ps | 1.004 | pass |
| sg13g2_dlhq_1/Q/D/combinational:fall_transition at (0.0966, 0.0234) | 2.241 ps | 2.190 ps | 1.023 | pass |
| sg13g2_dlhq_1/Q/GATE/rising_edge:cell_rise at (0.0966, 0.0234) | 3.573 ps | 3.459 ps | 1.033 | pass |
| sg13g2_dlhq_1/Q/GATE/rising_edge:rise_transition at (0.0966, 0.0234) | 2.397 ps | 2.378 ps | 1.008 | pass |
| sg13g2_dlhq_1/Q/GATE/rising_edge:cell_fall at (0.0966, 0.0234) | 3.630 ps | 3.265 ps | 1.112 | pass |
| sg13g2_dlhq_1/Q/GATE/rising_edge:fall_transition at (0.0966, 0.0234) | 2.238 ps | 2.187 ps | 1.023 | pass |
| sg13g2_dlhq_1/D/GATE/setup_falling:rise_constraint at (0.0186, 0.0186) | 2.160 ps | 2.173 ps | 0.994 | pass |
| sg13g2_dlhq_1/D/GATE/setup_falling:fall_constraint at (0.0186, 0.0186) | 2.043 ps | 2.244 ps | 0.910 | pass |
| sg13g2_dlhq_1/D/GATE/hold_falling:rise_constraint at (0.0186, 0.0186) | 2.090 ps | 2.138 ps | 0.978 | pass |
| sg13g2_dlhq_1/D/GATE/hold_falling:fall_constraint at (0.0186, 0.0186) | 1.863 ps | 2.004 ps | 0.930 | pass |
| sg13g2_dlhq_1/GATE/GATE/min_pulse_width:rise_constraint at (0.0186) | 1.710 ps | 1.621 ps | 1.055 | pass |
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
| sg13g2_lgcp_1/GCLK/CLK/combinational:cell_rise at (0.0966, 0.0234) | 3.049 ps | 2.947 ps | 1.034 | pass |
| sg13g2_lgcp_1/GCLK/CLK/combinational:rise_transition at (0.0966, 0.0234) | 2.606 ps | 2.258 ps | 1.154 | pass |
| sg13g2_lgcp_1/GCLK/CLK/combinational:cell_fall at (0.0966, 0.0234) | 2.753 ps | 2.563 ps | 1.074 | pass |
| sg13g2_lgcp_1/GCLK/CLK/combinational:fall_transition at (0.0966, 0.0234) | 2.315 ps | 2.182 ps | 1.061 | pass |
| sg13g2_lgcp_1/GATE/CLK/setup_rising:rise_constraint at (0.0186, 0.0186) | 2.314 ps | 2.427 ps | 0.954 | pass |
| sg13g2_lgcp_1/GATE/CLK/setup_rising:fall_constraint at (0.0186, 0.0186) | 2.032 ps | 2.034 ps | 0.999 | pass |
| sg13g2_lgcp_1/GATE/CLK/hold_rising:rise_constraint at (0.0186, 0.0186) | 1.707 ps | 1.797 ps | 0.950 | pass |
| sg13g2_lgcp_1/GATE/CLK/hold_rising:fall_constraint at (0.0186, 0.0186) | 1.750 ps | 1.879 ps | 0.932 | pass |
| sg13g2_lgcp_1/CLK/CLK/min_pulse_width:rise_constraint at (0.0186) | 1.348 ps | 1.377 ps | 0.979 | pass |
| sg13g2_lgcp_1/CLK/CLK/min_pulse_width:fall_constraint at (0.0186) | 1.886 ps | 2.064 ps | 0.914 | pass |
| sg13g2_sdfbbp_1/Q/CLK/rising_edge:cell_rise at (0.0966, 0.0234) | 5.175 ps | 5.289 ps | 0.978 | pass |
| sg13g2_sdfbbp_1/Q/CLK/rising_edge:rise_transition at (0.0966, 0.0234) | 2.127 ps | 2.522 ps | 0.843 | pass |
| sg13g2_sdfbbp_1/Q/CLK/rising_edge:cell_fall at (0.0966, 0.0234) | 4.252 ps | 4.719 ps | 0.901 | pass |
| sg13g2_sdfbbp_1/Q/CLK/rising_edge:fall_transition at (0.0966, 0.0234) | 2.298 ps | 2.282 ps | 1.007 | pass |
| sg13g2_sdfbbp_1/Q_N/CLK/rising_edge:cell_rise at (0.0966, 0.0234) | 3.963 ps | 4.736 ps | 0.837 | pass |
| sg13g2_sdfbbp_1/Q_N/CLK/rising_edge:rise_transition at (0.0966, 0.0234) | 2.252 ps | 2.477 ps | 0.909 | pass |
| sg13g2_sdfbbp_1/Q_N/CLK/rising_edge:cell_fall at (0.0966, 0.0234) | 4.878 ps | 5.269 ps | 0.926 | pass |
| sg13g2_sdfbbp_1/Q_N/CLK/rising_edge:fall_transition at (0.0966, 0.0234) | 2.073 ps | 2.169 ps | 0.956 | pass |
| sg13g2_sdfbbp_1/Q/CLK/rising_edge/SCE:cell_rise at (0.0966, 0.0234) | 5.158 ps | 5.277 ps | 0.977 | pass |
| sg13g2_sdfbbp_1/Q/CLK/rising_edge/SCE:rise_transition at (0.0966, 0.0234) | 2.126 ps | 2.522 ps | 0.843 | pass |
| sg13g2_sdfbbp_1/Q/CLK/rising_edge/SCE:cell_fall at (0.0966, 0.0234) | 4.251 ps | 4.719 ps | 0.901 | pass |
| sg13g2_sdfbbp_1/Q/CLK/rising_edge/SCE:fall_transition at (0.0966, 0.0234) | 2.298 ps | 2.282 ps | 1.007 | pass |
| sg13g2_sdfbbp_1/Q_N/CLK/rising_edge/SCE:cell_rise at (0.0966, 0.0234) | 3.963 ps | 4.736 ps | 0.837 | pass |
| sg13g2_sdfbbp_1/Q_N/CLK/rising_edge/SCE:rise_transition at (0.0966, 0.0234) | 2.252 ps | 2.477 ps | 0.909 | pass |
| sg13g2_sdfbbp_1/Q_N/CLK/rising_edge/SCE:cell_fall at (0.0966, 0.0234) | 4.918 ps | 5.256 ps | 0.936 | pass |
| sg13g2_sdfbbp_1/Q_N/CLK/rising_edge/SCE:fall_transition at (0.0966, 0.0234) | 2.082 ps | 2.167 ps | 0.961 | pass |
| sg13g2_sdfbbp_1/Q/RESET_B/clear:cell_fall at (0.0966, 0.0234) | 4.190 ps | 4.171 ps | 1.004 | pass |
| sg13g2_sdfbbp_1/Q/RESET_B/clear:fall_transition at (0.0966, 0.0234) | 2.297 ps | 2.282 ps | 1.006 | pass |
| sg13g2_sdfbbp_1/Q/SET_B/preset:cell_rise at (0.0966, 0.0234) | 3.822 ps | 3.477 ps | 1.099 | pass |
| sg13g2_sdfbbp_1/Q/SET_B/preset:rise_transition at (0.0966, 0.0234) | 2.135 ps | 2.534 ps | 0.842 | pass |
| sg13g2_sdfbbp_1/Q_N/RESET_B/preset:cell_rise at (0.0966, 0.0234) | 3.967 ps | 4.363 ps | 0.909 | pass |
| sg13g2_sdfbbp_1/Q_N/RESET_B/preset:rise_transition at (0.0966, 0.0234) | 2.234 ps | 2.467 ps | 0.906 | pass |
| sg13g2_sdfbbp_1/Q_N/SET_B/clear:cell_fall at (0.0966, 0.0234) | 3.626 ps | 3.359 ps | 1.080 | pass |
| sg13g2_sdfbbp_1/Q_N/SET_B/clear:fall_transition at (0.0966, 0.0234) | 2.256 ps | 2.406 ps | 0.938 | pass |
| sg13g2_sdfbbp_1/D/CLK/setup_rising:rise_constraint at (0.0186, 0.0186) | 3.955 ps | 3.791 ps | 1.043 | pass |
| sg13g2_sdfbbp_1/D/CLK/setup_rising:fall_constraint at (0.0186, 0.0186) | 4.166 ps | 4.056 ps | 1.027 | pass |
| sg13g2_sdfbbp_1/D/CLK/hold_rising:rise_constraint at (0.0186, 0.0186) | 3.044 ps | 2.911 ps | 1.046 | pass |
| sg13g2_sdfbbp_1/D/CLK/hold_rising:fall_constraint at (0.0186, 0.0186) | 3.113 ps | 3.249 ps | 0.958 | pass |
| sg13g2_sdfbbp_1/SCD/CLK/setup_rising:rise_constraint at (0.0186, 0.0186) | 4.386 ps | 4.580 ps | 0.958 | pass |
| sg13g2_sdfbbp_1/SCD/CLK/setup_rising:fall_constraint at (0.0186, 0.0186) | 4.372 ps | 4.861 ps | 0.899 | pass |
| sg13g2_sdfbbp_1/SCD/CLK/hold_rising:rise_constraint at (0.0186, 0.0186) | 3.541 ps | 3.727 ps | 0.950 | pass |
| sg13g2_sdfbbp_1/SCD/CLK/hold_rising:fall_constraint at (0.0186, 0.0186) | 3.414 ps | 3.873 ps | 0.882 | pass |
| sg13g2_sdfbbp_1/SCE/CLK/setup_rising:rise_constraint at (0.0186, 0.0186) | 4.194 ps | 4.725 ps | 0.888 | pass |
| sg13g2_sdfbbp_1/SCE/CLK/setup_rising:fall_constraint at (0.0186, 0.0186) | 4.162 ps | 4.039 ps | 1.030 | pass |
| sg13g2_sdfbbp_1/SCE/CLK/hold_rising:rise_constraint at (0.0186, 0.0186) | 3.291 ps | 3.368 ps | 0.977 | pass |
| sg13g2_sdfbbp_1/SCE/CLK/hold_rising:fall_constraint at (0.0186, 0.0186) | 3.078 ps | 3.211 ps | 0.958 | pass |
| sg13g2_sdfbbp_1/RESET_B/CLK/recovery_rising:rise_constraint at (0.0186, 0.0186) | 3.603 ps | 3.212 ps | 1.122 | pass |
| sg13g2_sdfbbp_1/RESET_B/CLK/removal_rising:rise_constraint at (0.0186, 0.0186) | 2.536 ps | 2.443 ps | 1.038 | pass |
| sg13g2_sdfbbp_1/SET_B/CLK/recovery_rising:rise_constraint at (0.0186, 0.0186) | 2.462 ps | 2.342 ps | 1.051 | pass |
| sg13g2_sdfbbp_1/SET_B/CLK/removal_rising:rise_constraint at (0.0186, 0.0186) | 2.241 ps | 2.502 ps | 0.896 | pass |
| sg13g2_sdfbbp_1/SET_B/RESET_B/non_seq_setup_rising:rise_constraint at (0.0186, 0.0186) | 2.785 ps | 3.105 ps | 0.897 | pass |
| sg13g2_sdfbbp_1/SET_B/RESET_B/non_seq_hold_rising:rise_constraint at (0.0186, 0.0186) | 2.235 ps | 2.427 ps | 0.921 | pass |
| sg13g2_sdfbbp_1/CLK/CLK/min_pulse_width:rise_constraint at (0.0186) | 2.741 ps | 2.648 ps | 1.035 | pass |
| sg13g2_sdfbbp_1/CLK/CLK/min_pulse_width:fall_constraint at (0.0186) | 3.567 ps | 3.555 ps | 1.003 | pass |
| sg13g2_sdfbbp_1/RESET_B/RESET_B/min_pulse_width:fall_constraint at (0.0186) | 3.324 ps | 3.624 ps | 0.917 | pass |
| sg13g2_sdfbbp_1/SET_B/SET_B/min_pulse_width:fall_constraint at (0.0186) | 2.979 ps | 2.900 ps | 1.027 | pass |
| sg13g2_slgcp_1/GCLK/CLK/combinational:cell_rise at (0.0966, 0.0234) | 2.951 ps | 2.890 ps | 1.021 | pass |
| sg13g2_slgcp_1/GCLK/CLK/combinational:rise_transition at (0.0966, 0.0234) | 2.402 ps | 2.359 ps | 1.018 | pass |
| sg13g2_slgcp_1/GCLK/CLK/combinational:cell_fall at (0.0966, 0.0234) | 2.668 ps | 2.769 ps | 0.964 | pass |
| sg13g2_slgcp_1/GCLK/CLK/combinational:fall_transition at (0.0966, 0.0234) | 2.206 ps | 2.316 ps | 0.953 | pass |
| sg13g2_slgcp_1/GATE/CLK/setup_rising:rise_constraint at (0.0186, 0.0186) | 2.363 ps | 2.281 ps | 1.036 | pass |
| sg13g2_slgcp_1/GATE/CLK/setup_rising:fall_constraint at (0.0186, 0.0186) | 2.547 ps | 2.756 ps | 0.924 | pass |
| sg13g2_slgcp_1/GATE/CLK/hold_rising:rise_constraint at (0.0186, 0.0186) | 1.989 ps | 1.669 ps | 1.192 | pass |
| sg13g2_slgcp_1/GATE/CLK/hold_rising:fall_constraint at (0.0186, 0.0186) | 2.210 ps | 2.260 ps | 0.978 | pass |
| sg13g2_slgcp_1/SCE/CLK/setup_rising:rise_constraint at (0.0186, 0.0186) | 2.712 ps | 2.486 ps | 1.091 | pass |
| sg13g2_slgcp_1/SCE/CLK/setup_rising:fall_constraint at (0.0186, 0.0186) | 2.588 ps | 2.880 ps | 0.898 | pass |
| sg13g2_slgcp_1/SCE/CLK/hold_rising:rise_constraint at (0.0186, 0.0186) | 2.213 ps | 1.910 ps | 1.158 | pass |
| sg13g2_slgcp_1/SCE/CLK/hold_rising:fall_constraint at (0.0186, 0.0186) | 2.234 ps | 2.376 ps | 0.940 | pass |
| sg13g2_slgcp_1/CLK/CLK/min_pulse_width:rise_constraint at (0.0186) | 1.339 ps | 1.342 ps | 0.998 | pass |
| sg13g2_slgcp_1/CLK/CLK/min_pulse_width:fall_constraint at (0.0186) | 2.277 ps | 2.415 ps | 0.943 | pass |

128 of 128 figures pass.
