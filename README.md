# codrift

codrift characterises the sequential cells of the IHP sg13g2_stdcell library with ngspice and writes one Liberty file per cell and corner. Every figure is stored under the key of the deck that produced it, so a rerun after a change of models, options, .spiceinit or ngspice simulates only the decks whose key moved.

The measured arcs are clock to output (with and without a when condition), setup and hold of data, scan and enable pins, latch D to Q while transparent, clear and preset, recovery and removal, the non-sequential setup and hold of a set pin against a reset pin, the minimum pulse widths of clock, enable, reset and set pins, and the buffer's A to X. Every cell of the specification has a description in cells/: sg13g2_lgcp_1, sg13g2_slgcp_1, sg13g2_dlhq_1, sg13g2_dllrq_1, sg13g2_sdfbbp_1, sg13g2_dfrbp_2 and sg13g2_buf_2. Thresholds, units and index grids are read from the kit's shipped Liberty header. The kit's tables are read for comparison only and never copied.

## Commands

| command | use |
|---|---|
| `cargo build --release && target/release/codrift run --corner mos_tt --temp 27 --cells sg13g2_lgcp_1,sg13g2_slgcp_1,sg13g2_dlhq_1,sg13g2_dllrq_1,sg13g2_sdfbbp_1,sg13g2_dfrbp_2 --name main` | the main job: characterise the cells and write runs/main/ |
| `cargo test --release` | the tests |
| `bash .ci/run` | the whole CI flow, sign-off included: it characterises sg13g2_lgcp_1 and sg13g2_buf_2 afresh on the grids of their stamped samples and takes the other cells from their stamped samples |
| `bash tests/dropin.sh runs/ci` | OpenSTA with the merged library against the kit's library |
| `bash release/run` | the release job: every described cell, checked, signed off and written to doc/samples with its stamp |
| `target/release/codrift stamp --verify doc/samples` | hold the samples' stamps against their inputs |
| `target/release/codrift mc sg13g2_lgcp_1 --samples 100 --seed 11` | Monte Carlo sigma of every arc under the kit's mismatch |
| `target/release/codrift chain --depth 1,2,4,10 --stage sg13g2_buf_2` | a clock chain under Monte Carlo against root-sum-square and the depth derate, with an AOCV table |
| `target/release/codrift diff runs/a runs/b` | which arcs moved between two runs, by how much, and whether past the solver's noise |
| `target/release/codrift corners --cells sg13g2_lgcp_1 --corner mos_ss --vdd 1.2 --name ss` | every table at the four corners of the kit's grid, searches closed at 0.05 ps, for comparison runs |
| `target/release/codrift derate --run runs/ci --mc runs/mc` | a shared clock gate under a flat derate: CRPR credit and slacks against OpenSTA, and each arc's own factors |
| `target/release/codrift borrow --run runs/ci` | a latch borrowing time, in OpenSTA against a transistor-level run |

## Tools you need

| tool | why |
|---|---|
| Rust 1.95 and cargo | build |
| ngspice 45 with OSDI | every simulation |
| the IHP open PDK in `$PDK_ROOT/ihp-sg13g2` | models, netlists, LEF and the shipped Liberty header |
| OpenSTA (`sta`) and Yosys | the writer's read-back tests |
| `signoff` | the project's sign-off |

On a machine with two cores, CI takes longer than the specification's 60 minutes since every latch and clock-gate constraint edge is also searched after one cycle, which doubles sg13g2_lgcp_1's searches: run ci39, pinned to two cores beside a release check on the other six, took 75.0 minutes (signoff/pending, budget:ci_two_cores). Of its minutes the fresh characterisation on the stamped grids took 27.7 (1468 decks, 3316.0 s of ngspice, with the 1 µs state decks of the cycle), the tests 12.4, the check 12.7, signoff with its three faults 11.5 and the corner points 8.9 (doc/results.md, Closed time of a cycle). Run ci35, before the cycle and on an idle machine, took 40.2. CI characterises its fresh cells on the grids of their stamped samples; the release job refines every cell.

`signoff` is the sign-off tool that this project needs. `.ci/run` runs `signoff run signoff/codrift.toml` whole on the libraries it has just written. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending, which lists every figure not met yet and every part of the specification not built yet.

## Running codrift

You run codrift from the project folder with `PDK_ROOT` set. The kit environment of each ngspice job is set by codrift (PDK_ROOT, PDK=ihp-sg13g2 and HOME pointing at the worker folder), whatever your shell holds, and an unchanged copy of the kit's .spiceinit is placed beside every deck.

```
target/release/codrift run --corner mos_tt --temp 27 --cells sg13g2_lgcp_1,sg13g2_dlhq_1 --jobs 2 --name ci
```

| option | meaning | default |
|---|---|---|
| `--corner` | a section of cornerMOSlv.lib (mos_tt, mos_ss, mos_ff) | mos_tt |
| `--temp` | temperature in °C | 27 |
| `--cells` | comma-separated cell names, each with a description in cells/ | required |
| `--jobs` | ngspice processes at once, one thread each, 1 to 256 | 2 |
| `--name` | run folder under runs/ | CORNER_TEMP |
| `--netlist` | a netlist to characterise in place of the kit's | the kit's |
| `--reltol`, `--method` | simulator options written into every deck | 1e-3, trap |
| `--no-refine` | keep the kit's grids | refine |
| `--refine-passes` | refinement passes at most of delay and constraint tables, 0 to 10; above 0, pulse-width tables are refined until every interval is judged, at most 8 passes | 3 |
| `--grid-from` | an earlier run folder (such as runs/ci), or a folder of stamped samples (doc/samples), whose grids are taken as they are, without refinement | the kit's grids, refined |
| `--kit` | a kit description in kits/ | ihp-sg13g2 |
| `--project` | the project folder holding kits/, cells/ and decks/ | . |

A run writes into runs/NAME.incomplete and moves the folder to runs/NAME only when every file is in place, replacing an earlier run of that name. A run that fails or is stopped leaves runs/NAME.incomplete behind and never touches runs/NAME. The folder holds the following files.

| file | contents |
|---|---|
| runs/NAME/manifest.json | command line, codrift and ngspice versions, kit version, corner, temperature, model file digests, and the SHA-256 of every file below |
| runs/NAME/results/CELL.json | every arc and point with its value, the side state that set it, the deck key and the search's convergence data |
| runs/NAME/liberty/CELL__CORNER.lib | the Liberty file of one cell |
| runs/NAME/liberty/codrift__CORNER.lib | every cell of the run in one library |
| runs/NAME/report.md | grids, errors against the kit's tables, probe counts and effort |
| runs/NAME/refinement.md | every midpoint that refinement tried, with its miss |

