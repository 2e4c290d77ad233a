# Results

Each figure below names the run that made it. The runs were made on the development machine (8 cores, no other load unless a row says so) from the commits that carry this file.

## CI sample

The CI sample is sg13g2_lgcp_1 and sg13g2_dlhq_1 at mos_tt, 1.2 V and 27 °C. The figures in this table come from the clean-clone CI run described under Effort, which ran `codrift run --corner mos_tt --temp 27 --cells sg13g2_lgcp_1,sg13g2_dlhq_1 --name ci --jobs 8`, `codrift check runs/ci --jobs 8` and `signoff run signoff/codrift.toml`.

| figure | target | result |
|---|---|---|
| signoff verdict | SIGNOFF OPEN with only rows not built yet, or PASS | CI_VERDICT |
| kit median error of delays and slews (signoff reference) | within 25 percent | CI_MEDIAN |
| kit median error at the kit's grid points (runs/ci/report.md) | within 25 percent | 0.8 percent (lgcp_1, 196 points), 0.9 percent (dlhq_1, 392 points) |
| signoff arcs (delay, slew, capacitance, constraints at one point) | pass | CI_ARCS |
| faults caught | both | CI_FAULTS |
| constraint points within 2 ps of direct runs | every written point | 1326 of 1326 |
| one-third points within 5 percent or 2 ps | every point | 152 of 152, worst -1.92 ps against a limit of 2.74 ps (lgcp_1 GATE hold_rising rise_constraint at 0.039 ns, 0.039 ns) |
| decks simulated on an immediate rerun | 0 | CI_RERUN |
| probes per constraint search | recorded | mean 11.7, maximum 25 (1352 searches) |
| codrift's own CPU time against the summed ngspice time | under 5 percent | CI_SHARE |

The two faults are caught as follows.

| fault | planted as | caught by |
|---|---|---|
| rise and fall exchanged on the GATE setup arc of sg13g2_lgcp_1 | tests/faults/lgcp_setup_rise_fall_swap.patch on the Liberty writer | `codrift check --fail-fast`: the rise table fails 2 ps above its written values |
| XN0 of sg13g2_dlhq_1 at 260 nm | tests/faults/dlhq_long_gate_inverter.sh characterises a copy of the netlist | signoff arcs against the kit netlist |

## Grids

Refinement keeps a midpoint that straight-line interpolation misses by more than 2.5 percent or 1 ps, whichever is larger, and stops after 3 passes (runs/ci/refinement.md).

| arc | kit grid | written grid |
|---|---|---|
| sg13g2_lgcp_1 CLK to GCLK | 7x7 | 7x9 |
| sg13g2_lgcp_1 GATE setup_rising | 4x4 | 13x12 |
| sg13g2_lgcp_1 GATE hold_rising | 4x4 | 13x13 |
| sg13g2_dlhq_1 D to Q | 7x7 | 9x10 |
| sg13g2_dlhq_1 GATE to Q | 7x7 | 7x9 |
| sg13g2_dlhq_1 D setup_falling | 4x4 | 13x13 |
| sg13g2_dlhq_1 D hold_falling | 4x4 | 13x13 |

The constraint tables bend sharply between the kit's first two slews (0.0186 and 0.516 ns), so they gain points in every pass. The last pass still kept midpoints near the sharpest slews (4.5 times the refinement limit in lgcp_1 setup at a clock slew of 0.081 ns). The direct check at the diagonal one-third points covers those intervals and found no miss.

## Effort and scaling

CI_EFFORT

| run | command | wall time | summed ngspice time |
|---|---|---|---|
| j1 | `codrift run --cells sg13g2_lgcp_1,sg13g2_dlhq_1 --no-refine --jobs 1`, pinned to one core, empty cache | J1_WALL | J1_NGSPICE |
| j2 | the same with `--jobs 2`, pinned to two other cores, empty cache | J2_WALL | J2_NGSPICE |

J_RATIO
