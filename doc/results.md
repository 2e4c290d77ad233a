# Results

Each figure below names the run that made it. The runs were made on the development machine (8 cores, no other load unless a row says so) from the commits that carry this file.

## CI sample

The CI sample is sg13g2_lgcp_1 and sg13g2_dlhq_1 at mos_tt, 1.2 V and 27 °C. The figures in this table come from the clean-clone CI run described under Effort, which ran `codrift run --corner mos_tt --temp 27 --cells sg13g2_lgcp_1,sg13g2_dlhq_1 --name ci --jobs 8`, `codrift check runs/ci --jobs 8` and `signoff run signoff/codrift.toml`.

| figure | target | result |
|---|---|---|
| signoff verdict | SIGNOFF OPEN with only rows not built yet, or PASS | SIGNOFF OPEN: rebuilt, reference, logic, arcs and faults pass, and liberty is open only for the five cells not characterised yet (lock was not applicable in a clone without the lock beside it; in the work tree it passes) |
| kit median error of delays and slews (signoff reference) | within 25 percent | 1.59 percent (constraints, not judged: 15.1 percent from the kit at the median, as the definitions differ) |
| kit median error at the kit's grid points (runs/ci/report.md) | within 25 percent | 0.8 percent (lgcp_1, 196 points), 0.9 percent (dlhq_1, 392 points) |
| signoff arcs (delay, slew, capacitance, constraints at one point) | pass | 36 of 36 items |
| faults caught | both | 2 of 2, 674 s |
| constraint points within 2 ps of direct runs | every written point | 1326 of 1326 |
| one-third points within 5 percent or 2 ps | every point | 152 of 152, worst -1.92 ps against a limit of 2.74 ps (lgcp_1 GATE hold_rising rise_constraint at 0.039 ns, 0.039 ns) |
| Yosys mapping of designs/map.v with every written library | mapped, no warning | latch on sg13g2_dlhq_1 and the clock gate kept, no warning (`bash designs/map.sh runs/ci` on the work tree's runs/ci; the step was added to CI after the timed clean-clone run) |
| decks simulated on an immediate rerun | 0 | 0 of 2367 decks |
| probes per constraint search | recorded | mean 11.7, maximum 25 (1352 searches) |
| codrift's own CPU time against the summed ngspice time | under 5 percent | 25.5 s against 15761 s, 0.16 percent |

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

The clean-clone CI run was made with `HOME` empty on the development machine, so `--jobs 8`, and its cache started empty. The steps took the following times.

| CI step | seconds | summed ngspice time |
|---|---|---|
| install | 0 | |
| build | 92 | |
| tests | 35 | |
| characterise (2367 decks) | 1980 | 15761 s |
| rerun (0 decks simulated) | 1 | 0 |
| check (1478 decks) | 438 | 3488 s |
| signoff, faults included | 683 | |
| total | 3229 | |

CI needs about 54 minutes on 8 cores. On 2 cores the same ngspice work takes about 160 minutes before signoff, so the specification's 60 minutes on 2 cores is not met, and it stands on signoff/pending as `budget:ci_two_cores`. The constraint tables are the cost: they refine from the kit's 4x4 to 13x13, and each of their 1352 searches and 1326 direct pairs simulates between 3 and 25 transients.

| run | command | wall time | summed ngspice time |
|---|---|---|---|
| j1 | `codrift run --cells sg13g2_lgcp_1,sg13g2_dlhq_1 --no-refine --jobs 1`, pinned to one core, empty cache | 1110.2 s (18.5 minutes) | 1109.6 s |
| j2 | the same with `--jobs 2`, pinned to two other cores, empty cache | 650.7 s (10.8 minutes) | 1294.4 s |

The ratio is 1.71, short of the 1.8 the issue asks, and the figure stands on signoff/pending as `figure:jobs_scaling`. The two workers kept both cores busy for 99.5 percent of the wall time (1294.4 s of ngspice in 2 x 650.7 s), so the pool left nothing idle. Each ngspice run took 17 percent longer with two running at once (1294.4 s against 1109.6 s for the same 279 decks), which is where the rest of the speed-up went. The full run with refinement was not timed with `--jobs 1`, because it takes about 4 hours on one core. Both runs were made at the same time on cores 0, 2 and 3 of an otherwise idle machine.