`codrift check` refuses a run folder whose manifest.json is missing, does not mark the run complete, or does not match the files, so tables are never checked under settings they were not made with.

The main job's six cells took 17367 decks and 44595 s of summed ngspice time in run release14 (doc/results.md, Release job), simulated from an empty cache on 8 workers. That is about 6.2 hours on two cores, 62 percent of it for sg13g2_sdfbbp_1, before `codrift check`:

| cell | decks | ngspice time |
|---|---|---|
| sg13g2_lgcp_1 | 1110 | 2207 s |
| sg13g2_slgcp_1 | 2012 | 4061 s |
| sg13g2_dlhq_1 | 1292 | 1943 s |
| sg13g2_dllrq_1 | 2254 | 3114 s |
| sg13g2_sdfbbp_1 | 8034 | 27780 s, and 838 s recorded with 322 decks that the run met twice |
| sg13g2_dfrbp_2 | 2665 | 5490 s |

A rerun from a full cache simulates nothing: release10 read 19459 decks in 2.7 s. To compare a changed netlist or deck with an earlier result, pass `--grid-from doc/samples` (or an earlier run folder). The run then takes the written grids as they are, skips refinement, and starts every constraint search from the earlier value. For sg13g2_dlhq_1 from an empty cache on three workers, that took 857 decks and 634 s where the ordinary run took 1326 decks and 1096 s, with the same grids, the same delays and constraints within 0.23 ps (runs cmpfresh and cmpgrid, doc/results.md, Release job).

During a run, one progress line shows the decks simulated, the decks known so far, the elapsed time and an estimate for the known decks at the pace so far, and each stage prints a line above it. Refinement adds decks as it goes, so the estimate grows with it.

The cache lives in build/cache, or in the folder that `CODRIFT_CACHE` names. Each entry carries the SHA-256 of its own content, which is checked on every read. An entry that cannot be read or fails its digest is reported, moved to the cache's garbled folder and simulated again. Several runs may share one cache. A process takes a lock on a deck's key before it simulates the deck (the lock holds its pid and start time, so a lock left by a process that ended, even one whose pid was reused, is taken over), and another process that needs the same deck waits and then reads the result, so each deck is simulated once. Entries are written under a name of the writer's own and renamed into place, so a reader never sees half an entry.

Ctrl-C (SIGINT) or SIGTERM stops codrift. It ends its ngspice processes, says how many decks it simulated, and exits with 130 or 143. Every deck finished before the signal is in the cache, so the same command, run again, resumes from there.

A cell without a description in cells/ is refused with its name, and so are an unknown corner, an unknown kit and `--jobs 0`. Nothing is written in that case.

### How ngspice is run

Each deck is simulated by one ngspice process, `ngspice -b -o deck.log deck.sp`, started in the worker's folder in a process group of its own. A Ctrl-C at the terminal therefore reaches codrift alone, and codrift then ends the whole group. ngspice writes deck.log itself, which keeps its warnings in order with its output (design review, B3). Anything that ngspice still prints to stdout or stderr goes to deck.out beside it. The log cannot place those lines in a section of the deck, so an error line in deck.out fails the whole deck.

Each process has a limit on the CPU time it uses (user plus system time, as /proc reports it), not on the wall clock:

| decks of | CPU time per deck |
|---|---|
| `codrift run`, `check`, `corners` and `borrow` | 900 s |
| `codrift mc` and `chain` | 3600 s |

A deck past its limit is ended with its process group, and its job fails with the deck's path and the limit in the message. The limit is on CPU time because a crowded or stalled machine must slow a run, not fail it. A 900 s wall-clock watchdog once ended two sg13g2_lgcp_1 setup decks on a machine under memory pressure, decks that take 7.5 s on an idle core. Note that an ngspice process that waits without using the CPU is never ended by the limit, only by Ctrl-C or SIGTERM.

The code that starts and stops ngspice (src/process.rs) is not an input of the samples' stamp, because it can end a run but never change a figure that a run reports. The job's environment, the reading of the log and the judging of its error lines stay in src/ngspice.rs, which is a stamp input.

## Measurement

| quantity | definition |
|---|---|
| input edge | a straight ramp whose 20 to 80 percent time is the index slew, so the full swing takes slew / 0.6 |
| delay, slew | 50 percent input to 50 percent output, and 20 to 80 percent output, with thresholds read from the kit's header |
| side states | every legal state of an arc without a when is simulated, and each table (cell_rise, rise_transition, cell_fall, fall_transition) takes the largest value over the states, table by table, so a slew may come from another state than its delay. results/CELL.json names the state that set each point of each table |
| falling tables | a written delay or slew table whose printed value falls as the load grows is a miss: `codrift run` leaves the arc out of the written library, names it with its largest drop in report.md, and fails unless signoff/pending lists it as `arc:CELL/PIN/RELATED/TIMING_TYPE`. Falls as the slew grows are counted in report.md |
| setup | least data-to-clock separation at which the output reaches its new value no later than 1.1 times the reference delay, and keeps it |
| hold | least clock-to-data separation at which the stored value is kept: the output never moves more than 10 percent of the supply toward the wrong value, or, where the old value makes the output switch (a clock gate's pulse), it switches no later than 1.1 times the reference delay. A flip-flop's hold is measured with Q before the edge at either level, steady where Q already holds the captured value and switching where it holds the other, and the larger is written |
| recovery | least separation of the asynchronous pin's release before the clock edge at which the clock edge still captures D: the output reaches the captured value no later than 1.1 times the reference delay and keeps it (a transition check). Only the release edge is constrained, so the table is a single rise_constraint |
| removal | least separation of the release after the clock edge at which the release no longer disturbs the value that the reset held: the output never moves more than 10 percent of the supply away from it (a steady check). The table is a single rise_constraint |
| non_seq_setup | least separation of SET_B's release before RESET_B's release, both starting low (Q high), at which Q still falls to the cleared level no later than 1.1 times the reference delay and stays there. The reference delay is Q's fall after SET_B's release with RESET_B held low. The table is a single rise_constraint |
| non_seq_hold | least separation of SET_B's release after RESET_B's release, both starting low, at which Q stays set: it never moves more than 10 percent of the supply toward ground (a steady check). The table is a single rise_constraint |
| two outputs | a steady check (hold, removal, non_seq_hold) of a cell that shows its state on Q and Q_N watches both outputs in the same runs, each held to the 10 percent rule at its own level. Q_N is one inverter from the state node and Q two, so a near flip of the state can show on Q_N alone: sg13g2_sdfbbp_1 SET_B non_seq_hold at the sharpest slews moved from -77.38 ps on Q alone to -50.90 ps (run fault45). A transition check watches the output it names |
| select pin | a pin that chooses between two data inputs (SCE). Each of its edges is searched twice, storing 1 and storing 0, and the larger value is written. results/CELL.json names the state that set each point |
| clear, preset | asynchronous pin edge to the output edge that it forces, 50 percent to 50 percent. A clear arc has only cell_fall and fall_transition, a preset arc only cell_rise and rise_transition, and each is measured with every legal clock and data level and written table by table from the largest |
| reference delay | the settled delay of the output transition that a setup or hold check expects, with the data pin held from the start at the level that produces it (the new level for setup and recovery, the old one for hold and removal); for a latch's data setup and recovery, the latch is held open and the data or reset pin moves once |
| prelude | sharp edges that store a value before a flip-flop's search or reference run, because its starting levels leave Q open. The pins then return to their starting levels, or in a reference run move to their held levels, and settle before the measured edges. A search of `codrift run` starts from the state the prelude leaves instead of clocking it in (below) |
| cycle | a latch's or clock gate's search is run from DC and after one cycle of its enable or clock, and the larger value is written. The cycle closes the latch's enable, or raises the clock gate's clock, with a sharp edge from the search's starting levels and holds it closed for 1 µs; it then opens again, and the pins settle for the settling time of a delay deck (0.82 ns at 1 fF) before the measured edges. While the enable is closed, a floating stack node drifts by subthreshold leakage, and the searched value with it, for microseconds: sg13g2_dllrq_1 RESET_B recovery at the sharpest slews needs -20.84 ps from DC, -7.76 ps after 0.82 ns closed, -1.58 ps after 40 ns, +1.32 ps after 1 µs, +1.48 ps after 1.5 µs and +0.98 ps after 3 µs (run closed51, doc/results.md, Closed time of a cycle). So the written values hold after every closed time measured, from 0.82 ns to 10 µs, at most 0.42 ps short of what it needs, and can be larger than a shorter closed time needs, by up to 9.08 ps after 0.82 ns (runs closed51 and test19, signoff/pending, figure:shorter_closed_times). The reference run takes no cycle. `codrift run` and `codrift check` start the search from the state that the cycle leaves (below); `codrift mc` holds the enable or clock closed for the settling time only (signoff/pending, mc:cycle_closed_time) |
| clock gate | GCLK is observed, and a missed, shortened or extra pulse fails |
| pulse width | least width between the 50 percent crossings of the pin's two edges at which the cell still works, with both edges at the index slew (below one full ramp the two edges meet at a peak short of the rail) |
| capacitance | charge drawn from the input source over a full-swing ramp at the sharpest slew and the 1 ns after it, divided by the swing, rise and fall |

Each pulse is judged on one output, which is watched until 1 ns after the pulse's second edge has ended. Where a pulse has two states, the wider result is written.

| pulse | table | the cell works when |
|---|---|---|
| sg13g2_lgcp_1 CLK high, GATE held high | rise_constraint | GCLK reaches 90 percent of the supply and returns to within 10 percent of ground |
| sg13g2_lgcp_1 CLK low between two high phases, GATE changed 0.4 ns into the first | fall_constraint | GCLK comes within 10 percent of the new enable's level after the pulse starts and stays there, so neither a lost enable nor a glitch passes |
| sg13g2_dlhq_1 GATE high, D changed 0.4 ns before the pulse | rise_constraint | Q comes within 10 percent of the new D after the pulse starts and stays there after GATE falls |
| sg13g2_slgcp_1 CLK high and low | as sg13g2_lgcp_1, with the enable held or changed on GATE (SCE low) and on SCE (GATE low) | as sg13g2_lgcp_1 |
| sg13g2_dllrq_1 GATE_N low, D changed 0.4 ns before the pulse | fall_constraint | Q comes within 10 percent of the new D and stays there |
| sg13g2_dllrq_1 RESET_B low, a stored 1 with GATE_N high and D at either level | fall_constraint | Q comes within 10 percent of ground and stays there |
| sg13g2_dfrbp_2 CLK high, D changed 0.4 ns after the clock fell | rise_constraint | Q comes within 10 percent of the new D and stays there |
| sg13g2_dfrbp_2 CLK low, D changed 0.4 ns after the clock rose | fall_constraint | Q comes within 10 percent of the new D after the rising edge that ends the pulse, and stays there |
| sg13g2_dfrbp_2 RESET_B low, a stored 1, CLK low or high | fall_constraint | Q comes within 10 percent of ground and stays there |
| sg13g2_sdfbbp_1 CLK high and low | as sg13g2_dfrbp_2, with the new level on D (SCE low) and on SCD (SCE high) | as sg13g2_dfrbp_2 |
| sg13g2_sdfbbp_1 RESET_B low and SET_B low, a stored 1 or 0, CLK low or high | fall_constraint | Q comes within 10 percent of the forced level and stays there |

The kit's pulse widths from a 0.516 ns slew up are about 1.65 times the slew, a pulse that reaches the rail. codrift writes the least width at which the cell still works, 3.6 to 11 times smaller there (doc/results.md, Pulse widths). A floor at 90 percent of the swing was considered and rejected: signoff's arcs check requires the cell to be disturbed 30 percent short of the written width, which such a floor, like the kit's own values, fails.

A pulse width is found by the same bracketed search in decks/pulse.sp, started from the widths 0 and 1 ns plus both ramps. A cell that still works at width zero is searched below it, down to a pulse that peaks at 5 percent of the swing, and the output is watched from the start of the pulse's first edge. The search runs first at the slews of the kit's constrained_pin_transition grid, each from its full window. The width rises much faster than linearly between the kit's first two slews (0.0186 and 0.516 ns), so the grid is then refined as a constraint table's is: an interval's midpoint is kept where straight-line interpolation misses it by more than 2.5 percent or 1 ps, whichever is larger, in either table of the pin. A pulse-width table costs one search per state at each midpoint, so it is refined until no midpoint is kept, at most 8 passes. After 3 passes, as two-axis tables stop, sg13g2_dllrq_1 GATE_N missed its one-third point at 0.0393 ns by 7.6 ps, where the widths of its two states cross (run release16, doc/results.md, Pulse widths). Every point's search starts from its full window, never from a bracket predicted by its neighbours, because a pulse's pass and fail can alternate below the root. sg13g2_lgcp_1 CLK low with GATE falling, at a 0.143 ns slew, works at 132 to 136 ps, fails at 138 to 146 ps and works again from 148 ps (run try_lgcp and tests/pulse_between.rs), so a bracket that opens inside that stretch has a failing pass end and a passing fail end and is refused. A refined grid is written under a one-axis template named after its values (codrift_mpw_N_DIGEST), the kit's own under mpw_CONSTRAINT_4x4, with related_pin the pin itself. With `--grid-from` the earlier grid is taken as it is. A search takes plain midpoint steps, because each margin sits flat at its ceiling across the pass side. The low pulse of sg13g2_lgcp_1 CLK is the latch's only open phase, which is why its test changes GATE in the high phase before it. Holding GATE steady would test nothing, because the latch would take the level it already stores.

The reference delay is the condition of the cell's own delay table, so it is measured in a deck of its own (decks/reference.sp), one for each slew, and shared by every point and arc that needs it.

A constraint is found by a bracketed search inside one deck. The deck's netlist is read once, and the control block moves the two measured edges before every run by altering the two sources, so a probe costs its transient and no netlist parse. The first point of a table starts from the arc's full window, which reaches 1 ns plus twice both ramps either side of zero. Every other point starts from a predicted value: the straight line through two measured neighbours on its row or column, or else its nearest measured neighbour's value. The bracket reaches the larger of 2 ps and the miss that the same prediction made at those neighbours either side of it. For a line, that is the line's miss at each neighbour that lies between measured points itself, scaled by the square of the two spans, because a curve's miss grows with the square of the span. For a nearest neighbour, it is that neighbour's step from its own nearest neighbour, scaled by the two distances. Where no neighbour shows a miss, the bound between points (5 percent or 2 ps, whichever is larger) or 20 ps is taken. With `--grid-from`, the kit's points are measured first and every point starts from the earlier run's value, moved by the shift that its measured neighbours show against their own earlier values, plus and minus the bound.

A search with a history, a flip-flop's prelude or a latch's or clock gate's cycle, starts from the state that the history leaves. One state deck per edge (decks/state.sp) applies the history as the search would and reads every internal net of the cell 0.2 ns before the measured edges would start. The search deck sets those voltages with `.ic` and starts its edges 0.2 ns later, so it simulates what it measures and skips the history: 1.9 to 3.6 ns for a prelude, 1 µs for a cycle, whose state deck took 104 to 138 s of ngspice in run release19. Every internal net is taken, not only the latch nodes: a floating stack node keeps the charge that the history's clock edges coupled in (sg13g2_dfrbp_2 net9 sits at -0.21 V), and with only the latch nodes set to the rails, holds at a 2.5 ns data slew moved by up to 25 ps. `codrift check` applies a prelude in its decks, so for a flip-flop it stays a second simulation of every written point by another deck. For a cycle's edges it starts from the same state decks as the run, since a run through the 1 µs cycle costs as much as its state deck, 104 to 138 s of ngspice in run release19; tests/initial_state.rs compares the two starts with a cycle held closed for the settling time.

Where several side states constrain one data edge (a hold with either stored level, a select pin storing 1 or 0), every state is searched at the kit's grid points. At a refined point a state is left out only where it lies more than 2 ps below the winning state at every kit point of its table. report.md counts the states left out, and results/CELL.json lists them at each point. `codrift check` searches every state at the one-third points, so a state left out that would set a point there is found.

The deck simulates both ends of the bracket and moves a wrong end outward, doubling its distance from the other end, up to the edge of the window. A point fails only when the whole window holds no root. The bracket then narrows below 0.25 ps in at most 40 probes. A transition check (the output must switch within 1.1 times the reference delay) takes the Illinois step, because its margin changes smoothly on both sides of the root. A steady check (the output must keep its level) takes plain midpoint steps, because its margin sits near -0.9 across the whole fail side. codrift refuses a result whose printed bracket, probe lines or run counts disagree, and report.md gives the probes of each check kind next to the count plain bisection would take from the same brackets.

Grids start as the kit's. A midpoint of an interval is kept as a new grid point where straight-line interpolation misses it by more than 2.5 percent or 1 ps, whichever is larger, judged at the kit's values of the other axis. At most 3 passes are made, and runs/NAME/refinement.md lists every midpoint with its miss. The release job refines every cell. CI characterises its fresh cells with `--grid-from doc/samples`, on the grids of their stamped samples, which the stamp check holds to the present code and kit; its tests still run one refinement pass of a small table through ngspice (tests/refinement.rs).

Every deck sets `num_threads=1` and states its options (reltol 1e-3, abstol 0.1 nA, trap). The current tolerance is looser than ngspice's 1 pA default because some runs stopped at a PWL corner with a too small timestep at 1 pA. ngspice also reports a too small timestep in the very last step of some runs that did reach their stop time, so each deck prints how many of its runs reached the stop time, and such a line is only accepted when all of them did. A run that stops early is repeated once at 0.9 times the step, because ngspice can stop at a PWL corner for one step size and pass with another.

The print step, which is also the largest time step, is 0.2 ps for each fF of load on the observed output, from 2.5 ps to 5 ps. Constraint and reference decks load their outputs with the smallest load of the delay grid (1 fF), so they take 2.5 ps. A study on the CI cells chose the rule (doc/results.md, Time step). At 5 ps a constraint moved by up to 0.81 ps against the finest step of the study (0.3125 ps), and at 2.5 ps by at most 0.21 ps. Delays at 23.4 fF and 300 fF moved by at most 0.15 ps at 5 ps. Run on the two flops, the same study found one check kind past 0.21 ps at 2.5 ps: sg13g2_sdfbbp_1 SET_B non_seq_setup_rising, 0.44 ps from the finest step at a 2.5 ns RESET_B slew and 0.07 ps at 1.25 ps. Search decks of the non_seq_setup kind therefore take half the rule's step; every other kind stays within 0.19 ps at 2.5 ps.

## Checking constraints

```
target/release/codrift check runs/ci --jobs 2
```

The check reads the written Liberty files back. At every point of every constraint table a direct run at the value plus 2 ps must pass and one at the value minus 2 ps must fail. Between points a direct search, started from the table's value plus and minus the bound, must agree with the bilinear table value within 5 percent or 2 ps, whichever is larger. It is run at the one-third point of every cell of the kit's grid and of every cell on the written grid's diagonal, so every interval of either axis is tested once. Refinement only measures midpoints, so none of these points was measured by the run. A direct run of an edge with a cycle starts from the state deck of its cycle, as the run's searches do. At every point of a written pulse-width table a direct run 2 ps wider must work in every described state and one 2 ps narrower must fail in some state. Between points the widest of direct searches in every state, each from its full window as the run's are, must agree with the linear table value within the same 5 percent or 2 ps, at the one-third point of every interval of the kit's slews and of the written slews. The result goes to runs/NAME/check.md, and the command fails on any miss. `--fail-fast` stops at the first miss and takes the sharpest slews first.

| option | meaning | default |
|---|---|---|
| `--jobs` | ngspice processes at once, one thread each, 1 to 256 | 2 |
| `--fail-fast` | stop at the first miss, sharpest slews first | off |
| `--project` | the project folder | . |

## Monte Carlo sigma

```
target/release/codrift mc sg13g2_lgcp_1,sg13g2_buf_2 --samples 100 --seed 11 --jobs 2
```

`codrift mc` measures the sigma of every arc of each cell under the kit's local mismatch. First it measures every figure nominally, with the ordinary decks of `codrift run` at the sampled points, so after a run of the same cells these come from the cache. Constraint edges with a history (a flip-flop's prelude, a latch's or clock gate's cycle) are the exception: their sample decks apply the history, because each sample's own mismatch sets the charge that it leaves on the floating nodes, so their nominal searches apply it too and are simulated once for `codrift mc`. There a cycle holds the enable or clock closed for the settling time of a delay deck, not the run's 1 µs, since every probe of every sample runs it; the sigma of such an edge is the sigma after that short cycle (signoff/pending, mc:cycle_closed_time). It then writes one deck for each sample (decks/sample.sp). The deck loads the corner's `_mismatch` section and holds one section for each figure: the figure's ordinary circuit in a file of its own, loaded with ngspice's `source`, and its control block. Every section sets the sample's seed, base seed × 100000 + sample, and holds one copy of the cell, so every section of one sample draws the same mismatch.

| figure | point | sampled in |
|---|---|---|
| cell_rise, cell_fall, rise_transition, fall_transition | the second index of each axis of the kit's grid | the state that is worst for that table nominally, so a delay and its slew may come from two sections |
| setup, hold, recovery, removal, non-sequential setup and hold | the first index of both axes | the edge and state that set the table nominally; a transition check takes the sample's own reference delay from an earlier section of the same deck |
| min_pulse_width | the first index | the state that set the table nominally |

A sample's search starts at the nominal value plus and minus 6 ps, widens by doubling as the ordinary search does, and closes at 0.25 ps. Each section prints its own figures, so a search without a root fails its own figure, with the sample and seed in the message, and the sample's other figures stand. An error line of ngspice, such as a singular matrix at an operating point, fails the figures of the section that printed it, because ngspice writes its own log and keeps its warnings in order with its output (How ngspice is run, above). An error line that the log cannot place, printed before the first section or outside the log, fails every figure of the sample. Every error line of a cached sample that was simulated before ngspice wrote its own log counts the same way, because that log could put a warning ahead of its own section (design review, B3).

A sample with a failed figure is simulated once more in a second deck: the same sections and seed, with `noopiter` on every section's option line, so each operating point starts at gmin stepping instead of at a first guess of zero volts. Every figure of that sample then comes from the second deck, and mc.md lists the sample with the first deck's failures. A figure that fails in the second deck too has no sigma and is listed.

| option | meaning | default |
|---|---|---|
| `--samples` | samples of each cell, 2 to 1000 | 100 |
| `--seed` | base seed, 0 to 21474; sample i takes seed × 100000 + i | 11 |
| `--corner`, `--temp` | as in `codrift run`; the decks load the corner's `_mismatch` section | mos_tt, 27 |
| `--points` | `default`, or `corners` for the four corners of each table as well | default |
| `--jobs` | ngspice processes at once | 2 |
| `--name` | run folder under runs/ | mc_CORNER_TEMP |

A count past its limit is refused before anything is planned or written, with the limit in the message. Every sample's deck is planned before the first runs, so the limit of 1000 samples bounds the memory a run takes. ngspice takes a seed up to 2^31 - 1 and skips a larger one with a warning, which leaves the draw unseeded; the limit of the base seed keeps the last sample's seed within it. codrift counts that warning (`Cannot convert 'option seed=...' to seed value`) as an error line.

The run folder is sealed as `codrift run`'s is. runs/NAME/mc/CELL.json holds every sample's figures, seed and deck key. runs/NAME/mc.md holds the table, which the command also prints: for each figure n, the nominal value, mean, sigma (n - 1), skewness, the 95 percent interval of sigma from the chi-square distribution, and the mean's shift from the nominal value in standard errors. Delays and slews get the late and early factors (mu + 3 sigma) / mu and (mu - 3 sigma) / mu, constraints and pulse widths mu + 3 sigma and mu - 3 sigma in ps. The command fails when a figure has no sigma, or when its mean lies more than 4 standard errors plus 0.5 ps from its nominal value. A rerun with the same arguments simulates nothing.

```
target/release/codrift sigma runs/mc_seed11 runs/mc_seed12
```

`codrift sigma` holds every figure's sigma in the first run against the second run's, on other seeds: within 30 percent of the second or 0.5 ps, whichever is larger. A figure that misses must stand on signoff/pending as `sigma:CELL/PIN/RELATED_PIN/TIMING_TYPE:TABLE` with its ratio, and a listed figure that passes must leave it; the command fails otherwise.

## Clock chain

```
target/release/codrift chain --depth 1,2,4,10 --stage sg13g2_buf_2 --samples 100 --seed 11 --jobs 2
```

`codrift chain` shows how far a flat derate is from what a clock path of a given depth needs. For each depth N it builds a chain of N copies of the stage cell (decks/chain.sp). An ideal clock at the kit's second slew index of the stage drives the first stage, each stage drives only the next one's input, and the last drives CLK of an enabled sg13g2_lgcp_1 (GATE held high) whose GCLK drives the kit's second load index. One transient of each sample measures the whole chain from the source to GCLK and every stage and the gate on its own, on both clock edges. The decks load the corner's `_mismatch` section with the seeds of `codrift mc`, so every transistor of every stage draws its own mismatch. As in the sample deck of `codrift mc`, every figure prints in a section of its own, so a failed measurement fails its own figure.

The nominal chains give each stage's input slews and load. One more deck a sample holds an isolated copy of the stage or the gate for each distinct setting, driven by a straight ramp at that slew and loaded by a copy of the next cell, as in the chain. Settings whose slews lie within 0.05 ps of each other share a copy.

| figure, per depth and edge | meaning |
|---|---|
| mean, sigma, 95% interval | the chain's delay from the source to GCLK |
| RSS in chain | root-sum-square of the sigmas of the stages and the gate, measured in the same samples |
| RSS isolated | root-sum-square of the sigmas of the isolated copies at each element's setting |
| sigma / RSS | the chain's sigma over each, with the interval of the chain's sigma |
| late, early | the depth derates (mu + 3 sigma) / mu and (mu - 3 sigma) / mu, with their intervals |
| published late | the published AOCV row for a rising clock buffer (1.183 at depth 1, 1.055 at depth 10), from the encyclopedia article On-Chip Variation, section on AOCV, for comparison only |

The depth of the table counts the stages before the clock gate, so a path through the gate holds one cell more. ngspice draws the mismatch of one deck in netlist order from the seed, so within one sample stage k of every chain draws the same values, and the first isolated copy repeats the first stage of a chain with the same setting. The `codrift mc` decks of the depth-1 check take the next base seed, so they share no draw with the chains.

| option | meaning | default |
|---|---|---|
| `--depth` | chain depths, rising, each 1 to 64, at most 16 of them | required |
| `--stage` | stage cell; it needs a description in cells/ with one positive-unate arc | sg13g2_buf_2 |
| `--unseen` | a depth between the listed ones, simulated and held against the table | none |
| `--samples`, `--seed`, `--corner`, `--temp`, `--jobs` | as in `codrift mc`, but `--seed` at most 21473, because the depth-1 check samples the next base seed | 100, 11, mos_tt, 27, 2 |
| `--name` | run folder under runs/ | chain_CORNER_TEMP |

The run folder is sealed as `codrift mc`'s is. It holds chain.md (the tables, which the command also prints), chain/STAGE.json (every sample's figures, seed and deck key), aocv/STAGE.aocv and aocv/STAGE.svg. The AOCV file holds the late and early derates by depth for rise and fall, in the `key: value` layout of AOCV table files, with a depth axis and no distance axis. No tool on this machine reads that format, so `--unseen` simulates the chain at a depth the table does not hold, reads the written file back, interpolates its late derate linearly between the neighbouring depths, and holds the sigma that derate gives, (derate - 1) mu / 3, against the simulated one. The SVG plots the late and early derates against depth beside the published row and the flat 1.05 and 0.95.

Two checks hold one sigma against another, within 30 percent or 0.5 ps, whichever is larger.

| check | sigma | against |
|---|---|---|
| depth1_EDGE | the chain of one stage | root-sum-square of the stage's and the gate's sigmas from `codrift mc` sample decks on the next base seed, at the chain's slews, the stage loaded by the gate's measured CLK capacitance |
| unseenN_EDGE | the chain at the unseen depth | the sigma of the table's interpolated late derate |

With fewer than 100 samples a check prints as a score and does not fail the command. With 100 or more, a check that misses must stand on signoff/pending as `chain:ID` with its ratio, and a listed check that passes must leave it; the command fails otherwise. The command fails when any figure of any sample failed.

## Comparing runs

You switched from trap to gear, or the kit shipped new models, and codrift wrote a new library. `codrift diff` tells you which arcs moved, by how much, and whether the move is larger than the solver's own noise:

```
target/release/codrift diff runs/trap runs/gear --name trap_gear
```

A and B are run folders of `codrift run`, run folders of `codrift mc`, or a folder of stamped samples such as doc/samples; B is held against A. Runs and samples are compared through their Liberty tables, so a run can be held against the samples, and `codrift mc` runs through their sigmas. A run against a `codrift mc` run is refused, and so is a missing, incomplete or garbled folder, with nothing written. The diff never simulates.

Arcs are matched by cell, pin, related pin, timing type, when and table, and points by their index values. A point that only one side holds is listed, never dropped.

| class | rule |
|---|---|
| stable | the delta is within the floor of its kind |
| moved | the delta is past the floor |
| sign-flipped | the two values have opposite signs and both lie past the floor |
| undecided | sigmas only: the interval of the ratio holds 1 but does not lie inside 1/1.3 to 1.3 |

| kind | floor |
|---|---|
| delay, slew | 0.2 ps or 0.2 percent of A's value, whichever is larger |
| constraint, pulse width | 0.5 ps, judged and drawn in ps only |
| sigma, other seeds | moved when the 99 percent interval of B's sigma over A's, from the F distribution, excludes 1; stable when it lies inside 1/1.3 to 1.3 or both sigmas are below 0.1 ps |
| sigma, the same seeds | the same rule on a 99 percent interval from 4000 resamples of the paired samples, from a fixed seed |

At 8 samples against 8 the interval spans a factor of about 3 each way, so a sigma there is never stable; it is undecided, or moved about once in a hundred pairs by the interval's own confidence.

| option | effect |
|---|---|
| `--require-all` | a point on one side only is a miss |
| `--expect slower`, `--expect faster` | a delay or slew point that did not move that way is a miss |
| `--fail-on moved` | a moved or sign-flipped point is a miss |
| `--pending PREFIX` | a miss listed on signoff/pending as `PREFIX:CELL/PIN/RELATED/TIMING_TYPE:TABLE@INDEX_1,INDEX_2` stands there with its delta and fails nothing; a listed point that passes, or that the diff does not hold, is a miss. CI and the release job use `stability` and `direction` |
| `--name` | run folder under runs/, default diff |

runs/NAME/diff.md starts with the deck key components that differ (the ngspice version, the options, the model files, .spiceinit and the netlist text of each cell, as far as both sides record them), then gives one row for each table with its points by class and its largest and median delta, then every point that is not stable and every point on one side only. diff.json holds the same, and diff.svg draws a histogram of the deltas of each kind, stacked by class: in percent for delays, slews and sigmas, in ps for constraints and pulse widths. The terminal shows the same histograms and ends with the counts by class. The command fails on a miss. The folder is sealed as a run's is.

A proof compares runs that hold the same points. `codrift corners` measures the tables of the cells at the four corners of the kit's grid, the ends of both axes, and each pulse-width table at its two ends, without refinement, into a sealed runs/NAME with results/CELL.json, which `codrift diff` reads:

```
target/release/codrift corners --cells sg13g2_lgcp_1,sg13g2_buf_2 --corner mos_ss --vdd 1.2 --tables delays --name corners_ss
```

| option | meaning | default |
|---|---|---|
| `--cells` | comma-separated cell names | required |
| `--tables` | comma-separated kinds of table: `delays` (with their slews), `constraints`, `pulses` | all three |
| `--corner`, `--temp` | a section of cornerMOSlv.lib, and °C | mos_tt, 27 |
| `--vdd` | the supply in place of the corner's own, so that a corner study changes the models only | the corner's |
| `--reltol`, `--method` | simulator options, as in `codrift run` | 1e-3, trap |
| `--netlist` | a netlist in place of the kit's | the kit's |
| `--jobs`, `--name` | ngspice processes, and the run folder under runs/ | 2, required |

Every constraint and pulse-width search of a corner-point run starts from its full window and closes its bracket at 0.05 ps, not at the 0.25 ps of `codrift run`, so that two runs differ by their physics and not by where each search stopped: with 0.25 ps brackets, half the 0.5 ps floor is the search's own step (design review E3). A search that ends wider than 0.05 ps fails the run. The searches write the larger state of each edge, and the widest state of each pulse level, as `codrift run` does.

CI holds its fresh cells against their stamped samples with `codrift diff doc/samples runs/ci --fail-on moved`, and in step corner-points every corner point of their tables at reltol 1e-4 against 1e-3 (`--require-all --fail-on moved`), and their delay and slew corner points at mos_ss and mos_ff against mos_tt, all at 1.2 V and 27 °C (`--expect slower`, `--expect faster`). The release job runs the same over every cell, with gear as well.

## Timing a path under a derate

```
target/release/codrift derate --run runs/ci --mc runs/mc
```

A flat `set_timing_derate` of 0.95 early and 1.05 late treats a clock gate and a flop like a buffer. `codrift derate` times designs/crpr.v, where one sg13g2_buf_2 and one enabled sg13g2_lgcp_1 are shared by the launch and capture clocks, each flop of sg13g2_dfrbp_2 has its own clock buffer, and one sg13g2_buf_2 lies between the flops. It reads sg13g2_lgcp_1 and sg13g2_buf_2 from the run folder and sg13g2_dfrbp_2 from doc/samples, and the netlist through Yosys.

codrift propagates the clock's rising edge with its own lookup of the written tables (bilinear inside a table and linear outside it, as OpenSTA does) and the loads of the written pin capacitances. Late delays are multiplied by 1.05 and early ones by 0.95; slews and the library's setup and hold values are not derated. Setup takes the late launch clock and data path against the early capture clock one period on; hold takes the reverse on the same edge. The CRPR credit is the late minus the early rising arrival at the last net both clocks share, the clock gate's GCLK.

sta/crpr.tcl runs OpenSTA on the same files with designs/crpr.sdc and the two derate commands (OpenSTA takes one of `-early` and `-late` a command). The command fails when a figure misses:

| figure | limit |
|---|---|
| CRPR credit, setup and hold | within 0.001 ps of OpenSTA's |
| setup and hold slack | within 0.01 ps of OpenSTA's |

A library whose pins hold a `rise_capacitance_range` or `fall_capacitance_range` is refused, because early and late paths would then see other loads: with the kit's typical library, whose pins carry ranges, OpenSTA gave crpr.v a credit of 5.46 ps with no derate at all (run kitcrpr, doc/results.md, Timed paths; design review E5). So is a library in other units than ns and pF.

With `--mc`, the command adds the derate audit: every arc that launch and capture do not share, with its own late and early factors (mu + 3 sigma) / mu and (mu - 3 sigma) / mu from that `codrift mc` run beside 1.05 and 0.95, and each check's slack under the flat derate beside its slack less three sigmas of the arcs' sigmas combined by root-sum-square. An arc's sigma there is its figure's sigma over its mean, times its delay on the path; the setup or hold value adds its own sigma. An arc that the run does not hold is named, and the root-sum-square is then not computed. CI runs it from its eight-sample run, which holds no sg13g2_dfrbp_2, as a score.

## A latch borrowing time

```
target/release/codrift borrow --run runs/ci
```

designs/borrow.v holds two designs. In `borrow`, an sg13g2_dfrbp_2 launches on the rising edge of clk through six sg13g2_buf_2 into the D pin of an sg13g2_dlhq_1, which is transparent while its GATE, driven by clk_n, is high; an sg13g2_dfrbp_2 captures the latch's Q on the next rising edge. The data reaches the latch after it opens at half the period, so the path borrows time. In `borrow_early` one buffer stands between the flop and the latch, so the data waits at the closed latch and leaves when it opens. designs/borrow.sdc gives both clocks a 1 ns period, clk_n inverted, and 96.6 ps at the clock ports.

The command times both in OpenSTA (sta/borrow.tcl, the rising paths to the latch's D and to the capturing flop's D) with the fresh sg13g2_buf_2 of the run and the samples of the latch and the flop, and simulates both at transistor level: designs/path.sp, written from the same netlist through Yosys with the kit's subcircuits, so every instance drives the real inputs of the next, the clocks ramp at the slews OpenSTA sees, the reset is held low for half a period before the launch edge, and D is high. It prints, in ns from the launching clock edge, the latch's opening, the arrival at its D in both tools, the time OpenSTA borrowed, and the arrival at the capturing flop's D, which must agree within 10 percent. The command also fails when `borrow` borrows nothing in either tool, or when `borrow_early` does not wait for the latch, so the proof cannot pass where the latch is ignored.

The deck template lives in designs/ beside the designs it times, not in decks/, whose templates the samples' stamps cover.

## Mapping

```
bash designs/map.sh runs/ci doc/samples
```

Yosys reads the per-cell Liberty files of the run (not codrift__CORNER.lib, which holds the same cells again), and the samples of the second folder for cells that the run did not write. It synthesises designs/map.v (a latch transparent while the clock is high, a flop with an active-low asynchronous reset and an instantiated sg13g2_lgcp_1), and maps the latch and the flop with dfflibmap. The script fails when Yosys warns, when an internal cell is left unmapped, or when sg13g2_dlhq_1, sg13g2_dfrbp_2 or sg13g2_lgcp_1 is missing from runs/NAME/map/map_mapped.v.

## Using the written library

A run also writes runs/NAME/liberty/codrift__CORNER.lib, one library that holds every cell of the run under the kit's header. You use it in place of the kit's models of those cells, beside a copy of the kit's library without them.

```
target/release/codrift kit-others --run runs/ci --out kit_others.lib
```

In OpenSTA you then read both files, `read_liberty runs/ci/liberty/codrift__mos_tt.lib` and `read_liberty kit_others.lib`. Do not read the written file beside the kit's full library. OpenSTA links an instance to the first library that defines its cell and takes the tables from the last one read, so such a cell would mix the two models.

`bash tests/dropin.sh runs/ci` checks the swap after designs/map.sh has run. OpenSTA times the mapped map.v, designs/gated.v and designs/fanout.v once with the kit's library and once with the two files above. The script fails on any OpenSTA warning or error, when the two cases find different timing checks, and when either misses the max fanout limit of 8. Its logs go to runs/NAME/dropin. A pulse-width check that only the kit's library gives is reported as a listed miss, and does not fail the script, when its arc stands on signoff/pending as `arc:CELL/PIN/PIN/min_pulse_width`. Every other difference fails it.

## Arcs left out

An arc that misses its bound is left out of the written library. It is listed in signoff/pending under the key `arc:CELL/PIN/RELATED_PIN/TIMING_TYPE` (with `/WHEN` after it for an arc that has a when condition, such as `arc:sg13g2_sdfbbp_1/Q/CLK/rising_edge/SCE`) with its measured error, and `codrift run` skips every arc listed there.

## Liberty writer

liberty-db 0.17.5 is used for reading Liberty only. Its formatter starts a file with a line that OpenSTA rejects and leaves a two-word driver_type unquoted, so the files are written by a small formatter of codrift's own (src/liberty/write.rs). The writer's tests read the result back with OpenSTA and Yosys and fail on any warning.

## Releases

The release job characterises every cell that has a description in cells/ at mos_tt and 27 °C, checks it with `codrift check`, maps and times it (designs/map.sh, tests/dropin.sh), signs it off with signoff/codrift-release.toml, and writes the stamped samples in doc/samples. It stops at the first failure. Over all seven cells on 8 workers from an empty cache, the characterisation took 2 h 18 min and 66139 s of ngspice, with each cycle's state deck held closed for 1 µs (run release19, doc/results.md, Closed time of a cycle); the check, on six cores, took 1 h 13 min and mapping, signoff and stamps 26 s, 3 h 32 min in all with the build. With 1906 of 22464 characterisation decks from the cache of a stopped run, and the short cycle, the steps took 3 h 30 min, the check, on six cores, 1 h 25 min (run release18, doc/results.md, Histories and outputs of constraint searches). Before the cycle of latch and clock-gate searches, from an empty cache, they took 2 h 18 min (run release14, doc/results.md, Release job). It writes the wall time of each step to build/release-steps.md. The pulse-width refinement, which came after release14, adds 367 characterisation decks and 389 check decks to those figures (run release17, doc/results.md, Pulse widths).

```
bash release/run
```

After the samples it runs the sigma proof (`codrift mc` on 100 samples of seed 11 and 200 of seed 12 for every cell, then `codrift sigma`) then `codrift derate` with the 100 samples' factors, and the clock chain at depths 1, 2, 4 and 10 on 100 samples with depth 6 against the table (`codrift chain --unseen 6`). Their reports go to build/release-sigma.md, build/release-derate.md and build/release-chain.md, and the chain's plot of derates against depth to doc/chain_derates.svg.

Between the sigma proof and `codrift derate` it runs the corner-point studies over every cell (Comparing runs): `codrift corners` at the default options, at reltol 1e-4 and with gear on every table, and at mos_ss and mos_ff at 1.2 V on the delays and slews, each held against the first with `codrift diff`, and it diffs the two Monte Carlo runs' sigmas. The histograms go to doc/diff/. Measured cost of each step (doc/results.md, Release job, Monte Carlo and Comparing runs):

| step | wall time | ngspice time | run |
|---|---|---|---|
| build | 59 s | | release14, from an empty cache on 8 workers |
| characterisation | 1 h 34 min (5633 s) | 44630 s | release14 |
| check | 43 min (2596 s) | 20638 s | release14 |
| mapping and drop-in check | under 1 s | | release14 |
| signoff | 18 s | | release14 |
| stamps | under 1 s | | release14 |
| Monte Carlo, 100 samples of seed 11 | 43 min on 6 workers | 21510 s | mc_seed11 of 45f9160, 460 of 868 decks from the cache |
| Monte Carlo, 200 samples of seed 12 | 1 h 46 min on 6 workers | 41255 s | mc_seed12 of 45f9160, 369 of 1569 decks from the cache |
| corner-point studies, five runs over seven cells | 56 min on 8 workers | 23392 s | release_tt to release_ff, from an empty cache |
| clock chain | 11 min on 2 workers | 1347 s | chain_release |

Up to the stamps, release14 took 2 h 18 min (8306 s). The later rows are of earlier runs on the decks before release14's: its own Monte Carlo step was stopped after 5 minutes so that the next measurement had the machine to itself. Those rows add 3 h 36 min, and their Monte Carlo steps took part of their decks from the cache, so from an empty cache you should plan on about six hours for the whole job.

With a comma-separated list of cells as its argument (`bash release/run sg13g2_lgcp_1,sg13g2_buf_2`), it characterises only those. The samples of a cell left out keep their stamps, and CI holds each sample to its own inputs. The merged library then holds only the cells of the run.

Each sample begins with a stamp that lists the SHA-256 of every input it was made from: the cell descriptions, the cells' netlists, the deck templates, the codrift source of measurement and writing (src/measure, src/liberty and the files they use, and Cargo.lock), the model files, .spiceinit and the ngspice version. CI recomputes them (`codrift stamp --verify doc/samples`) and fails on any difference, naming the input. You then run the release job again and commit its samples. Unchanged decks come from the cache, so this costs only the decks that moved.

A release is cut only when signoff/pending is empty. Every cell of the specification is described, and the job runs the sigma proof and the clock chain, but not yet `signoff run --release` or the proofs at the other corners; until it does, `release:all_cells` stays on signoff/pending.
