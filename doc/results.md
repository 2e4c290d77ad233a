# Results

Each figure below names the run that made it. The runs were made on the development machine (8 cores) from the commits that carry this file. A run that shared the machine with another one says so.

| run | commit | command | cache |
|---|---|---|---|
| first CI run | 471bbd2 | `bash .ci/run` on a clean clone, HOME empty, `--jobs 8` | empty |
| CI run | edba07b | `bash .ci/run` on a clean clone, HOME empty, `--jobs 8` | empty |
| second CI run | 26fc456 | `bash .ci/run` on a clean clone, HOME empty, `--jobs 8` | the CI run's, through CODRIFT_CACHE |
| final CI run | 64c43e5 | `bash .ci/run` on a clean clone, HOME empty, `--jobs 8` | empty |
| run A | ff1e657 | `codrift run --cells sg13g2_lgcp_1,sg13g2_dlhq_1 --name ci --jobs 6`, then `codrift check runs/ci --jobs 6`, on cores 2 to 7 beside j1 and j2 | empty |
| run B | the tree of edba07b, whose samples it wrote | `codrift run --cells sg13g2_lgcp_1,sg13g2_dlhq_1 --name ci --jobs 8`, then `codrift check runs/ci --jobs 8`, in the work tree | empty |
| side by side | 5c32ef2 and 64c43e5 | `codrift run --cells sg13g2_lgcp_1,sg13g2_dlhq_1 --name ci --jobs 4`, then `codrift check runs/ci --jobs 4`, in two clean clones started together | empty, one each |
| j1, j2 | ff1e657 | `codrift run --cells sg13g2_lgcp_1,sg13g2_dlhq_1 --no-refine`, with `--jobs 1` pinned to core 0, then `--jobs 2` pinned to cores 0 and 1 | empty, one each |
| cold2 | e00fdda's binary | `codrift run --cells sg13g2_lgcp_1,sg13g2_dlhq_1 --name cold2 --jobs 2`, pinned to cores 6 and 7 (`taskset -c 6,7`), beside ci1 | empty |
| ci1 | 9e2c868 | `bash .ci/run` on a clean clone, HOME empty, pinned to cores 0 to 5 (`--jobs 6`), beside cold2 | empty |
| release1 | b168c16 | `bash release/run` in the work tree, 8 workers | ci1's, through CODRIFT_CACHE |
| pw | the pulse-width work, on ebd87ec | `codrift run --cells sg13g2_lgcp_1,sg13g2_dlhq_1 --name pw --jobs 2`, then `codrift check runs/pw --jobs 2` | ci1's, so only the 20 pulse-width decks and their 20 direct runs were simulated |
| release2 | a7a4c28 | `bash release/run` in the work tree, 8 workers, over sg13g2_lgcp_1, sg13g2_dlhq_1 and sg13g2_buf_2 | ci1's with pw's and the buf_2 decks added |
| async | 7926c3a with the lock fix | `cargo test --release --test async_decks -- --nocapture` in the work tree, 2 ngspice processes a test | none, the tests simulate directly |
| release3 | 0c381ea | as release2, after the pulse deck change below | release2's, so only the 20 pulse-width decks and their 20 direct runs were simulated |
| step study | 26fc456, with edba07b's decks | `cargo run --release --example step_study 6`, 6 workers, beside the CI run's fault build on one core | empty for its decks |
| release7 | the tree of 85778e5 before its hold change | `bash release/run sg13g2_buf_2,sg13g2_dfrbp_2,sg13g2_dlhq_1,sg13g2_dllrq_1,sg13g2_lgcp_1,sg13g2_slgcp_1` in the work tree, 8 workers, beside a run of sg13g2_sdfbbp_1 on 5 workers | release3's with the decks of earlier tries of the new cells |
| release8 | 85778e5 | as release7, after the hold change below | release7's |
| scan | 85778e5 | `cargo test --release --test async_decks -- non_seq_hold scan_levels`, 2 ngspice processes a test | none, the tests simulate directly |
| mux probe | the work tree before 85778e5, with the first draft of cells/sg13g2_sdfbbp_1.toml | a probe program written for this one look at the delay decks and not kept in the project, 4 ngspice processes, beside an earlier try of the release job | none |
| ci8 | 85778e5 | `bash .ci/run` on a clean clone, HOME empty, 8 workers | a copy of release8's, through CODRIFT_CACHE |
| two-core CI at 345b96f | 345b96f | `bash .ci/run` on a clean clone, HOME empty, pinned to two cores; its step times were recorded with the issue that asked for the repair below, and the run was not repeated here | empty |
| tests before, tests after | 345b96f and 06e7b95 | each test binary alone, `cargo test --release --locked --test NAME` (`--lib`, `--bins`), compiled beforehand and pinned to two cores (`taskset -c 0,1`), one after the other on an otherwise idle machine | none, the tests simulate directly |
| ci0 | 345b96f's binary | `codrift run --cells sg13g2_lgcp_1,sg13g2_buf_2 --name ci --jobs 6` in the work tree, pinned to cores 2 to 7, beside tests before | empty |
| fault2 | the fault script of 06e7b95 with 345b96f's binary, whose source is the same | `bash tests/faults/dlhq_long_gate_inverter.sh` in a clean clone, pinned to two cores | empty |
| signoff1 | the work tree of 06e7b95, on ci0's runs/ci | `signoff run signoff/codrift.toml`, pinned to cores 4 to 7 | ci0's, through CODRIFT_CACHE |
| ci2 | 06e7b95 | `bash .ci/run` on a clean clone, HOME empty, pinned to two cores (`taskset -c 0,1`) on an otherwise idle machine | empty |
| ci3 | 6de46fd, which adds results to 06e7b95 | as ci2 | empty |
| run non-seq | 9e64024 | `cargo test --release --test async_decks -- non_seq`, 2 ngspice processes a test, beside release9 | none, the tests simulate directly |
| release9 | a758161 | `bash release/run` over all seven described cells in a clone of its own, 8 workers; its check, mapping, drop-in, signoff and stamp steps were run again as separate commands, the same as release/run's, after the session that started them ended, on cores 2 to 7 beside scan CI and a release run of the next change, which shared its cache | one holding only CI's decks of sg13g2_lgcp_1 and sg13g2_buf_2, through CODRIFT_CACHE |
| scan CI | 7413e15, which adds the non_seq_setup hand sweep to a758161 | as ci2, but cores 2 to 7 ran release9's check beside it | empty |
| ci9 | d23b612, with sg13g2_sdfbbp_1's sample in CI's signoff | as ci2, but the other six cores ran a CI run of the next change, two comparison runs and Monte Carlo work | empty |
| ci11 | 75692d2, which adds `codrift mc` and its CI step | as ci2, on an otherwise idle machine | empty |
| release10 | the source of 3057f74 (the table-by-table rule), in a clone at c3833f8 | `bash release/run` pinned to cores 2 to 7 (6 workers) beside release9's check, which shared its cache; signoff ran again after the row of sg13g2_sdfbbp_1 left signoff/pending | release9's, through CODRIFT_CACHE |
| cmpfresh, cmpgrid | release10's binary | `codrift run --cells sg13g2_dlhq_1 --jobs 3`, once as it is (cores 2 to 4) and once with `--grid-from doc/samples`, release10's samples (cores 5 to 7), started together beside a two-core CI run | empty, one each |
| release11 | f5f363e, which adds `codrift mc` | `bash release/run` in a clone, 8 workers, stopped once the samples were stamped, before its Monte Carlo steps | release10's, through CODRIFT_CACHE, so every deck came from the cache |
| ci17 | 60880d6, which adds `codrift chain` | as ci2, but cores 2 to 7 ran the release job's Monte Carlo samples | empty |
| mc_seed11, mc_seed12, repro86 | f5f363e, whose `codrift mc` writes the same decks as 8fb6d38's | the release job's two `codrift mc` commands over all seven cells, in a clone, over two sessions for seed 11 and beside other work, pinned to cores 2 to 7; repro86 is `codrift mc sg13g2_dllrq_1 --samples 86 --seed 12 --jobs 8` | the shared cache; for repro86 an empty one |
| dllrq_seed11, dllrq_seed12 | b38759c, which adds the second deck | `codrift mc sg13g2_dllrq_1 --samples 100 --seed 11` and `--samples 200 --seed 12`, `--jobs 8` on an otherwise idle machine, first as mc_seed11 and mc_seed12 and then once more under these names, which simulated nothing | empty at first, then repro86's run again at this commit for the first 86 samples of seed 12 and the nominal decks |
| ci20 | b38759c | `bash .ci/run` on a clean clone, HOME empty, 8 workers, beside run gf on 4 | empty |
| gf | the work tree of bf39f35, whose `codrift run` is b38759c's | `codrift run --corner mos_tt --temp 27 --cells sg13g2_lgcp_1,sg13g2_buf_2 --grid-from doc/samples --name gf --jobs 4`, beside ci20 | empty |
| gfdiff | a57ca2f's binary | `codrift diff doc/samples runs/gf --fail-on moved --name gfdiff` | none; a diff simulates nothing |
| ci24 | 02f8ed9, which characterises CI's fresh sample on the stamped grids and adds `codrift diff`, `codrift derate` and `codrift borrow` with their CI steps | as ci2, on an otherwise idle machine; an earlier two-core run of 2061fc5 was stopped during its tests, so that the later steps could be measured with it | empty |
| derate_gf, derate_fault | the commit that adds `codrift derate` | `codrift derate --run runs/gf --mc runs/audit_seed11`; derate_fault is `codrift derate --run runs/ci` in a copy of the tree with tests/faults/derate_swap.patch applied and runs/gf as its runs/ci | none; the command simulates nothing |
| kitcrpr | the same | sta/crpr.tcl without its two derate commands, on the kit's sg13g2_stdcell_typ_1p20V_25C.lib | none |
| audit_seed11 | the same | `codrift mc sg13g2_lgcp_1,sg13g2_buf_2,sg13g2_dfrbp_2 --samples 100 --seed 11 --jobs 7`, the release job's decks of run mc_seed11 for these cells | empty |
| borrow_gf | the commit that adds `codrift borrow` | `codrift borrow --run runs/gf` | none for OpenSTA; two transistor-level decks simulated directly |
| sigma_dllrq | the commit that adds `codrift borrow` | `codrift diff runs/dllrq_seed11 runs/dllrq_seed12 --name sigma_dllrq` | none; a diff simulates nothing |
| ci22, ci23, ci26 | ac5b6e1 (`codrift derate`), 8e66da3 (`codrift borrow`) and 1d6abf7 (`codrift corners` and CI's corner-points step) | `bash .ci/run` on a clean clone, HOME empty, 8 workers; ci23 and ci26 on an otherwise idle machine but for editing and short diffs, ci22 beside builds and tests of the next change | empty |
| corners2 | 1d6abf7 | CI's corner-points step alone, pinned to cores 0 and 1 of an otherwise idle machine, in ci26's clone with an empty cache | empty |
| all_tt, all_tight, all_gear, all_ss, all_ff | the commit that adds `codrift corners` | `codrift corners` over all seven cells at `--vdd 1.2`, 27 °C, 8 workers: mos_tt at the default options, with `--reltol 1e-4`, with `--method gear`, and mos_ss and mos_ff; then `codrift diff` of each against all_tt (runs stability_all, gear_all, direction_all_ss, direction_all_ff) | the shared cache, which held the 8 corner decks of sg13g2_lgcp_1 and sg13g2_buf_2 from run gf |
| release12 | 8fb6d38, which adds `codrift chain` | the first part of `bash release/run` (to the stamped samples) in a clone, 8 workers, beside Monte Carlo runs | the shared cache, so every deck came from it |
| mc_corners | 8fb6d38's binary, whose `codrift mc` is 60880d6's | `codrift mc sg13g2_lgcp_1 --points corners --samples 8 --seed 11 --jobs 1` in the work tree, on cores 2 to 7 beside Monte Carlo runs | the shared cache |
| lgcp_cold | f5f363e's binary, whose `codrift mc` writes the same decks as 8fb6d38's | `codrift mc sg13g2_lgcp_1 --samples 100 --seed 11 --jobs 2`, pinned to cores 0 and 1 beside Monte Carlo runs on the other six | empty |
| chain_release | 8fb6d38's binary | `codrift chain --depth 1,2,4,10 --unseen 6 --samples 100 --seed 11 --jobs 2`, pinned to cores 0 and 1 beside Monte Carlo runs on the other six, then once more from the cache for the report | a trial run's, 19 decks |
| chain_ci2 | 8fb6d38's binary | `codrift chain --depth 1,2,4,10 --samples 8 --seed 11 --jobs 2`, pinned to cores 0 and 1 as chain_release | empty |
| mc8 | 85e41aa | `codrift mc --samples 8 --seed 11 sg13g2_lgcp_1,sg13g2_buf_2 --jobs 4`, pinned to cores 4 to 7 beside two CI runs | release10's, so the nominal figures and 4 of the lgcp_1 samples came from the cache |
| mcall2 | 85e41aa | `codrift mc --samples 2 --seed 11` over all seven cells, `--jobs 4`, pinned to cores 4 to 7 beside two CI runs | release10's, so every nominal figure came from the cache |
| mc tests | 85e41aa | `cargo test --release --test mc_decks -- --nocapture` | none, the tests simulate directly |
| build split | 345b96f | `cargo build --release --locked`, then `cargo test --release --locked --no-run`, into an empty target folder, pinned to two cores, with the crates fetched beforehand | none |
| values2 | the commit that widens the sweep window to the hand value's bound | `cargo test --release --locked --test async_decks -- --nocapture`, pinned to cores 0 to 3 | none, the tests simulate directly |
| values | 06e7b95 | `cargo test --release --locked --test async_decks --test pulse_sweep -- --nocapture`, pinned to cores 0 to 3 | none, the tests simulate directly |
| mc_seed11, mc_seed12 of 45f9160 | 45f9160 | the release job's two `codrift mc` commands over all seven cells, `--jobs 6`, in a clone beside corner-point runs on 2 workers | the shared cache, which held runs audit_seed11, dllrq_seed11 and dllrq_seed12 |
| sigma_all | the commit that adds constraint corner points | `codrift diff runs/mc_seed11 runs/mc_seed12 --name sigma_all` on the two runs of 45f9160 | none; a diff simulates nothing |
| dfrbp_seed13 | 45f9160's binary | `codrift mc sg13g2_dfrbp_2 --samples 200 --seed 13 --jobs 8` on an otherwise idle machine, then `codrift diff` of runs mc_seed11 and mc_seed12 of 45f9160 against it | the shared cache, so the nominal decks came from it |
| tables_tt, tables_tight | the commit that adds constraint corner points | `codrift corners` over all seven cells at `--vdd 1.2`, 27 °C, `--jobs 2`, every table, at the default options and with `--reltol 1e-4`, beside the Monte Carlo runs of 45f9160 on 6 workers; then `codrift diff` against doc/samples (tables_vs_samples) and of tables_tight against tables_tt (tables_stability) | the shared cache, which held the delay decks of runs all_tt and all_tight |
| release_tt, release_tight, release_gear, release_ss, release_ff | the commit that adds constraint corner points | the release job's five `codrift corners` commands over all seven cells, one after another, `--jobs 8` on an otherwise idle machine; then its four `codrift diff` commands (release_stability, release_gear_diff, release_direction_ss, release_direction_ff) | empty |
| gear_point | the same | `cargo run --release --example gear_point sg13g2_sdfbbp_1 SET_B non_seq_setup_rising rise 0.0186 2.5074 8` on an otherwise idle machine | release_tt's and release_gear's, so the 2.5 ps decks came from it |
| corners3 | b5ca69e, which adds constraint and pulse-width corner points | CI's corner-points step alone, pinned to cores 0 and 1 of an otherwise idle machine, in a clean clone with an empty cache | empty |
| base_corners | a0847ed | `codrift corners --cells sg13g2_lgcp_1,sg13g2_dlhq_1,sg13g2_sdfbbp_1,sg13g2_dfrbp_2 --corner mos_tt --vdd 1.2 --name base_corners --jobs 6`, every table, in a worktree | the shared cache (18 of 420 decks) |
| cut12_lgcp, cut12_dfrbp, cut12_sdfbbp | the work tree of 937d040 (storage nodes set by `.ic` at the rails, no parse between probes), a commit of a branch that did not land; its kept parts are in 3dfdbb3 | `codrift corners --cells CELL --corner mos_tt --vdd 1.2 --tables constraints`, 2 to 5 workers beside other runs | the shared cache |
| cut1b_dfrbp, cut1b_sdfbbp | the work tree of 0715a9f (every internal net from the state deck), of the same branch | as cut12, 3 and 6 workers beside other runs | the shared cache |
| deck profile | a0847ed and bcc66b4 (of the same branch; its decks are 3dfdbb3's but for the finer non_seq_setup step) | `cargo run --release --example deck_cost runs/base_corners CELLS 4`, at a0847ed with the example adapted to that commit's functions, both started together | none, the decks run alone |
| cost_c12, cost_c125 | bcc66b4 (as above) in worktrees, cost_c12 with the earlier first-bracket rule and no screening, cost_c125 with no screening | `codrift run --corner mos_tt --temp 27 --cells sg13g2_lgcp_1,sg13g2_dlhq_1 --jobs 2`, started together beside the two runs below | empty, one each |
| cost_c125_dfrbp, cost_c1254_dfrbp | bcc66b4, without and with screening | `codrift run --corner mos_tt --temp 27 --cells sg13g2_dfrbp_2 --refine-passes 1 --jobs 3`, beside the two runs above | empty, one each |
| diff_cut5, diff_cut4d | bcc66b4's binary | `codrift diff A B --fail-on moved` of cost_c12 against cost_c125 and of cost_c125_dfrbp against cost_c1254_dfrbp | none; a diff simulates nothing |
| step_flops | 6a981ce (of the same branch; the decks of 3dfdbb3 but for the finer non_seq_setup step) | `cargo run --release --example step_study 8 --cells sg13g2_dfrbp_2,sg13g2_sdfbbp_1 --steps 2.5,1.25,0.625,0.3125 --from FOLDER --constraints-only`, FOLDER holding the results of cut1b_dfrbp and cut1b_sdfbbp, on an otherwise idle machine | empty |
| release14 | 3385ac4 | `bash release/run` over all seven described cells in a clone of its own, 8 workers on an otherwise idle machine but for editing and, in the characterisation's first 33 minutes, a build of 5c32ef2 at nice 19 on one core | empty, through CODRIFT_CACHE outside the tree |
| release15 | 4f43fd9, whose src/run.rs lost its sample tests to tests/sample_reading.rs | `bash release/run` in a clone, 8 workers, stopped at its Monte Carlo step | release14's, through CODRIFT_CACHE, so every deck came from the cache |
| prof_two, prof_two_cost | 63ca24c | `codrift corners --cells sg13g2_slgcp_1,sg13g2_dllrq_1 --corner mos_tt --vdd 1.2 --tables constraints --name prof_two --jobs 6`, then `deck_cost runs/prof_two sg13g2_slgcp_1,sg13g2_dllrq_1 4`, pinned to cores 2 to 7 beside a two-core CI run on cores 0 and 1 | empty |
| ci31 | 63ca24c | `bash .ci/run` on a clean clone with HOME empty, 8 workers, otherwise idle machine | empty |
| ci32 | 63ca24c | as ci31, pinned to cores 0 and 1, with runs prof_two and prof_two_cost on cores 2 to 7 in its first 6 minutes | empty |
| samples14 | 3385ac4's binary | `codrift diff` of a0847ed's doc/samples (release10's tables) against release14's | none; a diff simulates nothing |
| cost_old, cost_new | 5c32ef2 and 3385ac4 | `codrift run --corner mos_tt --temp 27 --cells sg13g2_lgcp_1,sg13g2_dlhq_1 --name ci --jobs 4`, then `codrift check runs/ci --jobs 4`, in two clean clones started together on an otherwise idle machine | empty, one each |
| ci35 | 41ab1df | `bash .ci/run` on a clean clone with HOME empty, pinned to cores 0 and 1 of an otherwise idle machine | empty |
| fill16 | e438f10 | `codrift run` over all seven described cells, `--jobs 6`, pinned to cores 2 to 7 in a worktree, stopped by Ctrl-C after 14776 decks and before its check, so that release16 had the machine | empty, through CODRIFT_CACHE outside the tree |
| between15, between17 | 9ed3603 on release15's samples, and b92a27c on release17's | `cargo test --release --locked --test pulse_between`, pinned to cores 0 and 1, between15 beside fill16 | none, the tests simulate directly |
| try_lgcp | the work tree of f884707, first with midpoints started from predicted brackets | `codrift run --corner mos_tt --temp 27 --cells sg13g2_lgcp_1 --jobs 2`, then `codrift check`, pinned to cores 0 and 1 beside fill16 | fill16's |
| release16 | f884707 | `bash release/run` in a clone, 8 workers; its check failed one pulse-width one-third point, so it stopped there | fill16's |
| release17 | b92a27c | `bash release/run` in the same clone, 8 workers, stopped at its Monte Carlo step | release16's, so only 92 characterisation and 57 check decks were simulated |
| samples17 | b92a27c's binary | `codrift diff` of e438f10's doc/samples (release14's tables) against release17's | none; a diff simulates nothing |
| fault44 | 3c31bfe on release17's samples | `cargo test --release --locked --test cycle_history`, pinned to cores 0 and 1 | none, the test simulates directly |
| initial44 | 6b5e730 | `cargo test --release --test initial_state cycle_state`, pinned to cores 2 and 3 beside a stopped warm-up of release18's cache | none |
| fault45 | e347e7b on release17's samples | `cargo test --release --locked --test both_outputs`, pinned to cores 0 and 1 beside release18 | none |
| scan45 | ba797c3 | `cargo test --release --locked --test async_decks non_seq`, pinned to cores 0 and 1 beside release18 | none |
| release18 | fbb879c | `bash release/run` in a clone, 8 workers, stopped at its Monte Carlo step; its check pinned to cores 2 to 7 from its start, beside run ci38 on cores 0 and 1 | a stopped run of 6b5e730 over the five cells without Q_N, 1584 decks |
| samples18 | fbb879c's binary | `codrift diff` of f58033d's doc/samples (release17's tables) against release18's | none; a diff simulates nothing |
| test18 | 4bac88b on release18's samples | `cargo test --release --locked --test cycle_history --test both_outputs`, pinned to cores 0 and 1 beside release18's check | none |
| ci38 | 4bac88b | `bash .ci/run` on a clean clone with HOME empty, pinned to cores 0 and 1 beside release18's check on cores 2 to 7 | empty |
| fault51 | afd4359 on release18's samples | `cargo test --release --test cycle_history`, pinned to cores 2 to 7 | none, the test simulates directly |
| closed51 | 5db03bf with examples/closed_time.rs of 7152590, which the first commands ran before its nets column and `clocked` were added; the nets at 0.0186 ns come from a rerun from the cache | `cargo run --release --example closed_time -- sg13g2_dllrq_1 RESET_B recovery_rising rise X 0.0186 CLOSED 2`, at X of 0.0186 and 2.5074 ns, pinned to cores 0 and 1 beside release19 | empty, through CODRIFT_CACHE outside the tree |
| through51 | 7152590, with a work folder of its own from 78dad22 | the same at 0.0186 ns with `clocked`, one closed time of 40, 100 and 1000 ns a command, one worker; 1000 ns again alone after a first try shared its work folder with another command | closed51's, and for the second 1000 ns an empty one |
| release19 | 5db03bf | `bash release/run` in a clone, 8 workers, stopped at its Monte Carlo step; its check re-pinned to cores 2 to 7 beside run ci39 | empty, through CODRIFT_CACHE outside the tree |
| samples19 | 5db03bf's binary | `codrift diff` of 4be9b83's doc/samples (release18's tables) against release19's | none; a diff simulates nothing |
| test19 | 78dad22 on release19's samples | `cargo test --release --test cycle_history`, pinned to cores 2 to 7 beside release19's check | none |
| ci39 | 78dad22 | `bash .ci/run` on a clean clone with HOME empty, pinned to cores 0 and 1 beside release19's check on cores 2 to 7 | empty |

## CI sample

CI characterises sg13g2_lgcp_1 and sg13g2_buf_2 afresh at mos_tt, 1.2 V and 27 °C on every landing, with every per-landing proof (kit median, constraints against direct runs, one-third points, OpenSTA and Yosys reading, mapping). The other five cells are read from their stamped samples in doc/samples, and signoff judges the fresh libraries and the samples together. Until the samples of the release run below, the sample was sg13g2_lgcp_1 and sg13g2_dlhq_1 (and later sg13g2_buf_2), all characterised afresh, and the tables below are those runs'.

| figure | target | first CI run | CI run |
|---|---|---|---|
| signoff verdict | SIGNOFF OPEN with only rows not built yet, or PASS | SIGNOFF OPEN | SIGNOFF OPEN: lock, rebuilt, reference, logic, arcs and faults pass, and liberty is open only for the five cells not characterised yet |
| kit median error of delays and slews (signoff reference) | within 25 percent | 1.59 percent | 1.40 percent (constraints, not judged: 13.9 percent from the kit at the median, as the definitions differ) |
| kit median error at the kit's grid points (runs/ci/report.md) | within 25 percent | 0.8 percent (lgcp_1), 0.9 percent (dlhq_1) | 0.9 percent (lgcp_1, 196 points), 1.0 percent (dlhq_1, 392 points) |
| signoff arcs (delay, slew, capacitance, constraints at one point) | pass | 36 of 36 items | 36 of 36 items |
| faults caught | both | 2 of 2 | 2 of 2 |
| constraint points within 2 ps of direct runs | every written point | 1326 of 1326 | 1352 of 1352 |
| one-third points within 5 percent or 2 ps | every point | 152 of 152, worst -1.92 ps against 2.74 ps | 158 of 158, worst -1.95 ps against 2.74 ps (lgcp_1 GATE hold_rising rise_constraint at 0.0393 ns, 0.0393 ns) |
| Yosys mapping of designs/map.v with every written library | mapped, no warning | mapped, no warning | mapped, no warning |
| decks simulated on an immediate rerun | 0 | 0 of 2367 | 0 of 2400 |

Run ci8 is the first CI run with this sample. It took its decks from a copy of release8's cache, so it times the flow and not the simulations.

| step | ci8 |
|---|---|
| build | 105 s |
| tests | 332 s |
| samples (stamps of 7 samples) | 1 s |
| characterise, rerun, check, mapping, drop-in | 4 s together |
| signoff | 90 s: rebuilt 2 of 2, reference, logic, arcs 144 of 144 and faults 2 of 2 pass, and liberty is open only for sg13g2_sdfbbp_1 (SIGNOFF OPEN) |
| total | 531 s |

The two faults are caught as follows.

| fault | planted as | caught by |
|---|---|---|
| rise and fall exchanged on the GATE setup arc of sg13g2_lgcp_1 | tests/faults/lgcp_setup_rise_fall_swap.patch on the Liberty writer (src/liberty/build.rs) | `codrift check --fail-fast`: the rise table fails 2 ps above its written values |
| XN0 of sg13g2_dlhq_1 at 260 nm | tests/faults/dlhq_long_gate_inverter.sh characterises sg13g2_dlhq_1 again from a copy of the netlist on the kit's grids without refinement (until 06e7b95 on the grids of its stamped sample, and before the fresh sample shrank on those of runs/ci), and puts the library in place of the sample in signoff's copy of the project | signoff arcs against the kit netlist, at a kit grid point (CI on two cores, below) |

## CI on two cores

Since 2061fc5, CI characterises its fresh sample, sg13g2_lgcp_1 and sg13g2_buf_2, on the grids of their stamped samples (`--grid-from doc/samples`), which the stamp check holds to the present code and kit; refinement runs in the release job, and CI's tests keep one refinement pass of a small table through ngspice (design review E1). Run ci24, a clean clone of 02f8ed9 with HOME empty, pinned to cores 0 and 1 of an otherwise idle machine, took 2140 s, 35.7 minutes, and was green with SIGNOFF PASS (lock, rebuilt 2 of 2, liberty 25 of 25, reference, logic 9 of 9, arcs 212 of 212 and faults 3 of 3). The specification's 60 minutes are met with 24.3 minutes to spare, so `budget:ci_two_cores` left signoff/pending. Its steps:

| step | ci24 (two cores) | ci11 (two cores) | ci23 (8 workers) |
|---|---|---|---|
| tests, with the fetch of crates into an empty HOME and the build | 365 s | 572 s | 143 s |
| samples | 0 s | 0 s | 0 s |
| characterise: 804 decks on the stamped grids (1847.8 s of ngspice), against 1256 refined in ci11 (3895.6 s) | 932 s | 1960 s | 236 s |
| rerun | 0 s | 1 s | 0 s |
| reproducible: `codrift diff doc/samples runs/ci --fail-on moved` | 0 s | | 0 s |
| corner-points: four `codrift corners` runs and four diffs, added after ci24 | 264.4 s alone on cores 0 and 1 from an empty cache, with the constraint and pulse-width corners (run corners3); 7.9 s before them (run corners2) | | 4 s in ci26, before the constraint corners |
| monte-carlo | 38 s | 48 s | 12 s |
| clock-chain | 35 s | | 13 s |
| check | 350 s | 517 s | 81 s |
| mapping, drop-in | 1 s | 1 s | 0 s |
| derate: crpr.v against OpenSTA, and the audit | 0 s | | 0 s |
| borrow: borrow.v against ngspice | 9 s | | 7 s |
| signoff | 410 s, of which the faults 363 s and the arcs 46 s | 594 s | 137 s |
| total | 2140 s (35.7 minutes) | 3692 s (61.5 minutes) | 629 s |

Run ci32 is the same on 63ca24c, the decks of Deck cost with the release14 samples, pinned to cores 0 and 1 with the other six cores idle but for runs prof_two and prof_two_cost in its first 6 minutes. It was green with SIGNOFF PASS (lock 2 of 2, rebuilt 2 of 2, liberty 25 of 25, reference, logic 9 of 9, arcs 212 of 212, faults 3 of 3) in 2411 s, 40.2 minutes, every step in it:

| step | ci32 (two cores) |
|---|---|
| tests, with the fetch of crates into an empty HOME and the build | 507 s |
| characterise: 804 decks (1559.3 s of ngspice) | 787 s |
| rerun, reproducible | 1 s |
| corner-points | 247 s |
| monte-carlo | 33 s |
| clock-chain | 36 s |
| check: 764 decks (638.8 s of ngspice) | 321 s |
| mapping, drop-in, derate | 1 s |
| borrow | 7 s |
| signoff | 471 s, of which the faults 424 s |
| total | 2411 s (40.2 minutes) |

Run ci35 is the same on 41ab1df, with the pulse-width tables refined in the stamped samples and held between points by the check, pinned to cores 0 and 1 of an otherwise idle machine. It was green with SIGNOFF PASS (rebuilt 2 of 2, liberty 25 of 25, reference, logic 9 of 9, arcs 212 of 212, faults 3 of 3) in 2413 s, 40.2 minutes:

| step | ci35 (two cores) |
|---|---|
| tests, with the fetch of crates into an empty HOME and the build | 560 s |
| characterise: 816 decks (1600.4 s of ngspice) | 808 s |
| rerun, reproducible | 0 s |
| corner-points | 234 s |
| monte-carlo | 31 s |
| clock-chain | 34 s |
| check: 797 decks (674.1 s of ngspice); 650 written points, 76 one-third points, 16 pulse-width points and 14 pulse-width one-third points, no miss | 339 s |
| mapping, drop-in, derate | 1 s |
| borrow | 7 s |
| signoff | 399 s, of which the faults 349 s |
| total | 2413 s (40.2 minutes) |

Run ci38 is the same on 4bac88b, the first with latch and clock-gate constraints searched after one cycle as well as from DC, pinned to cores 0 and 1 while release18's check ran on the other six cores. It was green with SIGNOFF PASS in 4819 s, 80.3 minutes, over the specification's 60 (signoff/pending, budget:ci_two_cores). The load on the other cores stretches every step (ci17, below), so an idle machine would take less; that was not measured.

| step | ci38 (two cores, beside other work) |
|---|---|
| tests, with the fetch of crates into an empty HOME and the build | 782 s |
| characterise: 1468 decks (3974.6 s of ngspice), every sg13g2_lgcp_1 constraint edge searched from DC and after one clock cycle | 1994 s |
| rerun, reproducible | 0 s |
| corner-points | 480 s |
| monte-carlo | 54 s |
| clock-chain | 39 s |
| check: 1523 decks (1733.6 s of ngspice) | 870 s |
| mapping, drop-in, derate | 0 s |
| borrow | 9 s |
| signoff | 591 s |
| total | 4819 s (80.3 minutes) |

Against ci32 the tests grew by 53 s, with tests/pulse_between.rs and the pulse-width refinement test, and the fresh characterisation by 12 decks, the refined slews of sg13g2_lgcp_1 CLK; the other steps took about as long.

With the corner-points step, added after ci24 and timed alone in run corners3 with its constraint and pulse-width corners, CI came to about 40.1 minutes on two cores before Deck cost; ci32 measured it whole at 40.2 minutes. The characterisation took less than half of ci11's: the stamped grids hold the refined points, so no refinement pass and no midpoint deck is simulated, and the constraint searches start in waves from measured neighbours. The tests took 207 s less than in ci11. The largest step is still the characterisation, then signoff, whose faults rebuild codrift twice and characterise sg13g2_dlhq_1's faulty copy.

The runs below, from before the change, refined the fresh sample from the kit's grids.

Runs ci2, ci3 and scan CI are `bash .ci/run` on a clean clone with HOME empty, pinned to two cores, from an empty cache; ci2 and ci3 on an otherwise idle machine, scan CI beside a release check on the other six cores. All three were green with SIGNOFF OPEN, open only for sg13g2_sdfbbp_1 (lock, rebuilt 2 of 2, reference, logic, arcs 144 of 144 and faults 2 of 2 passed). The run at 345b96f is the one recorded with the repair issue.

| step | two-core CI at 345b96f | ci2 | ci3 | scan CI | ci9 | ci11 | ci17 |
|---|---|---|---|---|---|---|---|
| build | 457 s | none, the test step builds the binary | none | none | none | none | none |
| tests (with the fetch of crates into an empty HOME and the build) | 757 s | 485 s, of which the fetch and build 252 s and the test binaries 231 s | 498 s, of which the fetch and build 266 s and the test binaries 230 s | 484 s | 329 s | 572 s | 1061 s |
| samples | | 0 s | 0 s | 1 s | 0 s | 0 s | 0 s |
| characterise (sg13g2_lgcp_1 and sg13g2_buf_2, 1256 decks) | 2523 s (5024 s of ngspice) | 2006 s (3988.8 s of ngspice) | 2088 s (4147.5 s of ngspice) | 1961 s (3897.7 s of ngspice) | 2202 s (4352.1 s of ngspice) | 1960 s (3895.6 s of ngspice) | 2250 s |
| rerun, mapping, drop-in | | 1 s | 1 s | 0 s | 1 s | 1 s | 1 s |
| monte-carlo (8 samples of sg13g2_lgcp_1 and sg13g2_buf_2, and a rerun) | | | | | | 48 s (92.8 s of ngspice) | 60 s |
| clock-chain (chains of 1, 2, 4 and 10 on 8 samples) | | | | | | | 54 s (96.7 s of ngspice) |
| check | 642 s | 478 s | 537 s | 477 s | 621 s | 517 s | 481 s |
| signoff | 1928 s, of which the faults 1882 s | 455 s, of which the faults 415 s | 450 s, of which the faults 411 s | 401 s | 644 s, of which the faults 538 s and the arcs 104 s (218 items) | 594 s, of which the faults 510 s and the arcs 83 s (212 items) | 562 s, of which the faults 497 s and the arcs 65 s (212 items) |
| the rest | 4 s | 0 s | 0 s | 0 s | 0 s | 0 s | 0 s |
| total | 6311 s (105 minutes) | 3425 s (57.1 minutes) | 3574 s (59.6 minutes) | 3324 s (55.4 minutes) | 3797 s (63.3 minutes) | 3692 s (61.5 minutes) | 4469 s (74.5 minutes) |

The characterisation and the check ran the same decks in both runs, and took 20 and 25 percent less time in ci2, so the machine ran faster for ci2 than for the run at 345b96f. At the pace of that run, ci2's characterisation and check alone would take 681 s longer, 68.4 minutes in all. The specification's 60 minutes are met in ci2 with 2.9 minutes to spare, in ci3 with 0.4 minutes and in scan CI, which adds the non_seq_setup hand sweep, with 4.6 minutes, so `budget:ci_two_cores` left signoff/pending. scan CI's tests took 484 s with the new sweep, inside the spread of ci2 and ci3. ci9, the first CI run with sg13g2_sdfbbp_1's sample in signoff (SIGNOFF PASS), took 63.3 minutes while the other six cores were busy. Its characterisation took 12 percent more ngspice time than scan CI's on the same decks, so that figure is not one of the budget's.

ci11, on an idle machine, took 61.5 minutes, 1.5 over the specification's 60, so `budget:ci_two_cores` stands on signoff/pending again. Against scan CI, its steps grew as follows:

| step | scan CI | ci11 | why |
|---|---|---|---|
| tests | 484 s | 572 s | async_decks took 240.3 s against 193.5 s with the same tests; mc_decks adds 3.1 s |
| monte-carlo | none | 48 s | the new step |
| signoff | 401 s | 594 s | sg13g2_sdfbbp_1's sample is signed off since d23b612; signoff's arcs check runs again on every library in the sg13g2_dlhq_1 fault's copy, so the cell is simulated twice, and the lgcp_1 fault rebuilds a larger codrift |
| characterise, check | 1961 s, 477 s | 1960 s, 517 s | the same decks |

ci17 (60880d6, which adds `codrift chain` and its CI step) ran pinned to cores 0 and 1 while the other six cores ran the release job's Monte Carlo samples. It was green with SIGNOFF PASS. Its tests took 1061 s against 572 s in ci11 and its characterisation 2250 s against 1960 s on the same decks, so the load on the other cores slowed it, and its 74.5 minutes are not a figure of the budget. The clock-chain step took 54 s there and 37.2 s alone (run chain_ci2).

The characterisation is still the largest step, and the search cost that `figure:search_cost_half` asks to halve is the lever that would bring CI back under 60 minutes.

CI builds once. In run build split the build took 176 s and the tests' own build after it 88 s, 264 s in all, while ci2's test step fetched the crates and built everything in 252 s, so a separate build step saves nothing.

### Tests on two cores

Each test binary alone, pinned to two cores, compiled beforehand (runs tests before and tests after):

| test binary | tests before | tests after | what changed |
|---|---|---|---|
| async_decks | 279.6 s (471.1 s of CPU) | 162.9 s (323.7 s) | the hand sweeps start from a window around the searched value, and the searches of one test run side by side |
| run_folder | 55.8 s (109.3 s) | 34.6 s (66.3 s) | two tests start from one complete run, written once |
| pulse_sweep | 39.5 s (78.4 s) | 9.7 s (17.6 s) | the hand sweep covers a window around the searched width |
| kit_decks | 3.4 s | 5.0 s | |
| dropin | 2.8 s | 2.8 s | |
| lib, bins, cli, descriptions, liberty_readback, measure_decks, stamp | 2.4 s | 2.5 s | |
| total | 383.5 s | 217.4 s | |

Every test asserts what it did before, at the same points and bounds. A hand sweep of a separation now runs on whole multiples of 5 ps from just below to just above every hand value that the bound accepts against the searched value (the bound is taken from the hand value, so it reaches 1 / 0.95 times the searched value's), then in 0.5 ps steps inside the first step from a fail to a pass. A hand value outside that window fails the test, as it would miss the bound. The pulse sweep does the same on whole picoseconds. The sweeps run on a fixed grid of their own, not on one centred on the searched value, so the hand value is read independently of it. Run values gave the same hand values as the wide sweeps before: recovery 279.00 ps against 279.43 ps, removal -251.00 ps against -251.24 ps, non_seq_hold -215.00 ps against -214.89 ps, and the pulse widths 68.0 ps against 67.15 ps (sg13g2_lgcp_1 CLK high) and 73.0 ps against 72.73 ps (sg13g2_dlhq_1 GATE high). A hand sweep now takes 16 or 17 decks where it took 47. Run values2, after the window was widened to the hand value's bound, gave the same hand values again.

### The sg13g2_dlhq_1 fault on the kit's grids

The fault build characterises the copy with the longer XN0 on the kit's grids without refinement, 180 decks. On two cores from an empty cache it took 315 s (run fault2, 615.1 s of ngspice), and 368 s and 342 s inside the signoff of ci2 and ci3, where the sg13g2_lgcp_1 fault rebuilt codrift beside it. signoff's arcs check fails three items of the faulty library, in signoff1 and ci2 alike, and ci3 caught it at the same grid point:

| item | where | table | ngspice, kit netlist | off | allowed |
|---|---|---|---|---|---|
| GATE to Q fall | 0.6408 ns, 64.8 fF, both on the kit's grid | 381.7 ps | 426.6 ps | -44.9 ps (-10.5 percent) | 21.3 ps |
| GATE to Q fall, between points | 1.885 ns, 31.2 fF | 302.7 ps | 438.1 ps | -135.4 ps (-30.9 percent) | 21.9 ps |
| GATE to Q rise, between points | 0.4851 ns, 31.2 fF | 313.2 ps | 346.6 ps | -33.4 ps (-9.6 percent) | 17.3 ps |

The fault is caught at a kit grid point. The two points between grid points lie in intervals that the committed sample shares with the kit's grid (the slew axis is the kit's, and 23.4 to 39 fF was not refined), and the sample passes every arcs item there, so those misses come from the longer XN0 as well and not from a coarse grid.

### What 60 minutes on two cores rests on

ci2 has 2.9 minutes in hand and ci3 0.4. The fresh characterisation is 33.4 of ci2's 57.1 minutes, the check 8.0, the tests 8.1 and signoff 7.6. Two things would take that margin away. `codrift mc` will add a CI step of 8 Monte Carlo samples, planned at about 3 minutes and not measured yet, and `codrift chain` another. A machine at the pace of the run at 345b96f makes the characterisation take 42 minutes and the check 10.7. To hold 60 minutes at that pace with the Monte Carlo step, the fresh characterisation would have to fall from 42 to about 30 minutes, by more than a quarter. That is within the halving of the search cost that `figure:search_cost_half` asks for. Otherwise the fresh sample has to shrink.

## Comparing runs

Run gfdiff held run gf, sg13g2_lgcp_1 and sg13g2_buf_2 characterised afresh on the grids of their stamped samples as CI now does, against doc/samples with `codrift diff` (README, Comparing runs). No deck key component that both record differed: the ngspice version, the model files and the two cells' netlist text agree.

| kind | points | stable | moved | deltas |
|---|---|---|---|---|
| delay | 252 | 252 | 0 | every value equal |
| slew | 252 | 252 | 0 | every value equal |
| constraint | 650 | 650 | 0 | -0.241 to +0.208 ps; 609 points differ, 49 by more than 0.1 ps |
| pulse width | 8 | 8 | 0 | every value equal |

The 9150 points of the other five cells stand in doc/samples only and are listed as one-sided. The delay, slew and pulse-width decks are the samples' own, so their figures came out equal. A constraint search started from another bracket than the release run's, because the run on the stamped grids starts each point from its measured neighbours in waves, and a search closes its bracket at 0.25 ps, so the same root can come out up to 0.25 ps apart. That is within the 0.5 ps floor, as design review E3 expects. CI runs the same diff on its own fresh run (step reproducible).

Run sigma_dllrq held the sigmas of sg13g2_dllrq_1 on 200 samples of seed 12 (run dllrq_seed12) against 100 of seed 11 (run dllrq_seed11), classed by the 99 percent F interval of each ratio:

| class | figures | ratios |
|---|---|---|
| stable | 6 | 0.978 to 1.037 |
| undecided | 14 | 0.909 to 1.165 |
| moved | 0 | |

At 100 against 200 samples the 99 percent interval reaches about a factor of 1.25 each way from the ratio, so it lies inside 1/1.3 to 1.3 only for a ratio within a few percent of 1. Every one of the 20 ratios holds the sigma proof's 30 percent (doc/sigma/sigma_dllrq.md), and none excludes 1, but the diff cannot call 14 of them stable. Deciding them would take more samples, not a wider band.

### Corner points of every table

`codrift corners` measures every table of each cell at the four corners of the kit's grid, the ends of both axes, and every pulse-width table at its two ends (README, Comparing runs). Its constraint and pulse-width searches start from their full window and close their brackets at 0.05 ps (design review E3). Runs release_tt, release_tight and release_gear measured every table of the seven cells at mos_tt, 1.2 V and 27 °C: 484 corner points of 136 delay, 136 slew, 184 constraint and 28 pulse-width values. Runs release_ss and release_ff measured the 272 delay and slew points at mos_ss and mos_ff. These are the release job's five commands, run one after another from an empty cache on 8 workers of an otherwise idle machine. Deltas are B minus A in ps; relative ones are against A's value.

| study | runs | stable | moved | largest delta | verdict |
|---|---|---|---|---|---|
| solver stability: reltol 1e-4 against 1e-3, `--require-all --fail-on moved` | release_stability | 484 | 0 | delays -0.068 ps (sg13g2_buf_2 A to X cell_fall at 2.5074 ns, 1 fF), slews +0.020 ps, constraints +0.107 ps (sg13g2_dllrq_1 D setup_rising fall_constraint at 2.5074 ns, 2.5074 ns), pulse widths -0.071 ps | pass |
| the solver a user switches to: gear against trap | release_gear_diff | 483 | 1 | delays -0.371 ps (sg13g2_lgcp_1 and sg13g2_slgcp_1 CLK to GCLK cell_fall at 18.6 ps, 300 fF), slews +0.171 ps, constraints -1.174 ps (below), pulse widths -0.162 ps | one constraint point moved |
| corner direction: mos_ss at 1.2 V and 27 °C, `--expect slower` | release_direction_ss | 0 | 272 | +405.62 ps (sg13g2_dfrbp_2 RESET_B to Q_N preset cell_rise at 2.5074 ns, 600 fF); +8.8 to +41.0 percent, the least +2.16 ps | pass |
| corner direction: mos_ff at 1.2 V and 27 °C, `--expect faster` | release_direction_ff | 0 | 272 | -329.52 ps (the same point); -25.2 to -8.6 percent, the least -1.91 ps | pass |

By cell, the largest delta of each study:

| cell | delay and slew points | reltol 1e-4 | gear | mos_ss | mos_ff | constraint and pulse-width points | reltol 1e-4 | gear |
|---|---|---|---|---|---|---|---|---|
| sg13g2_buf_2 | 16 | -0.068 ps | -0.361 ps | +293.460 ps | -262.249 ps | 0 |  |  |
| sg13g2_dfrbp_2 | 48 | -0.030 ps | -0.241 ps | +405.620 ps | -329.520 ps | 30 | -0.071 ps | -0.474 ps |
| sg13g2_dlhq_1 | 32 | -0.021 ps | -0.173 ps | +332.690 ps | -288.427 ps | 18 | -0.101 ps | -0.295 ps |
| sg13g2_dllrq_1 | 48 | +0.022 ps | -0.359 ps | +342.790 ps | -276.290 ps | 28 | +0.107 ps | -0.188 ps |
| sg13g2_lgcp_1 | 16 | -0.012 ps | -0.371 ps | +305.010 ps | -262.707 ps | 20 | +0.065 ps | -0.467 ps |
| sg13g2_sdfbbp_1 | 96 | -0.030 ps | -0.364 ps | +369.950 ps | -300.740 ps | 80 | -0.056 ps | -1.174 ps, 1 moved |
| sg13g2_slgcp_1 | 16 | -0.020 ps | -0.371 ps | +305.010 ps | -262.710 ps | 36 | -0.046 ps | -0.395 ps |

Both direction studies list the 212 constraint and pulse-width points of release_tt as on one side only, as they should: `--tables delays` leaves them out of the slow and fast runs, whose proof is on delays and slews.

Every corner point closed at 0.05 ps also stands in doc/samples, whose searches closed at 0.25 ps from other brackets: run tables_vs_samples holds all 484 stable: the delays and slews equal, being the samples' own decks, and the constraints and pulse widths -0.159 to +0.034 ps from the samples'. The 0.25 ps search stops at its pass end, up to 0.25 ps above the root, so the finer search lies below it, as it does here. CI runs the same diff on its fresh cells (step corner-points). Runs tables_tt and tables_tight, the same two commands on 2 workers beside Monte Carlo runs, gave every value of release_tt and release_tight again, to the last digit.

#### The one point that gear moves

sg13g2_sdfbbp_1 SET_B non_seq_setup_rising against RESET_B, rise_constraint at a SET_B slew of 18.6 ps and a RESET_B slew of 2.5074 ns: 700.337 ps under trap, 699.163 ps under gear (-1.174 ps). The value is a transition check whose reference delay is 151.744 ps. The search decks are keyed b12c078e… under trap and fc58915a… under gear in the runs' results/sg13g2_sdfbbp_1.json. examples/gear_point.rs measured the point again under both methods at the run's 2.5 ps step and at two halvings (`cargo run --release --example gear_point sg13g2_sdfbbp_1 SET_B non_seq_setup_rising rise 0.0186 2.5074 8`, run gear_point, 295.6 s of ngspice; its 2.5 ps decks came from release_tt's and release_gear's cache, so they are the runs' own):

| step | trap | gear | gear minus trap |
|---|---|---|---|
| 2.5 ps | 700.337 ps | 699.163 ps | -1.174 ps |
| 1.25 ps | 700.717 ps | 700.394 ps | -0.323 ps |
| 0.625 ps | 700.796 ps | 700.714 ps | -0.082 ps |

Both methods close on the same value as the step shrinks, so the move is gear's truncation error at 2.5 ps, not physics. At a RESET_B ramp of 2.5 ns the race is decided on a slow edge, where a fraction of a millivolt of integration error shifts the crossing by a picosecond. The same probe shows that trap at 2.5 ps stands 0.46 ps below its value at 0.625 ps at this point, more than the 0.21 ps that the step study (Time step, below) found on sg13g2_lgcp_1 and sg13g2_dlhq_1; it stays within the 0.5 ps constraint floor. That study did not cover sg13g2_sdfbbp_1's non-sequential checks.

#### Cost in the release job

The five corner-point commands, from an empty cache on 8 workers (effort.md of each run). ngspice time counts every deck of the run; each run also took 8 decks of sg13g2_sdfbbp_1 from its own cache, decks alike for two arcs.

Each entry is ngspice time, then wall time.

| cell | mos_tt, default options | reltol 1e-4 | gear | mos_ss, delays | mos_ff, delays | all five |
|---|---|---|---|---|---|---|
| sg13g2_buf_2 | 1 s, 0 s | 1 s, 0 s | 1 s, 0 s | 2 s, 0 s | 1 s, 0 s | 7 s, 2 s |
| sg13g2_dfrbp_2 | 1193 s, 170 s | 971 s, 145 s | 979 s, 145 s | 91 s, 13 s | 94 s, 13 s | 3328 s, 486 s |
| sg13g2_dlhq_1 | 205 s, 42 s | 199 s, 42 s | 183 s, 38 s | 9 s, 2 s | 12 s, 4 s | 607 s, 128 s |
| sg13g2_dllrq_1 | 371 s, 59 s | 396 s, 67 s | 360 s, 57 s | 21 s, 3 s | 24 s, 3 s | 1173 s, 189 s |
| sg13g2_lgcp_1 | 222 s, 49 s | 333 s, 71 s | 222 s, 48 s | 3 s, 1 s | 3 s, 1 s | 783 s, 171 s |
| sg13g2_sdfbbp_1 | 4857 s, 646 s | 5488 s, 729 s | 5039 s, 672 s | 232 s, 25 s | 257 s, 28 s | 15874 s, 2101 s |
| sg13g2_slgcp_1 | 478 s, 75 s | 547 s, 85 s | 569 s, 91 s | 13 s, 2 s | 16 s, 3 s | 1622 s, 257 s |
| the run | 7327 s, 1042 s | 7935 s, 1139 s | 7354 s, 1052 s | 370 s, 47 s | 407 s, 52 s | 23392 s, 3333 s |

The four diffs simulate nothing and take seconds. So the studies add 55.6 minutes of wall time and 23392 s of ngspice to the release job on 8 workers, two thirds of it for sg13g2_sdfbbp_1, whose 80 constraint and pulse-width corner points take 258 search decks a run. doc/diff/ holds the four runs' histograms as `codrift diff` drew them (stability.svg, gear.svg, direction_ss.svg and direction_ff.svg), and sigma.svg the sigma diff's (Monte Carlo, below). CI runs the stability and direction studies on its fresh cells (step corner-points), and the release job on every cell, gear included.

The earlier runs all_tt to all_ff, the same studies on the delay and slew tables only, came out the same on those 272 points.

## Search cost

The constraint tables are the cost of a run. Their grids are set by the bound between points, so the cost was cut per search and per probe: brackets from measured neighbours, a 0.25 ps resolution, midpoint steps on steady checks, the Illinois step on transition checks, one reference deck for each slew in place of a reference run in every search, and a time step chosen by study.

The same decks took 4643.9 s of ngspice time to characterise in the CI run, 8277.3 s in the final CI run and 7607.6 s in the side-by-side run, so the machine's speed moved by a factor of 1.8 between runs. A ratio to the first CI run, made at another time, is therefore no measure of the change. The old code (5c32ef2) and this one were run side by side, started together with 4 workers each, so that both saw the same machine.

| figure | target | old code, side by side | this code, side by side |
|---|---|---|---|
| summed ngspice time, characterise | | 9518.2 s (2367 decks) | 7607.6 s (2400 decks) |
| summed ngspice time, check | | 2461.9 s (1478 decks) | 1813.3 s (1589 decks) |
| summed ngspice time, both | at most half of the old code's | 11980.1 s | 9420.9 s, 78.6 percent: not met |
| constraint searches | | 1352 | 1352 |
| probes per search | | mean 11.7, maximum 25 | mean 8.5, maximum 23 |

Runs cost_old and cost_new measured the same pair again on the decks of Deck cost (3385ac4), on an otherwise idle machine:

| figure | target | old code, side by side | this code, side by side |
|---|---|---|---|
| summed ngspice time, characterise | | 6612.3 s (2367 decks, 1658 s wall) | 4437.3 s (2402 decks, 1111 s wall) |
| summed ngspice time, check | | 1592.9 s (1478 decks, 400 s wall) | 1144.4 s (1576 decks, 288 s wall), and 14.4 s recorded with 36 decks met twice |
| summed ngspice time, both | at most half of the old code's | 8205.2 s | 5581.7 s, 68.0 percent (68.2 with the 14.4 s): not met |
| constraint searches | | 1326 | 1326, and 20 pulse-width searches that the old code does not make |
| probes per search | | mean 11.7, maximum 25 | mean 8.0, maximum 23 |

This code finished after 1399 s, so the old code's check ran alone on the machine and the two sides shared it less in their last 400 s; that favours the old code. These lgcp_1 and dlhq_1 decks have no clocked prelude, so of the deck cuts they gain only the single parse, the first brackets and the screening. The cut that helps the flops, the state deck, does not act here.

The target is not met, and it stands on signoff/pending as `figure:search_cost_half`. The searches take 27 percent fewer probes, and no transition search runs its own reference any more. But the step study below needs a 2.5 ps step on every constraint deck, where the old rule (the shortest ramp divided by 200, from 2 ps to 5 ps) took 4.3 ps to 5 ps once both slews were 0.516 ns or more. At 5 ps, lgcp_1's setup fall moved by 0.36 ps at (2.5074, 2.5074) and by 0.39 ps at (0.51636, 0.51636) against the finest step. Each probe of a deck whose ramps are both slow therefore costs about twice as much. In the side-by-side run the 512 written-point searches whose two slews are both 0.3 ns or more took 2349 s, and the 640 with one such slew 2436 s, against 433 s for the 200 with both slews below it.

The bisection count of a search is the number of probes that plain midpoint steps would take from the same starting bracket: both ends, the same widenings, and halvings down to 0.25 ps. The table gives run B's searches by check kind and starting rule. Every run of these decks gives the same searches.

| check | start | searches | mean probes | mean bisection count | widened |
|---|---|---|---|---|---|
| transition | between two neighbours | 599 | 7.87 | 8.49 | 166 |
| transition | nearest neighbour | 60 | 11.40 | 12.25 | 55 |
| transition | full window | 4 | 19.75 | 16.00 | 0 |
| transition | all | 663 | 8.26 | 8.87 | 221 |
| steady | between two neighbours | 625 | 8.42 | 8.40 | 191 |
| steady | nearest neighbour | 60 | 12.33 | 12.33 | 54 |
| steady | full window | 4 | 16.00 | 16.00 | 0 |
| steady | all | 689 | 8.81 | 8.79 | 245 |

Transition searches take fewer probes than bisection from every start but the full window, which only the first point of each table uses. The first version of the deck followed any step that failed to halve the bracket with a midpoint. In run A (ff1e657, 6 workers beside j1 and j2) that gave 8.95 probes against a bisection count of 8.90, because a secant step that lands next to the root from one side never halves the bracket. The guard was dropped, and the secant step keeps only its clamp to half the resolution from either end, which closes the bracket once one end sits on the root. Steady searches take midpoint steps, so their probes equal the bisection count up to the rounding of bracket widths that are whole powers of two of the resolution.

Nearly every kit grid point needs widening, because its nearest neighbour on the kit's 4x4 grid is hundreds of ps away, and the 20 ps bracket widens once or twice before the search starts.

## Deck cost

### Where the time goes

examples/deck_cost.rs runs every constraint search deck of a corner-point run once more at its root, alone in ngspice with `-b`, and reads the points, the time in the transistor models (`rusage`), the operating point and the parse from ngspice's own statistics. The roots are those of run base_corners. The first column set is the decks of a0847ed, profiled by the same example adapted to that commit's functions (that adaptation is not committed, since it does not build on this tree); the second is this round's decks, which start from the prelude's state and parse once per deck. Both ran side by side, 4 ngspice processes each.

| cell | equations | transients | points per ns | ms per point, median (before, now) | share in the models | operating point, median ms (before, now) | points, summed (before, now) |
|---|---|---|---|---|---|---|---|
| sg13g2_lgcp_1 | 80 | 16 | 403 to 429 | 0.18, 0.20 | 90 to 92 percent | 3.4, 3.8 | 29694, 29694 |
| sg13g2_dlhq_1 | 73 | 16 | 404 to 418 | 0.16, 0.17 | 90 to 92 percent | 3.2, 3.6 | 27900, 27906 |
| sg13g2_dfrbp_2 | 130 | 32 | 403 to 419 | 0.34, 0.36 | 90 to 94 percent | 11.0, 2.5 | 81977, 56873 |
| sg13g2_sdfbbp_1 | 187 | 120 | 403 to 419 | 0.51, 0.54 | 87 to 93 percent (one deck of a0847ed at 47) | 12.8, 3.8 | 308342, 213517 |
| sg13g2_slgcp_1 | 88 | 32 | 403 to 429 | not profiled, 0.21 | 92 to 95 percent | not profiled, 4.0 | not profiled, 60110 |
| sg13g2_dllrq_1 | 82 | 24 | 403 to 418 | not profiled, 0.18 | 91 to 93 percent | not profiled, 3.6 | not profiled, 41783 |

Before, every probe's `reset` parsed the netlist again: 0.049 s on sg13g2_lgcp_1, 0.044 s on sg13g2_dlhq_1, 0.091 s on sg13g2_dfrbp_2 and 0.126 s on sg13g2_sdfbbp_1 (medians). Now the deck is parsed once and the control block moves both edges with `alter` on the sources' PWL vectors.

| cell | check | slews | transients | mean points (before, now) | before the edges (before, now) | ramps (before, now) | after them (before, now) |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | setup transition | both sharp | 2 | 1176, 478 | 67, 18 percent | 6, 14 | 27, 68 |
| sg13g2_dfrbp_2 | setup transition | one or both slow | 6 | 2925, 2228 | 27, 4 | 59, 77 | 14, 19 |
| sg13g2_dfrbp_2 | hold transition | both sharp | 2 | 1840, 446 | 81, 20 | 2, 8 | 18, 73 |
| sg13g2_dfrbp_2 | hold transition | one or both slow | 6 | 3578, 2182 | 41, 4 | 48, 78 | 11, 18 |
| sg13g2_dfrbp_2 | recovery transition | both sharp | 1 | 1180, 483 | 66, 18 | 6, 15 | 27, 67 |
| sg13g2_dfrbp_2 | recovery transition | one or both slow | 3 | 2925, 2228 | 27, 4 | 59, 78 | 14, 18 |
| sg13g2_dfrbp_2 | removal steady | any | 4 | unchanged (no prelude) | | | |
| sg13g2_sdfbbp_1 | setup transition | both sharp | 8 | 1198, 500 | 65, 17 | 8, 18 | 27, 65 |
| sg13g2_sdfbbp_1 | setup transition | one or both slow | 24 | 2913, 2217 | 27, 4 | 59, 78 | 14, 18 |
| sg13g2_sdfbbp_1 | hold steady | both sharp | 8 | 1183, 485 | 66, 18 | 6, 15 | 27, 67 |
| sg13g2_sdfbbp_1 | hold steady | one or both slow | 24 | 2908, 2211 | 27, 4 | 59, 78 | 14, 18 |
| sg13g2_sdfbbp_1 | hold transition | both sharp | 8 | 1872, 477 | 79, 18 | 4, 14 | 17, 68 |
| sg13g2_sdfbbp_1 | hold transition | one or both slow | 24 | 3600, 2205 | 41, 4 | 48, 78 | 11, 18 |
| sg13g2_sdfbbp_1 | recovery transition | both sharp | 2 | 1152, 456 | 68, 19 | 4, 10 | 28, 71 |
| sg13g2_sdfbbp_1 | recovery transition | one or both slow | 6 | 2960, 2263 | 26, 4 | 58, 76 | 15, 20 |
| sg13g2_sdfbbp_1 | removal steady, non_seq | any | 16 | unchanged (no prelude) | | | |
| sg13g2_lgcp_1, sg13g2_dlhq_1 | every check | any | 32 | unchanged (no prelude) | | | |

sg13g2_slgcp_1 and sg13g2_dllrq_1 were profiled on this round's decks only (runs prof_two and prof_two_cost, after the release), since the decks of a0847ed no longer build with the example; their parse, now once per deck, took a median 0.17 s and 0.16 s. By check kind:

| cell | check | slews | transients | mean points | before the edges | ramps | after them |
|---|---|---|---|---|---|---|---|
| sg13g2_slgcp_1 | setup steady | both sharp | 2 | 382 | 23 percent | 72 | 5 |
| sg13g2_slgcp_1 | setup steady | one or both slow | 6 | 2373 | 4 | 96 | 0 |
| sg13g2_slgcp_1 | setup transition | both sharp | 2 | 380 | 23 | 72 | 4 |
| sg13g2_slgcp_1 | setup transition | one or both slow | 6 | 2403 | 4 | 96 | 0 |
| sg13g2_slgcp_1 | hold steady | both sharp | 2 | 365 | 24 | 71 | 5 |
| sg13g2_slgcp_1 | hold steady | one or both slow | 6 | 2382 | 4 | 96 | 0 |
| sg13g2_slgcp_1 | hold transition | both sharp | 2 | 374 | 23 | 72 | 5 |
| sg13g2_slgcp_1 | hold transition | one or both slow | 6 | 2359 | 4 | 96 | 0 |
| sg13g2_dllrq_1 | setup transition | both sharp | 2 | 468 | 19 | 12 | 70 |
| sg13g2_dllrq_1 | setup transition | one or both slow | 6 | 2178 | 4 | 79 | 17 |
| sg13g2_dllrq_1 | hold steady | both sharp | 2 | 464 | 19 | 11 | 70 |
| sg13g2_dllrq_1 | hold steady | one or both slow | 6 | 2172 | 4 | 79 | 17 |
| sg13g2_dllrq_1 | recovery transition | both sharp | 1 | 440 | 20 | 7 | 74 |
| sg13g2_dllrq_1 | recovery transition | one or both slow | 3 | 2153 | 4 | 79 | 17 |
| sg13g2_dllrq_1 | removal steady | both sharp | 1 | 448 | 19 | 8 | 73 |
| sg13g2_dllrq_1 | removal steady | one or both slow | 3 | 2157 | 4 | 78 | 17 |

A point costs what it did, so a deck still costs its stop time. On the two flops the prelude's share fell from 27 to 81 percent to 4 to 20 percent; what remains is the tail after the edges, about 70 percent of a sharp-slew transient, which every check needs to see the output settle.

### The cuts, each measured alone

Each cut was measured against the decks before it, on the cells it acts on. Cuts 1 and 2 act at every point, so they were measured on corner-point runs (`codrift corners --tables constraints`, 0.05 ps brackets) against run base_corners; cuts 4 and 5 act only where a refined point is searched, so they were measured on whole characterisations (`codrift run`) with the cut switched off in a worktree and on. `codrift diff --fail-on moved` judged every pair against the 0.5 ps constraint floor. The ngspice times of cuts 1 and 2 were taken beside other runs and are noisy; the point counts of the profile above are not.

| cut | cells | runs (before, after) | ngspice (before, after) | largest move | verdict |
|---|---|---|---|---|---|
| 1a stored values by `.ic` on the storage nodes, at the rails | sg13g2_dfrbp_2, sg13g2_sdfbbp_1 | base_corners, cut12_dfrbp and cut12_sdfbbp | | 25.4 ps (sg13g2_dfrbp_2 D hold_rising, Q=1 before, at (2.5074, 0.0186)); 24.7 ps (sg13g2_sdfbbp_1 SET_B recovery at (2.5074, 2.5074)); 101 of 120 sg13g2_sdfbbp_1 searches moved by more than 0.5 ps | dropped: the other internal nets start at 0 V, and a state that the clocked prelude leaves on them decides the race |
| 1b stored values from the prelude's state: a state deck clocks the prelude once per edge and prints every internal net 0.2 ns before the edges, and the search decks start from it by `.ic` with a 0.2 ns lead | sg13g2_dfrbp_2, sg13g2_sdfbbp_1 | base_corners, cut1b_dfrbp and cut1b_sdfbbp | 1601 s and 683 s; 6264 s and 4265 s; points 31 percent fewer on both | 0.025 ps and 0.033 ps | kept |
| 2 no netlist parse between probes | sg13g2_lgcp_1 (with cut 1b on the flops) | base_corners, cut12_lgcp | noisy; 0.049 s a probe on sg13g2_lgcp_1 and 0.126 s on sg13g2_sdfbbp_1 saved | 0.001 ps | kept |
| 3 a coarser step away from the edges | none | scratch decks, not kept | | ngspice 45 fixes the largest step for a whole `tran`; breakpoints every 2.5 ps around the edges gave 4.6 points per 2.5 ps and moved the output crossing by 0.44 ps, and a 20 ps largest step alone moved it by 1.4 ps | not built: ngspice cannot change the step within one deck |
| 5 first brackets from the prediction's own miss | sg13g2_lgcp_1, sg13g2_dlhq_1 | cost_c12, cost_c125 | 5141.8 s, 4626.8 s (2420 and 2402 decks); probes per search 9.0 to 8.4 on sg13g2_lgcp_1 and 8.4 to 7.7 on sg13g2_dlhq_1 | 0 of 2040 points moved (run diff_cut5); largest delta of a matched search 0.243 ps | kept |
| 4 side states screened at refined points | sg13g2_dfrbp_2 | cost_c125_dfrbp, cost_c1254_dfrbp | 4665.6 s, 4352.1 s (1783 and 1717 decks) | 0 of 950 points moved (run diff_cut4d) | kept |

Not measured alone: cuts 4 and 5 on sg13g2_sdfbbp_1, whose whole characterisation takes most of a release; the release run of this round (Release job) holds them together on it.

## Constraint moves against the first CI run

The largest change of a written constraint value at the kit's grid points, per table, from the first CI run's samples to run B's (`cargo run --release --example table_moves CELL BEFORE.lib AFTER.lib`).

| arc | table | largest move (ps) | at (ns, ns) | before (ps) | after (ps) | cause |
|---|---|---|---|---|---|---|
| lgcp_1 GATE setup_rising | rise_constraint | -4.80 | (0.51636, 0.51636) | 176.41 | 171.61 | the settled reference delay |
| lgcp_1 GATE setup_rising | fall_constraint | +0.40 | (0.51636, 2.5074) | -43.50 | -43.10 | time step and resolution |
| lgcp_1 GATE hold_rising | rise_constraint | +0.15 | (0.51636, 1.263) | -126.90 | -126.75 | time step and resolution |
| lgcp_1 GATE hold_rising | fall_constraint | +0.15 | (2.5074, 2.5074) | -49.22 | -49.07 | time step and resolution |
| dlhq_1 D setup_falling | rise_constraint | +0.25 | (1.263, 2.5074) | 306.28 | 306.53 | time step and resolution |
| dlhq_1 D setup_falling | fall_constraint | -0.12 | (2.5074, 1.263) | 65.07 | 64.96 | time step and resolution |
| dlhq_1 D hold_falling | rise_constraint | +0.22 | (0.0186, 2.5074) | -20.32 | -20.11 | time step and resolution |
| dlhq_1 D hold_falling | fall_constraint | +0.21 | (2.5074, 1.263) | -61.35 | -61.15 | time step and resolution |

The lgcp_1 setup reference is now the settled CLK to GCLK delay, 71.944 ps at 0.0186 ns and 1 fF, equal to the delay deck at that point (`kit_decks::settled_reference_is_the_delay_table_condition`). The first CI run took it at a separation of 9.36 ns while net5 was still charging, which made the reference shorter and the setup larger.

## Time step

The print step of a deck is also its largest time step, since ngspice takes the smaller of the two. The study measured the four corners and the second point of both axes of every constraint table (lgcp_1 setup and hold, dlhq_1 setup and hold, both edges) and of every delay table (lgcp_1 CLK to GCLK, dlhq_1 D to Q and GATE to Q) of the CI cells, with every deck at one fixed step, halving it from 20 ps to 0.3125 ps. Its searches closed at 0.01 ps, far below the steps' effect. The table gives the steps from 5 ps down, by deck kind (build/study/steps.md holds every item at every step).

| decks | items | step (ps) | largest move against half the step (ps) | largest move against the finest step (ps) | refused |
|---|---|---|---|---|---|
| constraint | 40 | 5.0000 | 0.64 | 0.81 | 0 |
| constraint | 40 | 2.5000 | 0.18 | 0.21 | 0 |
| constraint | 40 | 1.2500 | 0.14 | 0.15 | 0 |
| constraint | 40 | 0.6250 | 0.05 | 0.05 | 0 |
| constraint | 40 | 0.3125 | finest | 0.00 | 0 |
| delay, 0.001 pF | 24 | 5.0000 | 0.47 | 0.62 | 0 |
| delay, 0.001 pF | 24 | 2.5000 | 0.14 | 0.15 | 0 |
| delay, 0.001 pF | 24 | 1.2500 | 0.05 | 0.05 | 0 |
| delay, 0.001 pF | 24 | 0.6250 | 0.03 | 0.03 | 0 |
| delay, 0.001 pF | 24 | 0.3125 | finest | 0.00 | 0 |
| delay, 0.0234 pF | 12 | 5.0000 | 0.12 | 0.15 | 0 |
| delay, 0.0234 pF | 12 | 2.5000 | 0.03 | 0.04 | 0 |
| delay, 0.0234 pF | 12 | 1.2500 | 0.02 | 0.01 | 0 |
| delay, 0.0234 pF | 12 | 0.6250 | 0.01 | 0.01 | 0 |
| delay, 0.0234 pF | 12 | 0.3125 | finest | 0.00 | 0 |
| delay, 0.3 pF | 24 | 5.0000 | 0.11 | 0.15 | 0 |
| delay, 0.3 pF | 24 | 2.5000 | 0.05 | 0.05 | 0 |
| delay, 0.3 pF | 24 | 1.2500 | 0.02 | 0.03 | 0 |
| delay, 0.3 pF | 24 | 0.6250 | 0.02 | 0.02 | 0 |
| delay, 0.3 pF | 24 | 0.3125 | finest | 0.00 | 0 |

Values settle as the step is halved: the last halving moved no value by more than 0.05 ps. The chosen rule is 0.2 ps for each fF of load on the observed output, from 2.5 ps to 5 ps. Constraint and reference decks load their outputs with 1 fF, so they take 2.5 ps, which stays within 0.21 ps of the finest step. Delay decks take 2.5 ps at 1 fF (0.15 ps) and 4.68 ps at 23.4 fF, and 5 ps above 25 fF, where 5 ps stays within 0.15 ps. The output edges set the step, not the input ramps. At a 1 fF load, dlhq_1 D to Q with a 2.5074 ns input slew moved its fall slew by 0.62 ps at 5 ps and by 1.65 ps at the 10 ps that the earlier rule gave it. That rule took the shortest input ramp divided by 10 for delay decks (1 ps to 10 ps) and by 200 for constraint decks (2 ps to 5 ps), so it was too coarse for slow inputs. The study covered the CI cells only. On sg13g2_sdfbbp_1's SET_B non_seq_setup_rising at a 2.5074 ns RESET_B slew, run gear_point found the 2.5 ps step 0.46 ps below the value at 0.625 ps, within the 0.5 ps constraint floor but past the 0.21 ps found here (Comparing runs, The one point that gear moves).

### The two flops on the present decks

Run step_flops measured the same points of every constraint table of sg13g2_dfrbp_2 and sg13g2_sdfbbp_1 (190 searches, every side state) on the decks of this round, which start from the state of the clocked prelude, at 2.5, 1.25, 0.625 and 0.3125 ps, with first guesses from runs cut1b_dfrbp and cut1b_sdfbbp (18671.6 s of ngspice on 8 workers).

| decks | items | step (ps) | largest move against half the step (ps) | largest move against the finest step (ps) | refused |
|---|---|---|---|---|---|
| constraint | 190 | 2.5000 | 0.38 | 0.44 | 0 |
| constraint | 190 | 1.2500 | 0.08 | 0.08 | 0 |
| constraint | 190 | 0.6250 | 0.09 | 0.09 | 0 |
| constraint | 190 | 0.3125 | finest | 0.00 | 0 |

| check kind | largest move at 2.5 ps against 0.3125 ps (ps) | where |
|---|---|---|
| sg13g2_sdfbbp_1 SET_B non_seq_setup_rising | 0.441 | (0.0186, 2.5074): 700.339 ps at 2.5 ps, 700.714 at 1.25, 700.797 at 0.625, 700.780 at 0.3125 |
| sg13g2_dfrbp_2 D hold_rising | 0.190 | (2.5074, 0.0186), Q=1 before |
| sg13g2_sdfbbp_1 SCD hold_rising | 0.112 | (2.5074, 0.0186), Q=0 before |
| every other kind of both cells | 0.084 or less | |

Only the non_seq_setup kind misses 0.21 ps at 2.5 ps, as run gear_point found, and at 1.25 ps it stands 0.066 ps from the finest step. Its search decks therefore take half the rule's step (`FINE_KINDS` in src/deck.rs), so 1.25 ps; its reference decks and every other kind keep the rule. A later run of this study gives that kind half of each step it lists.

## Effort and scaling

The CI run (edba07b, cold) and the second CI run (26fc456) took the following times on 8 cores. The second CI run took the unchanged characterise and check decks from the CI run's cache, and counted the fault's cores without OMP_NUM_THREADS, which signoff sets to 1, so the CI run's fault build of sg13g2_dlhq_1 had run on one worker. The final CI run ran cold on a machine that had become slower. The two-core column halves each step's summed ngspice time, and takes the build and tests as timed on two cores (`taskset -c 0,1`, 143 s and 65 s).

| CI step | first CI run | CI run | second CI run | final CI run | summed ngspice time (CI run, second CI run) | two cores, estimated |
|---|---|---|---|---|---|---|---|
| build | 92 s | 44 s | 74 s | 68 s | | 143 s |
| tests | 35 s | 20 s | 33 s | 29 s | | 65 s |
| characterise | 1980 s | 582 s | 1 s (cache) | 1039 s | 4643.9 s | 2322 s |
| rerun | 1 s | 1 s | 0 s | 0 s | 0 | 1 s |
| check | 438 s | 153 s | 0 s (cache) | 218 s | 1215.3 s | 608 s |
| mapping | | 1 s | 0 s | 0 s | | 1 s |
| signoff and faults | 683 s | 2390 s (fault on one worker) | 355 s | 372 s | 2649.8 s (sg13g2_dlhq_1 fault, 849 decks) | 1325 s |
| total | 3229 s | 3191 s | 468 s | 1726 s | 8508.9 s | 4465 s, about 74 minutes |

From these runs CI needed about 74 minutes on 2 cores, and about 104 minutes with the side-by-side run's ngspice times (7607.6 s and 1813.3 s, halved), which found the machine slower. `budget:ci_two_cores` stood on signoff/pending until run ci2 (CI on two cores). Characterising the two cells is half of it. At the time of those runs the sg13g2_dlhq_1 fault characterised that cell again on runs/ci's refined grids (`--grid-from`) in place of the kit's 4x4 grids, so it cost one unrefined pass over 13x13 tables: 702 searches of 7.7 probes on average, of which 34 widened. Each of its points started from the value that runs/ci wrote, moved by the shift that its already measured neighbours showed. It now runs on the kit's grids (CI on two cores).

Two ngspice runs side by side cannot finish two decks faster than the one-run time, scaled by how much each slows the other. So the pool is judged by its speed-up as a share of that ceiling, `(T1 / T2) / (2 S1 / S2)`, where T is the wall time of a run and S its summed ngspice time, from runs j1 and j2 on the same 291 decks, back to back.

| run | workers | cores | wall time T | summed ngspice time S |
|---|---|---|---|---|
| j1 | 1 | core 0 | 709.0 s | 708.4 s |
| j2 | 2 | cores 0 and 1 | 354.1 s | 702.9 s |

The speed-up is 2.002, the ceiling 2.016 and the share 0.993, against a target of at least 0.97. Run A used cores 2 to 7 during both runs, so neither ran on an idle machine, and each ngspice run was no slower with two side by side (S2 is 0.8 percent below S1). In the first CI run's measurement, with three runs sharing the machine, two runs side by side each took 17 percent longer than one alone (ratio 1.71, share 0.995).

## Run folders, cache and the written library

Each probe below was run on the commit that carries this section, with the quick description of sg13g2_lgcp_1 in tests/cases/quick (pin capacitances and CLK to GCLK on the kit's grid, 51 decks) in a project folder of its own, or by the named test. The tests run in `cargo test` on every landing.

| probe | command or test | result |
|---|---|---|
| one figure of a well-formed cache entry tripled (charge_fall of GATE, 3.65e-15 to 1.095e-14) | `codrift run --cells sg13g2_lgcp_1 --no-refine --name q` after the edit | warning "does not match its digest", the entry moved to cache/garbled, 1 deck simulated again, GATE fall_capacitance unchanged at 0.00304 pF |
| two runs at once on one empty cache | tests/run_folder.rs, two_runs_on_one_cache_simulate_each_deck_once | 26 and 25 decks simulated, 51 in all, identical results/CELL.json and Liberty tables, no entry failed its digest, a third run simulated none |
| SIGINT while ngspice runs | a run with `--reltol 1e-4` into a used run name, `kill -INT` after 6 s | exit 130, "stopped on SIGINT: the ngspice processes were ended, and 8 decks simulated by this command are in the cache; run the same command again to resume from the cache", no ngspice left, runs/q untouched (reltol 0.001), rerun simulated 43 and took 8 from the cache |
| SIGTERM while ngspice runs | tests/run_folder.rs, a_signal_ends_ngspice_and_keeps_the_earlier_run | exit 143, no ngspice left |
| check on the stopped run | `codrift check runs/q.incomplete` | refused: "is incomplete: its manifest does not list its files" |
| rerun with other options into a used name | the same command, not stopped | runs/q replaced whole, manifest reltol 0.0001 |
| `--jobs 0` | `codrift run ... --jobs 0`, `codrift check ... --jobs 0` | refused: "invalid value '0' for '--jobs <JOBS>': must be at least 1", nothing written |
| truncated Liberty (first 3000 bytes) given to the check | `codrift check runs/q` | refused: "liberty/sg13g2_lgcp_1__mos_tt.lib differs from the file the run wrote, and ...: Liberty does not parse: Liberty text ends at line 89 inside group pin opened at line 82" |
| progress | the main job on two cores | one line every 10 decks: "[####...] 1340/1608 decks simulated, 1h01m elapsed, about 12m13s left for the decks known", with stage lines between |
| dont_use of sg13g2_lgcp_1 | tests/dropin.rs, clock_gating_follows_the_kit | Yosys clockgate converts no flip-flop with the kit's, the written and the merged library, and one with dont_use stripped |
| template names | src/liberty/build.rs tests | one name for one grid, two grids of one shape get two names |
| header defaults and max fanout | tests/dropin.rs and tests/dropin.sh | 10 loads on the latch violate max fanout 8, 8 loads meet it, with the kit's and the merged library |
| sdf_edges, dont_use, dont_touch, cell_footprint | src/cell.rs tests against the shipped cells | as shipped; a description that differs is refused |

A finding of the digest work: serde_json read a float back one unit in the last place off in some entries, so the digests of 4 of 51 entries failed on their first read. The float_roundtrip feature now reads every figure back exactly.

The drop-in check ran on runs/ci of this commit (`bash tests/dropin.sh runs/ci`, after designs/map.sh). OpenSTA timed the mapped designs/map.v, designs/gated.v and designs/fanout.v once with the kit's typical library and once with runs/ci/liberty/codrift__mos_tt.lib beside the kit's library without sg13g2_lgcp_1 and sg13g2_dlhq_1 (`codrift kit-others`).

| figure | target | kit's library | merged library and the kit's other cells |
|---|---|---|---|
| OpenSTA warnings and errors | none | none | none |
| timing checks found | the kit's | 16 | 14: the two pulse-width checks on the GATE pin of sg13g2_dlhq_1 (gated latch, map_latch_gate _0_) are missing, because the arc is not measured yet and stands on signoff/pending |
| max fanout of the latch output | 10 loads violate 8, 8 loads meet it | as the target | as the target |

With the pulse widths written (runs pw, release2 and release3, Release job), the merged case finds all 16 of the kit's timing checks, so the figure is met and no longer stands on signoff/pending.

## Main job on two cores

The main job ran from an empty cache pinned to two cores (`taskset -c 6,7 codrift run --corner mos_tt --temp 27 --cells sg13g2_lgcp_1,sg13g2_dlhq_1 --name cold2 --jobs 2`, commit e00fdda's binary, the decks of this commit). The other six cores ran another characterisation of the same cells and builds at the time, so each deck took longer than on an idle machine.

| figure | value |
|---|---|
| decks | 2400, all simulated |
| wall time | 7037.6 s (1 h 57 min) |
| summed ngspice time | 14063.5 s |
| codrift CPU time | 31.6 s |

The characterisation of the CI run, also 2400 decks, took 4643.9 s of ngspice, and that of the final CI run 8277.3 s (Effort and scaling). Halved for two workers, that is between about 40 and 70 minutes on an idle two-core machine, against the 117 minutes measured here. Run ci1 characterised the same cells at the same time on the other six cores and took 13891.6 s of ngspice for its 2400 decks, so every deck ran about three times slower than in the CI run, whether on two workers or six. ci1 then checked its tables (1553 decks, 3609.3 s of ngspice) and ran signoff, whose two faults were caught in 802 s. Its verdict was SIGNOFF FAIL only because the committed samples were still those of the old writer (rebuilt), which this commit replaces.

## Release job

Run release14 is the release job on the decks of Deck cost: `bash release/run` over all seven described cells, from an empty cache, on 8 workers of an otherwise idle machine. The samples in doc/samples hold release18's tables (Histories and outputs of constraint searches); release17's were release14's with the pulse-width tables refined (Pulse widths). Release17 took 17896 characterisation decks and 10374 check decks, all but 92 and 57 from the cache of runs fill16 and release16, and passed 6113 of 6113 written constraint points, 884 of 884 one-third points, 111 of 111 pulse-width points and 106 of 106 pulse-width one-third points, signoff with SIGNOFF PASS (lock, liberty 25 of 25, reference, logic 9 of 9, arcs 212 of 212) and the drop-in check with 23 of 23, in 153 s up to the stamps. Run samples17 found every one of the 10313 points that both hold stable, to the last printed digit; the 55 points on one side only are the new pulse-width slews. Run release15 had stamped release14's tables again after a test moved out of src/run.rs. Every figure below is from its runs/release/report.md, its check, its signoff and build/release-steps.md.

| figure | target | release14 |
|---|---|---|
| wall time up to the stamps | at most 180 minutes | 138.4 minutes (8306 s) |
| characterisation, summed ngspice time | at most 40 percent of release9's 129500 s (51800 s) | 44630.1 s, 34.5 percent, and 837.7 s recorded with the 322 decks that the run met a second time |
| signoff verdict (signoff/codrift-release.toml) | SIGNOFF OPEN only on rows not built yet, or PASS | SIGNOFF PASS: lock, liberty (25 of 25), reference, logic (9 of 9) and arcs (212 of 212) |
| constraint points within 2 ps of direct runs | every written point | 6113 of 6113 |
| pulse-width points within 2 ps of direct runs | every written point | 56 of 56 |
| one-third points within 5 percent or 2 ps | every point | 884 of 884, worst +8.27 ps against 11.55 ps (sg13g2_sdfbbp_1 SET_B non_seq_setup_rising rise_constraint at 0.76524 ns, 0.76524 ns) |
| Yosys mapping and the drop-in check | pass | pass: the latch onto sg13g2_dlhq_1, the flop onto sg13g2_dfrbp_2, 23 of 23 timing checks |
| samples written and stamped | every written library | seven cells and the merged codrift__mos_tt.lib |
| arcs left out | recorded | none |

| step | wall time | decks | ngspice time |
|---|---|---|---|
| build | 59 s | | |
| characterisation | 5633 s | 17529 (17207 simulated, none failed) | 44630.1 s |
| check | 2596 s | 9985 (9658 simulated) | 20637.9 s |
| mapping and drop-in check | under 1 s | | |
| signoff | 18 s | | |
| stamps | under 1 s | | |

The cells run together in one pool of 8 workers, so wall time is measured per step and ngspice time per cell. Characterisation by cell, against release9 (run on the decks before Deck cost):

| cell | decks (release9, release14) | ngspice time (release9, release14) | share of release9's |
|---|---|---|---|
| sg13g2_lgcp_1 | 1094, 1110 | 4398.8 s, 2206.9 s | 50 percent |
| sg13g2_slgcp_1 | 1968, 2012 | 6971.1 s, 4061.1 s | 58 percent |
| sg13g2_dlhq_1 | 1326, 1292 | 3518.7 s, 1943.0 s | 55 percent |
| sg13g2_dllrq_1 | 2335, 2254 | 5376.9 s, 3114.2 s | 58 percent |
| sg13g2_sdfbbp_1 | 10037, 8034 | 98932.2 s, 27779.7 s | 28 percent |
| sg13g2_dfrbp_2 | 3524, 2665 | 15959.0 s, 5489.8 s | 34 percent |
| sg13g2_buf_2 | 162, 162 | 48.8 s, 35.3 s | 72 percent |

The two flops, whose decks the state deck shortens, fell most; the other cells gained only the single parse, the first brackets and the screening. Release9 ran on another day, when the machine's pace may have differed (Search cost), so the ratios of single cells carry that uncertainty. Probes per constraint search were 7.7 on average and 28 at most (8.5 and 25 in release9). 1230 side-state searches were left out at refined points by the screening rule; `codrift check` searched every state at the one-third points and found no miss.

The job went on into its Monte Carlo step and was stopped there after 5 minutes, so that the search-cost runs below had the machine to itself. Its Monte Carlo, corner-point, derate and clock-chain steps did not run on release14's decks; their figures in this file are of the runs they name.

`codrift diff` of release14's samples against the samples they replace (release10's tables under release12's stamps; run samples14):

| kind | points on both sides | stable | moved | largest delta |
|---|---|---|---|---|
| delay | 2072 | 2072 | 0 | 0.000 percent |
| slew | 2072 | 2072 | 0 | 0.000 percent |
| constraint | 5999 | 5998 | 1 | +0.576 ps |
| pulse width | 56 | 56 | 0 | 0.000 ps |

The diff found no deck key component recorded on both sides that differs. Every delay, slew and pulse width is the same to the last printed digit. Every constraint of the other kinds stays within ±0.243 ps, inside the search's 0.25 ps resolution, and the median delta of every table is within ±0.02 ps. The non_seq_setup table moved most: one point past the 0.5 ps floor, and +0.277 ps at (0.51636, 2.5074), both at the slowest RESET_B slew, where step_flops found the 2.5 ps step furthest from the finest.

| moved point | release10 | release14 | cause |
|---|---|---|---|
| sg13g2_sdfbbp_1 SET_B non_seq_setup_rising rise_constraint at (0.0186, 2.5074) | 700.346 ps | 700.923 ps | the finer step of non_seq_setup search decks (Time step, The two flops): at this point run step_flops found 700.339 ps at 2.5 ps and 700.780 ps at 0.3125 ps, and the 0.25 ps resolution adds up to 0.25 ps on top |

227 points stand on one side only, in 12 tables whose refined grid gained or lost a row or column of indices. Refinement decides each midpoint on values that moved by up to 0.24 ps; that is the likely cause, not traced interval by interval.

| table | points only in release10 | points only in release14 |
|---|---|---|
| sg13g2_dlhq_1 D hold_falling, rise and fall | 13 each | |
| sg13g2_dllrq_1 RESET_B recovery_rising | | 13 |
| sg13g2_dllrq_1 RESET_B removal_rising | 9 | 24 |
| sg13g2_lgcp_1 GATE setup_rising, rise and fall | 13 each | 13 each |
| sg13g2_sdfbbp_1 SCE hold_rising, rise and fall | 13 each | |
| sg13g2_sdfbbp_1 SET_B removal_rising | 26 | |
| sg13g2_sdfbbp_1 SET_B non_seq_hold_rising | | 7 |
| sg13g2_slgcp_1 SCE setup_rising, rise and fall | | 22 each |

Run release9 below covers the same seven cells on the decks before Deck cost. Every figure of the next table is from its runs/release/report.md, its check and its signoff.

| figure | target | release9 |
|---|---|---|
| signoff verdict (signoff/codrift-release.toml) | SIGNOFF OPEN only on rows not built yet, or PASS | SIGNOFF PASS: lock, liberty (25 of 25), reference, logic (9 of 9) and arcs (218 of 218) pass, after the row of sg13g2_sdfbbp_1 left signoff/pending |
| constraint points within 2 ps of direct runs | every written point | 6112 of 6112 |
| pulse-width points within 2 ps of direct runs | every written point | 56 of 56 |
| one-third points within 5 percent or 2 ps | every point | 885 of 885, worst -1.95 ps against 2.74 ps (sg13g2_lgcp_1 GATE hold_rising rise_constraint at 0.0393 ns, 0.0393 ns) |
| Yosys mapping and the drop-in check | pass | pass: the latch onto sg13g2_dlhq_1, the flop onto sg13g2_dfrbp_2, 23 of 23 timing checks |
| samples written and stamped | every written library | seven cells and the merged codrift__mos_tt.lib |
| arcs left out | recorded | none |

The first signoff of release9 failed only in liberty, because the row of sg13g2_sdfbbp_1 still stood on signoff/pending while nothing failed under it. The row was removed and signoff ran again on the same run folder. The same run showed that release/run wrote its signoff verdict into a build folder that a fresh clone does not have; it now makes the folder first.

Kit median error of delays and slews at the kit's points, and the ngspice time of each cell's decks, simulated in release9 or recorded with the decks it took from the cache:

| cell | kit points | median error | worst error | decks | ngspice time |
|---|---|---|---|---|---|
| sg13g2_lgcp_1 | 196 | 0.9 percent | -10.3 percent (GCLK fall_transition) | 1094 | 4398.8 s, all from the cache |
| sg13g2_slgcp_1 | 196 | 1.0 percent | -10.1 percent (GCLK fall_transition) | 1968 | 6971.1 s |
| sg13g2_dlhq_1 | 392 | 1.0 percent | -10.0 percent (D to Q fall_transition) | 1326 | 3518.7 s |
| sg13g2_dllrq_1 | 588 | 1.4 percent | -13.4 percent (RESET_B to Q clear fall_transition) | 2335 | 5376.9 s |
| sg13g2_sdfbbp_1 | 1176 | 2.2 percent | -23.4 percent (SET_B to Q preset rise_transition) | 10037 | 98932.2 s, of which 1258.5 s from the cache |
| sg13g2_dfrbp_2 | 588 | 2.4 percent | +35.8 percent (RESET_B to Q_N preset rise_transition) | 3524 | 15959.0 s |
| sg13g2_buf_2 | 196 | 3.0 percent | -21.0 percent (A to X rise_transition) | 162 | 48.8 s, all from the cache |

Characterisation took 20446 decks (18868 simulated, 1578 from the cache, none failed), 129499.5 s of ngspice and 16233 s of wall time on 8 workers. The check took 10057 decks. It was started twice, and the second start shared its cache with a release run of the next change that checked the same decks, so its ngspice time is not one figure. Probes per constraint search were 8.5 on average and 25 at most. The six earlier cells took the same deck counts as in release8 and the same written values; their ngspice times are lower than release8's, which recorded many times with decks made while the machine was busy with other work.

Points per table of sg13g2_sdfbbp_1, against the kit's 4x4 constraint grids and 7x7 delay grids:

| tables | grids |
|---|---|
| CLK to Q and Q_N, with and without the SCE condition | 7x9 each |
| RESET_B to Q clear and to Q_N preset | 7x8 each |
| SET_B to Q preset and to Q_N clear | 10x10 and 9x13 |
| D setup and hold, SCD setup and hold | 10x13, 10x13, 9x12, 11x11 |
| SCE setup and hold | 8x10, 13x13 |
| RESET_B recovery and removal, SET_B recovery and removal | 13x13, 14x13, 12x15, 12x13 |
| SET_B non_seq_setup and non_seq_hold against RESET_B | 10x7, 7x7 |

The rest of this section is release8's, the run before sg13g2_sdfbbp_1.

The check step took 3267.6 s of ngspice for the 636 decks it simulated and had 13585.4 s recorded with the 4433 it took from the cache. Probes per constraint search were 8.6 on average and 25 at most.

Points per table, against the kit's 4x4 constraint grids and 7x7 delay grids:

| cell | tables and grids |
|---|---|
| sg13g2_slgcp_1 | CLK to GCLK 7x9, GATE setup 11x10 and hold 11x11, SCE setup 11x10 and hold 11x11 |
| sg13g2_dllrq_1 | D to Q 7x7, GATE_N to Q 7x7, RESET_B clear 10x10 and preset 7x9, D setup 12x13 and hold 12x14, RESET_B recovery and removal 9x13 |
| sg13g2_dfrbp_2 | CLK to Q 7x9, CLK to Q_N 7x10, RESET_B clear 10x7 and preset 13x12, D setup 11x12 and hold 12x11, RESET_B recovery and removal 8x9 |

The first run of the same job (release7) ended in SIGNOFF FAIL on two items of signoff's arcs check. With sg13g2_dfrbp_2 D hold measured only with Q already at the captured level, the tables gave -366.5 ps (fall, CLK 205.3 ps, D 1263 ps) and -169.9 ps (rise, CLK 1263 ps, D 703 ps), while signoff found the cell still failing at -348.1 ps and -161.4 ps with Q at the other level before the edge. The hold of a flip-flop is now also searched with Q at the other level, as a transition check, and the larger value is written. That state set all 132 points of both tables, by up to 255.5 ps at a 2.5074 ns data slew. signoff then passed both hold items at its own points.

### Side states and stored levels

From runs/release/report.md (release9), the largest spread between the states of one table at any point, and the state that set the written points. Each delay arc takes its slew with the delay of the slowest state.

| arc | table | states | largest spread | written from |
|---|---|---|---|---|
| sg13g2_dfrbp_2 RESET_B to Q clear | cell_fall | 4 | 120.95 ps at 2.5074 ns, 1 fF | CLK=1 D=0 at 36 points, CLK=0 D=0 at 34 |
| sg13g2_dfrbp_2 RESET_B to Q_N preset | cell_rise | 4 | 139.23 ps at 2.5074 ns, 1 fF | CLK=0 D=0 at 84 points, CLK=1 D=0 at 72 |
| sg13g2_dfrbp_2 D hold_rising | rise_constraint | 2 | 230.08 ps at 2.5074 ns, 0.0186 ns | Q=1 before at every point |
| sg13g2_dfrbp_2 D hold_rising | fall_constraint | 2 | 255.47 ps at 2.5074 ns, 0.0186 ns | Q=0 before at every point |
| sg13g2_dllrq_1 RESET_B to Q clear | cell_fall | 3 | 11.21 ps at 2.5074 ns, 23.4 fF | GATE_N=1 D=0 at 91 points, GATE_N=0 D=1 at 9 |
| sg13g2_slgcp_1 CLK to GCLK | cell_rise, cell_fall | 3 | 0.01 ps, 0.02 ps | every state at some points |
| sg13g2_sdfbbp_1 CLK to Q and Q_N | all four tables | 2 (SCE=0, SCE=1) | at most 0.06 ps | both states |
| sg13g2_sdfbbp_1 RESET_B to Q clear | cell_fall | 4 | 14.89 ps at 2.5074 ns, 39 fF | CLK=1 D=1 at 38 points, CLK=1 D=0 at 18 |
| sg13g2_sdfbbp_1 SET_B to Q preset | cell_rise | 4 | 20.07 ps at 2.5074 ns, 23.4 fF | CLK=0 D=1 at 49 points, CLK=1 D=0 at 40, CLK=1 D=1 at 11 |
| sg13g2_sdfbbp_1 RESET_B to Q_N preset | cell_rise | 4 | 15.41 ps at 2.5074 ns, 23.4 fF | CLK=0 D=1 at 28 points, CLK=1 D=1 at 18, CLK=1 D=0 at 10 |
| sg13g2_sdfbbp_1 SET_B to Q_N clear | cell_fall | 4 | 38.95 ps at 2.5074 ns, 64.8 fF | CLK=0 D=1 at 65 points, CLK=1 D=0 at 38, CLK=1 D=1 at 14 |
| sg13g2_sdfbbp_1 D hold_rising | rise_constraint | 2 | 44.79 ps at 2.5074 ns, 0.0186 ns | Q=1 before at all 130 points |
| sg13g2_sdfbbp_1 D hold_rising | fall_constraint | 2 | 44.68 ps at 2.5074 ns, 0.0186 ns | Q=0 before at all 130 points |
| sg13g2_sdfbbp_1 SCD hold_rising | rise_constraint | 2 | 37.55 ps at 2.5074 ns, 0.0186 ns | Q=1 before at all 121 points |
| sg13g2_sdfbbp_1 SCD hold_rising | fall_constraint | 2 | 51.06 ps at 2.5074 ns, 0.0186 ns | Q=0 before at all 121 points |
| sg13g2_sdfbbp_1 SCE setup_rising | rise_constraint | 2 | 247.61 ps at 2.5074 ns, 2.5074 ns | storing 1 (D=0 SCD=1) at 58 points, storing 0 (D=1 SCD=0) at 22 |
| sg13g2_sdfbbp_1 SCE setup_rising | fall_constraint | 2 | 144.37 ps at 2.5074 ns, 0.0186 ns | storing 0 at 46 points, storing 1 at 34 |
| sg13g2_sdfbbp_1 SCE hold_rising | rise_constraint | 4 | 296.48 ps at 2.5074 ns, 2.5074 ns | D=1 SCD=0 with Q=0 before at 150 points, D=0 SCD=1 with Q=1 before at 19 |
| sg13g2_sdfbbp_1 SCE hold_rising | fall_constraint | 4 | 181.24 ps at 0.0808 ns, 2.5074 ns | D=0 SCD=1 with Q=0 before at 132 points, D=1 SCD=0 with Q=1 before at 37 |

A point is the input slew and the load for a delay, and the constrained pin's slew and the clock's slew for a constraint. The states of the SCE tables differ by up to 296 ps, so the design review's R4 holds across the whole table and not only at the one point below (Scan flop at one point).

Run release11 stamped the samples again after `codrift mc` changed the deck and pool code that the stamps cover. It took all 19459 characterisation decks and all 10057 check decks from the cache, passed the check with no miss, the drop-in check 23 of 23 and signoff with SIGNOFF PASS, and wrote samples whose tables are release10's; only their stamps changed. It was stopped before its Monte Carlo steps (Monte Carlo).

Run release12 stamped the samples again after `codrift chain` added a deck template and a plotting crate to the inputs that the stamps cover. Every characterisation and check deck came from the cache (19459 and 10057), the check found no miss, the drop-in check passed 23 of 23 and signoff ended with SIGNOFF PASS. The tables are release10's; only the stamps changed. It took 203 s.

### Side states table by table

Run release10 is the release job with each delay and slew table taken table by table over the side states (design review D2). It took every characterisation deck from release9's cache; the tables that used to step needed fewer midpoints, so it has 987 decks fewer.

| figure | target | release10 |
|---|---|---|
| signoff verdict (signoff/codrift-release.toml) | SIGNOFF OPEN only on rows not built yet, or PASS | SIGNOFF PASS: lock, liberty (25 of 25), reference, logic (9 of 9) and arcs (212 of 212) pass |
| constraint points within 2 ps of direct runs | every written point | 6112 of 6112 |
| pulse-width points within 2 ps of direct runs | every written point | 56 of 56 |
| one-third points within 5 percent or 2 ps | every point | 885 of 885, worst -1.95 ps against 2.74 ps, as in release9 |
| Yosys mapping and the drop-in check | pass | pass, 23 of 23 timing checks |
| tables that fall as the load grows | none | none |
| decks | recorded | 19459 characterisation decks, all from the cache, and 10057 check decks |

Grids of the tables that changed, against the kit's 7x7, and the decks of their cells:

| arc | release9 | release10 | cell's decks, release9 and release10 |
|---|---|---|---|
| sg13g2_dfrbp_2 RESET_B to Q clear | 10x7 | 7x7 | 3524, 3012 |
| sg13g2_dfrbp_2 RESET_B to Q_N preset | 13x12 | 7x10 | |
| sg13g2_dllrq_1 RESET_B to Q clear | 10x10 | 7x9 | 2335, 2224 |
| sg13g2_sdfbbp_1 SET_B to Q preset | 10x10 | 7x9 | 10037, 9673 |
| sg13g2_sdfbbp_1 SET_B to Q_N clear | 9x13 | 7x10 | |

The other arcs kept their grids, and the constraint tables their values. At 1 fF, sg13g2_dfrbp_2 RESET_B to Q_N preset rise_transition read 35.49 ps up to a RESET_B slew of 0.174 ns and 23.57 ps from 0.193 ns in release9; in release10 it reads 35.49, 35.52 and 35.68 ps at 0.174, 0.329 and 0.641 ns. RESET_B to Q clear fall_transition fell from 20.24 to 16.84 ps between 0.329 and 0.368 ns; it now reads 20.25 and 20.28 ps at 0.329 and 0.641 ns.

Tables that fall along one axis, from examples/falls.rs on the written samples (before: the samples of a758161 and release9's sg13g2_sdfbbp_1; after: release10's):

| table | falls with slew, before | falls with slew, after |
|---|---|---|
| sg13g2_dfrbp_2 RESET_B to Q_N preset rise_transition | 40 steps, largest 16.688 ps | 17 steps, largest 0.115 ps |
| sg13g2_dfrbp_2 RESET_B to Q clear fall_transition | 30 steps, largest 3.393 ps | 14 steps, largest 0.028 ps |
| sg13g2_sdfbbp_1 SET_B to Q_N clear fall_transition | 19 steps, largest 0.201 ps | 11 steps, largest 0.153 ps |
| every other delay and slew table | at most 0.251 ps | at most 0.251 ps (sg13g2_dfrbp_2 CLK to Q_N rise_transition) |

No table falls as the load grows, before or after, so `codrift run` left no arc out. The falls that remain along the slew are below 0.26 ps.

Kit errors that moved (runs/release/report.md): sg13g2_sdfbbp_1's worst went from -23.4 percent (SET_B to Q preset rise_transition, the slew of the state with the slowest delay) to -10.7 percent (SET_B to Q_N clear fall_transition), and sg13g2_dllrq_1's from -13.4 to -12.9 percent. Every median stayed as in release9.

signoff's arcs items on the preset and clear arcs of sg13g2_dfrbp_2, with the table-by-table rule declared (`differs = {side_states = ...}`), all pass:

| item | point | table | ngspice over the states |
|---|---|---|---|
| RESET_B to Q_N rise delay | 18.6 ps, 46.8 fF | 308.7 ps | 282.3 to 309.7 ps |
| RESET_B to Q_N rise slew | 18.6 ps, 46.8 fF | 127.1 ps | 111.6 to 127.3 ps |
| RESET_B to Q_N rise delay, between points | 251.7 ps, 103.8 fF | 477.7 ps | 462.3 to 480.1 ps |
| RESET_B to Q_N rise slew, between points | 251.7 ps, 103.8 fF | 232.1 ps | 220.8 to 231.3 ps |
| RESET_B to Q fall delay | 96.6 ps, 78 fF | 415.3 ps | 376.0 to 416.6 ps |
| RESET_B to Q fall slew | 96.6 ps, 78 fF | 126.4 ps | 126.0 to 126.8 ps |
| RESET_B to Q fall delay, between points | 57.6 ps, 103.8 fF | 427.2 ps | 387.4 to 428.5 ps |
| RESET_B to Q fall slew, between points | 57.6 ps, 103.8 fF | 164.3 ps | 164.2 to 164.7 ps |

With the rule declared, signoff accepts a table within its bound of any one state (signoff help models), so it no longer holds a delay to the slowest state; the tests of `delay::largest` and the side-state table of the report stand for that. Every written value above lies within 2.4 ps of the top of the states' range, as the rule asks. In release9 signoff had also passed these arcs, with items on the step itself: at 193.4 ps and 1 fF the table gave 23.57 ps where the states ranged from 23.56 to 35.54 ps, so the old table took the smallest slew there and signoff's default, the slew of the slowest delay's run, agreed with it.

### A comparison run on earlier grids

Runs cmpfresh and cmpgrid characterised sg13g2_dlhq_1 from empty caches side by side, on three cores each:

| figure | cmpfresh (kit grids, refined) | cmpgrid (`--grid-from doc/samples`) |
|---|---|---|
| decks | 1326 | 857 |
| wall time on 3 workers | 1095.8 s | 634.4 s |
| summed ngspice time | 3254.7 s | 1888.8 s |
| probes per constraint search | mean 8.4, max 23 | mean 7.7, max 18 |
| written grids | the samples' | the samples' |
| largest difference between the two libraries | | delays and slews none, constraints 0.23 ps |

The run on earlier grids saves the 469 decks that the ordinary run spends on refinement, and about one probe a search, and takes 58 percent of the ordinary run's ngspice time.

Memory during release9's characterisation, sampled every 5 s: codrift peaked at 158920 kB resident and one ngspice process at 37772 kB, so 8 workers need well under 1 GB.

The release job (release1) covers the cells that have a description, which are still only sg13g2_lgcp_1 and sg13g2_dlhq_1. Every deck came from ci1's cache, so it took 12 s.

| figure | target | release1 |
|---|---|---|
| signoff verdict (signoff/codrift-release.toml) | SIGNOFF OPEN only on rows not built yet, or PASS | SIGNOFF OPEN: lock, logic, reference and arcs pass, liberty is open for the five cells not described |
| constraint points within 2 ps of direct runs, and one-third points | every point | as in ci1: the check passed on 1589 decks, all from the cache |
| kit median error of delays and slews at the kit's points (runs/release/report.md) | within 25 percent | 0.9 percent (sg13g2_lgcp_1, 196 points), 1.0 percent (sg13g2_dlhq_1, 392 points) |
| probes per constraint search | recorded | mean 8.5, max 23 |
| Yosys mapping and the drop-in check | pass | pass, with the two listed pulse-width misses |
| samples written and stamped | every written library | sg13g2_lgcp_1, sg13g2_dlhq_1 and the merged codrift__mos_tt.lib, each with 33 to 35 input digests |

The third release run (release3) simulated the 20 pulse-width decks again after the deck change below, wrote the same pulse-width values as release2, and passed the same checks (signoff arcs 47 of 47, check with no miss, drop-in 16 of 16).

The second release run (release2) covers sg13g2_lgcp_1, sg13g2_dlhq_1 and sg13g2_buf_2, with the pulse widths of the two sequential cells. Every deck came from the cache, so it took 15 s.

| figure | target | release2 |
|---|---|---|
| signoff verdict | SIGNOFF OPEN only on rows not built yet, or PASS | SIGNOFF OPEN: lock, logic, reference and arcs (47 of 47 items) pass, liberty is open for the four cells not characterised |
| kit median error at the kit's points | within 25 percent | 0.9 percent (sg13g2_lgcp_1), 1.0 percent (sg13g2_dlhq_1), 3.0 percent (sg13g2_buf_2, 196 points, worst -21.0 percent on rise_transition) |
| codrift check | no miss | 1609 decks from the cache, 0 misses, with 12 pulse-width points |
| drop-in check | the kit's timing checks | 16 of 16, max fanout 8 in both cases |

## Monte Carlo

`codrift mc` measures every figure nominally with the ordinary decks, then samples it in one deck a sample (README, Monte Carlo sigma). In runs mc8 and mcall2 every nominal deck came from release10's cache.

Run mc8, the CI step's command: 8 samples of seed 11, every mean within 4 standard errors plus 0.5 ps of its nominal value.

| figure | point | state | nominal | mean | sigma | 95% interval of sigma | late, early |
|---|---|---|---|---|---|---|---|
| sg13g2_lgcp_1 CLK to GCLK cell_rise | 0.0966 ns, 23.4 fF | GATE=1 | 168.04 ps | 167.20 ps | 2.132 ps | 1.409 to 4.339 ps | 1.0382, 0.9618 |
| sg13g2_lgcp_1 CLK to GCLK rise_transition | 0.0966 ns, 23.4 fF | GATE=1 | 104.49 ps | 102.41 ps | 2.130 ps | 1.409 to 4.336 ps | 1.0624, 0.9376 |
| sg13g2_lgcp_1 CLK to GCLK cell_fall | 0.0966 ns, 23.4 fF | GATE=1 | 149.25 ps | 149.25 ps | 2.992 ps | 1.979 to 6.090 ps | 1.0601, 0.9399 |
| sg13g2_lgcp_1 CLK to GCLK fall_transition | 0.0966 ns, 23.4 fF | GATE=1 | 79.33 ps | 80.28 ps | 3.219 ps | 2.128 to 6.551 ps | 1.1203, 0.8797 |
| sg13g2_lgcp_1 GATE setup rise_constraint | 0.0186 ns, 0.0186 ns | | 91.69 ps | 92.38 ps | 1.812 ps | 1.198 to 3.688 ps | 97.81 ps, 86.94 ps |
| sg13g2_lgcp_1 GATE setup fall_constraint | the same | | 51.59 ps | 51.54 ps | 1.492 ps | 0.987 to 3.038 ps | 56.02 ps, 47.07 ps |
| sg13g2_lgcp_1 GATE hold rise_constraint | the same | | -52.69 ps | -52.80 ps | 1.671 ps | 1.105 to 3.401 ps | -47.79 ps, -57.82 ps |
| sg13g2_lgcp_1 GATE hold fall_constraint | the same | | -38.97 ps | -38.21 ps | 1.723 ps | 1.139 to 3.507 ps | -33.04 ps, -43.37 ps |
| sg13g2_lgcp_1 CLK min_pulse_width high | 0.0186 ns | GATE=1 | 67.15 ps | 67.60 ps | 1.283 ps | 0.848 to 2.612 ps | 71.45 ps, 63.75 ps |
| sg13g2_lgcp_1 CLK min_pulse_width low | 0.0186 ns | GATE falls | 99.43 ps | 99.48 ps | 1.652 ps | 1.092 to 3.363 ps | 104.44 ps, 94.52 ps |
| sg13g2_buf_2 A to X cell_rise | 0.0966 ns, 46.8 fF | A alone | 150.36 ps | 150.88 ps | 3.505 ps | 2.317 to 7.134 ps | 1.0697, 0.9303 |
| sg13g2_buf_2 A to X rise_transition | the same | A alone | 101.84 ps | 102.92 ps | 1.439 ps | 0.951 to 2.929 ps | 1.0419, 0.9581 |
| sg13g2_buf_2 A to X cell_fall | the same | A alone | 146.18 ps | 146.64 ps | 2.727 ps | 1.803 to 5.550 ps | 1.0558, 0.9442 |
| sg13g2_buf_2 A to X fall_transition | the same | A alone | 79.50 ps | 80.28 ps | 2.203 ps | 1.456 to 4.483 ps | 1.0823, 0.9177 |

In run ci11 the CI step (the same command and an immediate rerun, which simulated nothing) took 48 s on two cores: 16 sample decks and 92.8 s of ngspice, with the 10 nominal decks from the characterisation's cache. Every figure passed the mean check there too. Eight samples bound sigma only to within a factor of about 3 (the interval column), so the release runs below give the figures.

### Release runs

Run mc_seed11 is the release job's first Monte Carlo step, `codrift mc` over all seven cells with 100 samples of seed 11. It ran over two sessions in a clone of f5f363e with the shared cache; the first was stopped part way, and the second took its finished samples from the cache. It measured 128 figures in 868 decks, and every figure passed the mean check. doc/sigma/mc_seed11.md is its report as `codrift mc` wrote it, with every figure's point, worst state, nominal value, mean, sigma, skewness, interval of sigma, shift, and factors or bounds.

| cell | figures | late factor of cell_rise and cell_fall | late factor of the transitions | sigma of constraints and pulse widths | largest shift |
|---|---|---|---|---|---|
| sg13g2_buf_2 | 4 | 1.0438 to 1.0620 | 1.0541 to 1.0775 | | +1.37 |
| sg13g2_dfrbp_2 | 21 | 1.0347 to 1.0576 | 1.0458 to 1.0626 | 1.77 to 4.37 ps | +2.52 |
| sg13g2_dlhq_1 | 13 | 1.0394 to 1.0458 | 1.0703 to 1.0861 | 1.71 to 2.16 ps | +2.01 |
| sg13g2_dllrq_1 | 20 | 1.0375 to 1.0619 | 1.0657 to 1.0916 | 1.95 to 2.40 ps | +1.80 |
| sg13g2_lgcp_1 | 10 | 1.0545 to 1.0552 | 1.0749 to 1.0871 | 1.35 to 2.31 ps | +3.06 |
| sg13g2_sdfbbp_1 | 46 | 1.0391 to 1.0609 | 1.0592 to 1.0873 | 2.23 to 4.39 ps | +3.01 |
| sg13g2_slgcp_1 | 14 | 1.0526 to 1.0535 | 1.0689 to 1.0828 | 1.34 to 2.71 ps | +2.63 |

At the sampled points 11 of the 34 cell delays need a late factor above a flat 1.05, among them both CLK to GCLK delays of both clock gates (1.0526 to 1.0552), and the lowest need 1.035. 33 of the 34 transitions need more than 1.05. Three sigmas put 4.0 to 13.2 ps on the constraints and pulse widths.

Run mc_seed12 is the release job's second step, 200 samples of seed 12 over all seven cells, in the same clone and cache. It took 9326.9 s of wall time on 7 workers on cores 2 to 7, with a second process of the same command sharing its queue on cores 0 and 1 for its last 50 minutes, and 64699.1 s of ngspice for 1568 decks. Every figure with a sigma passed the mean check. One sample failed ten figures: in sample 86 of sg13g2_dllrq_1 (seed 1200086) ngspice printed `Warning: singular matrix: check node x1.qint` (the latch's storage node) in ten of its sections, each followed by dynamic gmin stepping, and the transients then ran to their end. codrift counts such a line as an error of its section, so those ten figures have no sigma on seed 12. Run repro86, the first 86 samples of the cell again from an empty cache, printed the same lines in sample 86 and in no other. doc/sigma/mc_seed12.md is the run's report.

`codrift sigma runs/mc_seed11 runs/mc_seed12` (doc/sigma/sigma.md) held every figure's sigma on 100 samples of seed 11 against 200 of seed 12, with the reading of error lines of f5f363e:

| figures | result |
|---|---|
| 118 with a sigma in both runs | every one within 30 percent or 0.5 ps; ratios 0.837 to 1.283, mean 0.979 |
| 10 of sg13g2_dllrq_1 (GATE_N to Q, D setup and hold against GATE_N, the GATE_N and RESET_B pulse widths) | no sigma on seed 12, so no ratio; each stands on signoff/pending as a `sigma:` row |

The widest ratios were sg13g2_dfrbp_2 CLK to Q_N fall_transition (1.655 against 1.290 ps, 1.283) and cell_fall (1.220), and sg13g2_sdfbbp_1 CLK to Q_N cell_rise (3.963 against 4.736 ps, 0.837).

#### The singular matrix of sample 86

The warning did not come from the sections it was counted against. ngspice writes warnings to stderr at once and its output to stdout through a buffer, and both go to deck.log, so a warning stands ahead of its own section's output. The sample's deck run again with stdout unbuffered, and with ngspice's own `-o` log, put the warnings in sections 3 (RESET_B to Q clear), 7, 8, 10 and 15, where the buffered log had put them in 2, 6, 7, 9, 10, 14 and 15 (design review, B3). So under that rule the RESET_B clear figures of sample 86 kept their values although their section had printed the warning. In each such section ngspice's first guess of zero volts left the storage node without conductance under that draw, and gmin stepping then found the operating point.

`codrift mc` now fails every figure of a sample whose log holds an error line, and simulates such a sample once more with `noopiter` in every section, so each operating point starts at gmin stepping; every figure of the sample then comes from that second deck. With `noopiter`, sample 86's deck printed no singular matrix. The figures of the sections without the warning moved by at most 0.003 ps against the first deck. Running ngspice with `-o deck.log` is the fix of the log's order, and it landed with run release14's samples (README, How ngspice is run). Since then an error line inside a section fails that section's figures only, and an error line that the log cannot place (one that ngspice printed to its console, in deck.out) fails every figure of the sample (mc::tests::section_errors_fail_their_section_and_unplaced_ones_every_section); a failed sample still takes the second deck with `noopiter`.

Runs dllrq_seed11 and dllrq_seed12 sampled sg13g2_dllrq_1 again at this commit: 100 samples of seed 11 in 156.8 s of wall time and 1202.2 s of ngspice on 8 workers from an empty cache, and 200 of seed 12 in 215.6 s and 1570.7 s, with the first 86 samples and the nominal decks from repro86's cache. Seed 11's table (doc/sigma/dllrq_seed11.md) is the same, figure for figure, as run mc_seed11's for this cell. On seed 12 only sample 86 took a second deck, which failed no figure (doc/sigma/dllrq_seed12.md), and every mean passed its check. `codrift sigma runs/dllrq_seed11 runs/dllrq_seed12` (doc/sigma/sigma_dllrq.md):

| figures | result |
|---|---|
| 20 of sg13g2_dllrq_1 | every one within 30 percent or 0.5 ps; ratios 0.859 to 1.100 |

The other six cells were not sampled again at that commit. Their decks are unchanged: a second deck is made only for a sample with a failed figure, and in runs mc_seed11 and mc_seed12 every figure of those cells had all 100 or 200 samples, so none of their decks had an error line.

#### Both steps again, and the sigma diff of every cell

Both release steps ran again over all seven cells at 45f9160, in a clone with 6 workers beside corner-point runs on 2, with the cache of runs audit_seed11, dllrq_seed11 and dllrq_seed12. Seed 11 took 2571.9 s of wall time for 868 decks (408 simulated, 15058.0 s of ngspice), and seed 12 6342.8 s for 1569 decks (1200 simulated, 37812.8 s of ngspice). Every figure of seed 11 is the same as in run mc_seed11 of f5f363e. On seed 12 every figure of the six other cells is the same as in f5f363e's run, and every figure of sg13g2_dllrq_1 as in run dllrq_seed12; only its sample 86 took a second deck. doc/sigma/mc_seed11.md, mc_seed12.md and sigma.md are these runs' reports as codrift wrote them. `codrift sigma` holds all 128 figures within 30 percent or 0.5 ps, with ratios of 0.837 to 1.283.

Run sigma_all, `codrift diff runs/mc_seed11 runs/mc_seed12` on these two runs, classes each sigma by the 99 percent F interval of its ratio, seed 12 over seed 11: stable when the interval lies within 1/1.3 to 1.3, moved when it excludes 1, else undecided (README, Comparing runs). doc/diff/sigma.svg is its histogram.

| cell | figures | stable | undecided | moved | ratios of the stable | ratios of the undecided |
|---|---|---|---|---|---|---|
| sg13g2_buf_2 | 4 | 0 | 4 | 0 |  | 0.854 to 1.132 |
| sg13g2_dfrbp_2 | 21 | 6 | 14 | 1 | 0.973 to 1.030 | 0.820 to 1.172 |
| sg13g2_dlhq_1 | 13 | 8 | 5 | 0 | 0.977 to 1.023 | 0.899 to 1.098 |
| sg13g2_dllrq_1 | 20 | 6 | 14 | 0 | 0.978 to 1.037 | 0.909 to 1.165 |
| sg13g2_lgcp_1 | 10 | 2 | 8 | 0 | 1.001 to 1.022 | 0.867 to 1.094 |
| sg13g2_sdfbbp_1 | 46 | 14 | 32 | 0 | 0.973 to 1.044 | 0.891 to 1.195 |
| sg13g2_slgcp_1 | 14 | 5 | 9 | 0 | 0.979 to 1.038 | 0.839 to 1.113 |

| figure | point | sigma, seed 11 | sigma, seed 12 | ratio | 99 percent interval | class |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2/Q_N/CLK/rising_edge:fall_transition | (0.0966, 0.0468) | 1.655 ps | 1.290 ps | 0.780 | 0.618 to 0.970 | moved |
| sg13g2_buf_2/X/A/combinational:cell_fall | (0.0966, 0.0468) | 2.140 ps | 2.277 ps | 1.064 | 0.843 to 1.323 | undecided |
| sg13g2_buf_2/X/A/combinational:cell_rise | (0.0966, 0.0468) | 3.101 ps | 2.896 ps | 0.934 | 0.740 to 1.161 | undecided |
| sg13g2_buf_2/X/A/combinational:fall_transition | (0.0966, 0.0468) | 1.438 ps | 1.627 ps | 1.132 | 0.897 to 1.408 | undecided |
| sg13g2_buf_2/X/A/combinational:rise_transition | (0.0966, 0.0468) | 2.624 ps | 2.242 ps | 0.854 | 0.677 to 1.063 | undecided |
| sg13g2_dfrbp_2/CLK/CLK/min_pulse_width:fall_constraint | (0.0186) | 3.294 ps | 3.812 ps | 1.157 | 0.917 to 1.440 | undecided |
| sg13g2_dfrbp_2/CLK/CLK/min_pulse_width:rise_constraint | (0.0186) | 4.370 ps | 4.802 ps | 1.099 | 0.871 to 1.367 | undecided |
| sg13g2_dfrbp_2/D/CLK/hold_rising:fall_constraint | (0.0186, 0.0186) | 1.774 ps | 1.857 ps | 1.047 | 0.829 to 1.302 | undecided |
| sg13g2_dfrbp_2/D/CLK/hold_rising:rise_constraint | (0.0186, 0.0186) | 2.527 ps | 2.849 ps | 1.127 | 0.893 to 1.402 | undecided |
| sg13g2_dfrbp_2/D/CLK/setup_rising:fall_constraint | (0.0186, 0.0186) | 3.675 ps | 3.978 ps | 1.083 | 0.858 to 1.346 | undecided |
| sg13g2_dfrbp_2/D/CLK/setup_rising:rise_constraint | (0.0186, 0.0186) | 3.548 ps | 3.956 ps | 1.115 | 0.884 to 1.387 | undecided |
| sg13g2_dfrbp_2/Q/CLK/rising_edge:cell_rise | (0.0966, 0.0468) | 4.827 ps | 5.157 ps | 1.068 | 0.847 to 1.329 | undecided |
| sg13g2_dfrbp_2/Q/CLK/rising_edge:fall_transition | (0.0966, 0.0468) | 1.452 ps | 1.564 ps | 1.077 | 0.853 to 1.340 | undecided |
| sg13g2_dfrbp_2/Q/RESET_B/clear:fall_transition | (0.0966, 0.0468) | 1.419 ps | 1.545 ps | 1.089 | 0.862 to 1.354 | undecided |
| sg13g2_dfrbp_2/Q_N/CLK/rising_edge:cell_fall | (0.0966, 0.0468) | 4.168 ps | 3.417 ps | 0.820 | 0.650 to 1.020 | undecided |
| sg13g2_dfrbp_2/Q_N/CLK/rising_edge:rise_transition | (0.0966, 0.0468) | 2.084 ps | 2.315 ps | 1.111 | 0.880 to 1.382 | undecided |
| sg13g2_dfrbp_2/Q_N/RESET_B/preset:rise_transition | (0.0966, 0.0468) | 2.269 ps | 2.376 ps | 1.047 | 0.830 to 1.303 | undecided |
| sg13g2_dfrbp_2/RESET_B/CLK/recovery_rising:rise_constraint | (0.0186, 0.0186) | 3.592 ps | 4.178 ps | 1.163 | 0.921 to 1.446 | undecided |
| sg13g2_dfrbp_2/RESET_B/CLK/removal_rising:rise_constraint | (0.0186, 0.0186) | 3.133 ps | 3.670 ps | 1.172 | 0.928 to 1.457 | undecided |
| sg13g2_dlhq_1/D/GATE/hold_falling:fall_constraint | (0.0186, 0.0186) | 1.863 ps | 2.004 ps | 1.076 | 0.852 to 1.338 | undecided |
| sg13g2_dlhq_1/D/GATE/setup_falling:fall_constraint | (0.0186, 0.0186) | 2.043 ps | 2.244 ps | 1.098 | 0.870 to 1.366 | undecided |
| sg13g2_dlhq_1/GATE/GATE/min_pulse_width:rise_constraint | (0.0186) | 1.710 ps | 1.621 ps | 0.948 | 0.751 to 1.179 | undecided |
| sg13g2_dlhq_1/Q/GATE/rising_edge:cell_fall | (0.0966, 0.0234) | 3.630 ps | 3.265 ps | 0.899 | 0.713 to 1.119 | undecided |
| sg13g2_dlhq_1/Q/GATE/rising_edge:cell_rise | (0.0966, 0.0234) | 3.573 ps | 3.459 ps | 0.968 | 0.767 to 1.204 | undecided |
| sg13g2_dllrq_1/D/GATE_N/hold_rising:rise_constraint | (0.0186, 0.0186) | 2.333 ps | 2.580 ps | 1.106 | 0.876 to 1.375 | undecided |
| sg13g2_dllrq_1/D/GATE_N/setup_rising:rise_constraint | (0.0186, 0.0186) | 2.369 ps | 2.674 ps | 1.129 | 0.894 to 1.404 | undecided |
| sg13g2_dllrq_1/GATE_N/GATE_N/min_pulse_width:fall_constraint | (0.0186) | 2.404 ps | 2.799 ps | 1.165 | 0.923 to 1.448 | undecided |
| sg13g2_dllrq_1/Q/D/combinational:cell_rise | (0.0966, 0.0234) | 3.659 ps | 3.940 ps | 1.077 | 0.853 to 1.339 | undecided |
| sg13g2_dllrq_1/Q/D/combinational:fall_transition | (0.0966, 0.0234) | 2.417 ps | 2.220 ps | 0.918 | 0.728 to 1.142 | undecided |
| sg13g2_dllrq_1/Q/D/combinational:rise_transition | (0.0966, 0.0234) | 2.298 ps | 2.415 ps | 1.051 | 0.833 to 1.307 | undecided |
| sg13g2_dllrq_1/Q/GATE_N/falling_edge:fall_transition | (0.0966, 0.0234) | 2.414 ps | 2.214 ps | 0.917 | 0.727 to 1.141 | undecided |
| sg13g2_dllrq_1/Q/GATE_N/falling_edge:rise_transition | (0.0966, 0.0234) | 2.293 ps | 2.409 ps | 1.051 | 0.833 to 1.307 | undecided |
| sg13g2_dllrq_1/Q/RESET_B/clear:cell_fall | (0.0966, 0.0234) | 3.224 ps | 2.936 ps | 0.911 | 0.722 to 1.133 | undecided |
| sg13g2_dllrq_1/Q/RESET_B/clear:fall_transition | (0.0966, 0.0234) | 2.501 ps | 2.275 ps | 0.909 | 0.720 to 1.131 | undecided |
| sg13g2_dllrq_1/Q/RESET_B/preset:cell_rise | (0.0966, 0.0234) | 3.114 ps | 3.360 ps | 1.079 | 0.855 to 1.342 | undecided |
| sg13g2_dllrq_1/Q/RESET_B/preset:rise_transition | (0.0966, 0.0234) | 2.299 ps | 2.418 ps | 1.052 | 0.833 to 1.308 | undecided |
| sg13g2_dllrq_1/RESET_B/GATE_N/recovery_rising:rise_constraint | (0.0186, 0.0186) | 1.951 ps | 2.049 ps | 1.050 | 0.832 to 1.306 | undecided |
| sg13g2_dllrq_1/RESET_B/RESET_B/min_pulse_width:fall_constraint | (0.0186) | 2.108 ps | 1.949 ps | 0.924 | 0.732 to 1.150 | undecided |
| sg13g2_lgcp_1/CLK/CLK/min_pulse_width:fall_constraint | (0.0186) | 1.886 ps | 2.064 ps | 1.094 | 0.867 to 1.361 | undecided |
| sg13g2_lgcp_1/GATE/CLK/hold_rising:fall_constraint | (0.0186, 0.0186) | 1.750 ps | 1.879 ps | 1.073 | 0.850 to 1.335 | undecided |
| sg13g2_lgcp_1/GATE/CLK/hold_rising:rise_constraint | (0.0186, 0.0186) | 1.707 ps | 1.797 ps | 1.053 | 0.834 to 1.310 | undecided |
| sg13g2_lgcp_1/GATE/CLK/setup_rising:rise_constraint | (0.0186, 0.0186) | 2.314 ps | 2.427 ps | 1.049 | 0.831 to 1.304 | undecided |
| sg13g2_lgcp_1/GCLK/CLK/combinational:cell_fall | (0.0966, 0.0234) | 2.753 ps | 2.563 ps | 0.931 | 0.737 to 1.158 | undecided |
| sg13g2_lgcp_1/GCLK/CLK/combinational:cell_rise | (0.0966, 0.0234) | 3.049 ps | 2.947 ps | 0.967 | 0.766 to 1.202 | undecided |
| sg13g2_lgcp_1/GCLK/CLK/combinational:fall_transition | (0.0966, 0.0234) | 2.315 ps | 2.182 ps | 0.942 | 0.747 to 1.172 | undecided |
| sg13g2_lgcp_1/GCLK/CLK/combinational:rise_transition | (0.0966, 0.0234) | 2.606 ps | 2.258 ps | 0.867 | 0.687 to 1.078 | undecided |
| sg13g2_sdfbbp_1/CLK/CLK/min_pulse_width:rise_constraint | (0.0186) | 2.741 ps | 2.648 ps | 0.966 | 0.765 to 1.202 | undecided |
| sg13g2_sdfbbp_1/D/CLK/hold_rising:rise_constraint | (0.0186, 0.0186) | 3.044 ps | 2.911 ps | 0.956 | 0.758 to 1.189 | undecided |
| sg13g2_sdfbbp_1/D/CLK/setup_rising:rise_constraint | (0.0186, 0.0186) | 3.955 ps | 3.791 ps | 0.959 | 0.759 to 1.192 | undecided |
| sg13g2_sdfbbp_1/Q/CLK/rising_edge/SCE:cell_fall | (0.0966, 0.0234) | 4.251 ps | 4.719 ps | 1.110 | 0.880 to 1.381 | undecided |
| sg13g2_sdfbbp_1/Q/CLK/rising_edge/SCE:rise_transition | (0.0966, 0.0234) | 2.126 ps | 2.522 ps | 1.186 | 0.940 to 1.475 | undecided |
| sg13g2_sdfbbp_1/Q/CLK/rising_edge:cell_fall | (0.0966, 0.0234) | 4.252 ps | 4.719 ps | 1.110 | 0.879 to 1.380 | undecided |
| sg13g2_sdfbbp_1/Q/CLK/rising_edge:rise_transition | (0.0966, 0.0234) | 2.127 ps | 2.522 ps | 1.186 | 0.940 to 1.475 | undecided |
| sg13g2_sdfbbp_1/Q/SET_B/preset:cell_rise | (0.0966, 0.0234) | 3.822 ps | 3.477 ps | 0.910 | 0.721 to 1.131 | undecided |
| sg13g2_sdfbbp_1/Q/SET_B/preset:rise_transition | (0.0966, 0.0234) | 2.135 ps | 2.534 ps | 1.187 | 0.941 to 1.476 | undecided |
| sg13g2_sdfbbp_1/Q_N/CLK/rising_edge/SCE:cell_fall | (0.0966, 0.0234) | 4.918 ps | 5.256 ps | 1.069 | 0.847 to 1.329 | undecided |
| sg13g2_sdfbbp_1/Q_N/CLK/rising_edge/SCE:cell_rise | (0.0966, 0.0234) | 3.963 ps | 4.736 ps | 1.195 | 0.947 to 1.486 | undecided |
| sg13g2_sdfbbp_1/Q_N/CLK/rising_edge/SCE:rise_transition | (0.0966, 0.0234) | 2.252 ps | 2.477 ps | 1.100 | 0.871 to 1.368 | undecided |
| sg13g2_sdfbbp_1/Q_N/CLK/rising_edge:cell_fall | (0.0966, 0.0234) | 4.878 ps | 5.269 ps | 1.080 | 0.856 to 1.343 | undecided |
| sg13g2_sdfbbp_1/Q_N/CLK/rising_edge:cell_rise | (0.0966, 0.0234) | 3.963 ps | 4.736 ps | 1.195 | 0.947 to 1.486 | undecided |
| sg13g2_sdfbbp_1/Q_N/CLK/rising_edge:fall_transition | (0.0966, 0.0234) | 2.073 ps | 2.169 ps | 1.046 | 0.829 to 1.301 | undecided |
| sg13g2_sdfbbp_1/Q_N/CLK/rising_edge:rise_transition | (0.0966, 0.0234) | 2.252 ps | 2.477 ps | 1.100 | 0.871 to 1.368 | undecided |
| sg13g2_sdfbbp_1/Q_N/RESET_B/preset:cell_rise | (0.0966, 0.0234) | 3.967 ps | 4.363 ps | 1.100 | 0.872 to 1.368 | undecided |
| sg13g2_sdfbbp_1/Q_N/RESET_B/preset:rise_transition | (0.0966, 0.0234) | 2.234 ps | 2.467 ps | 1.104 | 0.875 to 1.373 | undecided |
| sg13g2_sdfbbp_1/Q_N/SET_B/clear:cell_fall | (0.0966, 0.0234) | 3.626 ps | 3.359 ps | 0.926 | 0.734 to 1.152 | undecided |
| sg13g2_sdfbbp_1/Q_N/SET_B/clear:fall_transition | (0.0966, 0.0234) | 2.256 ps | 2.406 ps | 1.067 | 0.845 to 1.326 | undecided |
| sg13g2_sdfbbp_1/RESET_B/CLK/recovery_rising:rise_constraint | (0.0186, 0.0186) | 3.603 ps | 3.212 ps | 0.891 | 0.706 to 1.109 | undecided |
| sg13g2_sdfbbp_1/RESET_B/CLK/removal_rising:rise_constraint | (0.0186, 0.0186) | 2.536 ps | 2.443 ps | 0.963 | 0.763 to 1.198 | undecided |
| sg13g2_sdfbbp_1/RESET_B/RESET_B/min_pulse_width:fall_constraint | (0.0186) | 3.324 ps | 3.624 ps | 1.090 | 0.864 to 1.356 | undecided |
| sg13g2_sdfbbp_1/SCD/CLK/hold_rising:fall_constraint | (0.0186, 0.0186) | 3.414 ps | 3.873 ps | 1.134 | 0.899 to 1.411 | undecided |
| sg13g2_sdfbbp_1/SCD/CLK/hold_rising:rise_constraint | (0.0186, 0.0186) | 3.541 ps | 3.727 ps | 1.053 | 0.834 to 1.309 | undecided |
| sg13g2_sdfbbp_1/SCD/CLK/setup_rising:fall_constraint | (0.0186, 0.0186) | 4.372 ps | 4.861 ps | 1.112 | 0.881 to 1.383 | undecided |
| sg13g2_sdfbbp_1/SCE/CLK/setup_rising:fall_constraint | (0.0186, 0.0186) | 4.162 ps | 4.039 ps | 0.971 | 0.769 to 1.207 | undecided |
| sg13g2_sdfbbp_1/SCE/CLK/setup_rising:rise_constraint | (0.0186, 0.0186) | 4.194 ps | 4.725 ps | 1.127 | 0.893 to 1.401 | undecided |
| sg13g2_sdfbbp_1/SET_B/CLK/recovery_rising:rise_constraint | (0.0186, 0.0186) | 2.462 ps | 2.342 ps | 0.951 | 0.754 to 1.183 | undecided |
| sg13g2_sdfbbp_1/SET_B/CLK/removal_rising:rise_constraint | (0.0186, 0.0186) | 2.241 ps | 2.502 ps | 1.116 | 0.884 to 1.388 | undecided |
| sg13g2_sdfbbp_1/SET_B/RESET_B/non_seq_hold_rising:rise_constraint | (0.0186, 0.0186) | 2.235 ps | 2.427 ps | 1.086 | 0.861 to 1.351 | undecided |
| sg13g2_sdfbbp_1/SET_B/RESET_B/non_seq_setup_rising:rise_constraint | (0.0186, 0.0186) | 2.785 ps | 3.105 ps | 1.115 | 0.883 to 1.386 | undecided |
| sg13g2_slgcp_1/CLK/CLK/min_pulse_width:fall_constraint | (0.0186) | 2.277 ps | 2.415 ps | 1.060 | 0.840 to 1.319 | undecided |
| sg13g2_slgcp_1/GATE/CLK/hold_rising:rise_constraint | (0.0186, 0.0186) | 1.989 ps | 1.669 ps | 0.839 | 0.665 to 1.044 | undecided |
| sg13g2_slgcp_1/GATE/CLK/setup_rising:fall_constraint | (0.0186, 0.0186) | 2.547 ps | 2.756 ps | 1.082 | 0.857 to 1.346 | undecided |
| sg13g2_slgcp_1/GATE/CLK/setup_rising:rise_constraint | (0.0186, 0.0186) | 2.363 ps | 2.281 ps | 0.965 | 0.765 to 1.200 | undecided |
| sg13g2_slgcp_1/GCLK/CLK/combinational:fall_transition | (0.0966, 0.0234) | 2.206 ps | 2.316 ps | 1.050 | 0.832 to 1.305 | undecided |
| sg13g2_slgcp_1/SCE/CLK/hold_rising:fall_constraint | (0.0186, 0.0186) | 2.234 ps | 2.376 ps | 1.063 | 0.843 to 1.323 | undecided |
| sg13g2_slgcp_1/SCE/CLK/hold_rising:rise_constraint | (0.0186, 0.0186) | 2.213 ps | 1.910 ps | 0.863 | 0.684 to 1.074 | undecided |
| sg13g2_slgcp_1/SCE/CLK/setup_rising:fall_constraint | (0.0186, 0.0186) | 2.588 ps | 2.880 ps | 1.113 | 0.882 to 1.384 | undecided |
| sg13g2_slgcp_1/SCE/CLK/setup_rising:rise_constraint | (0.0186, 0.0186) | 2.712 ps | 2.486 ps | 0.917 | 0.726 to 1.140 | undecided |

The one moved figure is sg13g2_dfrbp_2's CLK to Q_N fall_transition: 1.655 ps on seed 11 against 1.290 ps on seed 12, whose 95 percent intervals of sigma (1.453 to 1.922 and 1.175 to 1.430 ps) do not meet. Both samples are near normal (skewness -0.23 and -0.09), so no outlier drives it. The two seeds draw the same models, so a true sigma cannot differ between them. At 99 percent, 128 figures should give about 1.3 such calls by chance alone, so one moved figure is what chance gives. It still holds the sigma proof's 30 percent (ratio 1.283). A third draw settles it: run dfrbp_seed13, 200 samples of sg13g2_dfrbp_2 on seed 13 (1091.6 s of wall time and 8602.7 s of ngspice on 8 workers), gives 1.537 ps (95 percent interval 1.400 to 1.704 ps), between the two. Against it, `codrift diff` calls this figure undecided from both seeds (ratios 0.929 and 1.192, intervals 0.736 to 1.155 and 0.992 to 1.431), and none of the cell's 21 sigmas moved: 9 stable and 12 undecided against seed 11, 15 and 6 against seed 12. The 86 undecided figures are not in doubt either: at 100 against 200 samples the interval spans about a factor of 1.25 each way, so only a ratio within a few percent of 1 can be called stable. Deciding them would take more samples, not a wider band.

Run mc_corners, `codrift mc sg13g2_lgcp_1 --points corners --samples 8 --seed 11 --jobs 1`, sampled the default point and the four corners of every table: 40 figures from 8 sample decks of 157 to 247 s (195 s on average, against 14 s at the default points), with the other decks from the cache. Every figure passed the mean check. At the slowest clock slew the mismatch of the input stage's threshold turns into a large spread of the crossing time:

| figure | point | mean | sigma | late |
|---|---|---|---|---|
| CLK to GCLK cell_rise | 0.0186 ns, 1 fF | 72.12 ps | 1.206 ps | 1.0502 |
| CLK to GCLK cell_rise | 2.5074 ns, 1 fF | 352.79 ps | 36.138 ps | 1.3073 |
| CLK to GCLK cell_fall | 2.5074 ns, 1 fF | 322.87 ps | 27.941 ps | 1.2596 |
| CLK to GCLK cell_fall | 2.5074 ns, 300 fF | 1045.24 ps | 45.247 ps | 1.1299 |
| GATE setup rise_constraint | 2.5074 ns, 2.5074 ns | 387.35 ps | 38.445 ps | 502.69 ps (mu + 3 sigma) |

Eight samples bound these sigmas only to within a factor of about 3, but a flat 1.05 misses a late factor of 1.26 to 1.31 by far more than that.

Second simulations of the sample deck (run mc tests):

| check | result | target |
|---|---|---|
| sample 1 of seed 11, lgcp_1 CLK to GCLK cell_rise, against the ordinary delay deck alone with the same models and seed | 168.7720 ps in both | within 0.01 ps |
| the same figure from two sections of one sample deck | equal | within 1e-6 ps |
| seeds 1100001 and 1100002 | 168.7720 ps and 162.9040 ps | apart by more than 0.01 ps |
| setup rise of sample 1 as built, and with both bracket ends forced to the fail side and no widening | 92.26 ps; then the setup figure fails with "the pass end never passed", the cell_rise of the same deck stands | the forced figure fails alone |

Each sample's cost, from the cache entries of run mcall2 (one ngspice process a sample, four at once):

| cell | figures | ngspice time a sample |
|---|---|---|
| sg13g2_lgcp_1 | 10 | 15.4 to 15.7 s |
| sg13g2_slgcp_1 | 14 | 22.2 to 22.5 s |
| sg13g2_dlhq_1 | 13 | 9.8 to 13.2 s |
| sg13g2_dllrq_1 | 20 | 20.1 to 21.2 s |
| sg13g2_sdfbbp_1 | 46 | 240.2 to 243.2 s |
| sg13g2_dfrbp_2 | 21 | 116.6 to 118.0 s |
| sg13g2_buf_2 | 4 | 0.3 s |

Run lgcp_cold was the specification's first study, `codrift mc sg13g2_lgcp_1 --samples 100 --seed 11 --jobs 2`, from an empty cache and pinned to cores 0 and 1 while the other six cores ran Monte Carlo samples of other cells. It took 723.4 s of wall time (12.1 minutes, against the plan's 30 on two cores) for 109 decks and 1434.7 s of ngspice. The 100 sample decks took 8.3 to 20.0 s each, 13.9 s on average, and the 9 nominal decks 40.3 s. Every one of the 10 figures passed the mean check; the largest shift was +3.06 standard errors (GATE hold fall_constraint, -38.43 ps against -38.97 ps).

One sample of every cell takes about 430 s, so the release job's 300 samples take about 129000 s of ngspice, 4.5 hours on 8 cores, of which sg13g2_sdfbbp_1 takes 56 percent. In mcall2, sg13g2_sdfbbp_1 SET_B to Q_N clear took cell_fall from state CLK=1 D=1 and fall_transition from CLK=0 D=0, so its sample deck holds both (design review D3). Two samples are too few for the mean check, which 10 of mcall2's 128 figures missed; that figure's section alone on seeds 1100001 to 1100016 (SET_B to Q_N cell_fall) gave 175.2 to 183.9 ps, mean 178.9 ps and sigma 3.2 ps, around its nominal 179.46 ps; its first two seeds had both given about 183.2 ps.

## Timed paths

designs/crpr.v shares one sg13g2_buf_2 and one enabled sg13g2_lgcp_1 between the launch and capture clocks, gives each sg13g2_dfrbp_2 its own clock buffer, and puts one sg13g2_buf_2 between the flops (README, Timing a path under a derate). Run derate_gf timed it from run gf's fresh sg13g2_lgcp_1 and sg13g2_buf_2, on the stamped grids as CI writes them, and the sample of sg13g2_dfrbp_2, with a 2 ns clock and 96.6 ps at the clock port, against OpenSTA on the same files:

| figure | codrift | OpenSTA | difference | limit |
|---|---|---|---|---|
| CRPR credit, setup and hold | 18.325152 ps | 18.324815 ps | +0.000337 ps | 0.001 ps |
| setup slack | 1587.343920 ps | 1587.346554 ps | -0.002634 ps | 0.01 ps |
| hold slack | 250.185997 ps | 250.186175 ps | -0.000178 ps | 0.01 ps |

The worst setup path rises at the capturing D and the worst hold path falls, in both tools. The credit is the late minus the early rising arrival at the gate's GCLK: 192.410588 against 174.085781 ps in OpenSTA's report. With the derate swap planted (run derate_fault), codrift's setup slack came out 1664.072893 ps, 76.7 ps from OpenSTA's, and the command failed on the slack comparison.

Run kitcrpr timed the same design with the kit's typical library and no derate at all: OpenSTA reported a credit of 5.463 ps, because the kit's pins carry capacitance ranges, so early and late paths see other loads (design review E5). codrift's libraries hold one capacitance a pin, and codrift's timing refuses a library that holds a range.

### Latch time borrowing

Run borrow_gf timed designs/borrow.v (README, A latch borrowing time) with run gf's fresh sg13g2_buf_2 and the samples of sg13g2_dlhq_1 and sg13g2_dfrbp_2, in OpenSTA and at transistor level, in ns from the launching clock edge:

| design | latch opens | latch D, OpenSTA | latch D, ngspice | borrowed, OpenSTA | capture D, OpenSTA | capture D, ngspice | error |
|---|---|---|---|---|---|---|---|
| borrow | 0.500 | 0.570680 | 0.582983 | 0.070680 | 0.738577 | 0.749776 | -1.49 percent |
| borrow_early | 0.500 | 0.312115 | 0.313738 | 0 | 0.678491 | 0.676716 | +0.26 percent |

Both are within the specification's 10 percent. In `borrow` the data reached the latch 82.98 ps after it opened in the transient and Q followed 166.8 ps later; OpenSTA borrowed 70.68 ps. In `borrow_early` the data waited 186.3 ps at the closed latch, and Q left 176.7 ps after the opening edge, against OpenSTA's 178.5 ps from the opening edge to the capturing D. The two decks took 8.8 s together. A written deck of a flop and one buffer gave 308.9370 ps from the clock to the buffer's output, the same as a plain deck written line by line without the deck writer (tests/path.rs, tests/cases/decks/hand_two_stage.sp).

### Derate audit

Run audit_seed11 sampled sg13g2_lgcp_1, sg13g2_buf_2 and sg13g2_dfrbp_2 100 times on seed 11, the release job's decks: 333 decks from an empty cache, 5200.0 s of ngspice and 755.8 s of wall time on 7 workers. Its figures of the three cells are the same as run mc_seed11's, figure for figure. Run derate_gf's audit of crpr.v from it, for the arcs that launch and capture do not share:

| check | arcs | slack without derate | slack under the flat derate | 3 sigma, root-sum-square | slack less 3 sigma |
|---|---|---|---|---|---|
| setup | launch and capture buffers (cell_rise, 62.0 ps each, 1.281 ps), the launching flop's CLK to Q rise (224.9 ps, 3.331 ps), the data buffer (51.9 ps, 1.074 ps), the setup time (3.548 ps) | 1607.383 ps | 1587.344 ps | 15.909 ps | 1591.474 ps |
| hold | the same buffers, CLK to Q fall (191.4 ps, 2.215 ps), the data buffer falling (55.9 ps, 0.817 ps), the hold time (1.774 ps) | 268.746 ps | 250.186 ps | 10.395 ps | 258.350 ps |

On this path the flat derate takes 20.0 ps of setup slack and 18.6 ps of hold slack, where three sigmas of the arcs that do not share take 15.9 and 10.4 ps, the setup and hold times' own spread included, which the flat derate leaves out. Arc by arc the flat factor is too small for the buffer's rising delay and too large for the flop's: late factors from run mc_seed11 (the same figures in audit_seed11):

| cell | arc | late factor, cell_rise | late factor, cell_fall | sigma of its constraints |
|---|---|---|---|---|
| sg13g2_lgcp_1, the clock gate | CLK to GCLK | 1.0545 | 1.0552 | 1.71 to 2.31 ps (GATE setup and hold) |
| sg13g2_dlhq_1, the latch | D to Q while transparent | 1.0447 | 1.0394 | 1.86 to 2.16 ps (D setup and hold) |
| sg13g2_dlhq_1, the latch | GATE to Q | 1.0443 | 1.0458 | |
| sg13g2_buf_2, the buffer | A to X | 1.0620 | 1.0438 | |
| sg13g2_dfrbp_2, the flop | CLK to Q | 1.0444 | 1.0347 | 3.55 ps (D setup, rising D), 1.77 ps (D hold, falling D) |

These factors hold at the sampled point of each arc (README, Monte Carlo sigma); a factor changes with slew and load (run mc_corners). CI prints the audit from its eight-sample run of sg13g2_lgcp_1 and sg13g2_buf_2, which holds no sg13g2_dfrbp_2, so there the root-sum-square is not computed and the audit is a score.

## Clock chain

Run chain_release is the release job's chain, `codrift chain --depth 1,2,4,10 --unseen 6 --samples 100 --seed 11 --jobs 2`, pinned to cores 0 and 1 while the other six cores ran Monte Carlo samples. It took 678.4 s of wall time (11.3 minutes) for 811 decks and 1347.2 s of ngspice; 19 decks came from the cache of a trial run. Its depth-1 check then ran again with the `codrift mc` decks on the next base seed (200 decks, 163.8 s of ngspice, the rest from the cache). After the stage's `codrift mc` deck lost a second, identical section, a third run simulated its 100 sample decks again (29.8 s of ngspice) and wrote the same tables. Every figure of every sample measured. Sigmas and root-sum-squares are in ps, and the intervals are the 95 percent intervals of the chain's sigma.

| depth | edge | mean | sigma | RSS in chain | sigma / RSS in chain | RSS isolated | sigma / RSS isolated | late | early | published late |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | rise | 233.91 ps | 3.633 (3.190 to 4.220) | 3.512 | 1.034 (0.908 to 1.201) | 3.439 | 1.056 (0.927 to 1.227) | 1.0466 (1.0409 to 1.0541) | 0.9534 (0.9459 to 0.9591) | 1.183 |
| 1 | fall | 213.46 ps | 3.468 (3.045 to 4.029) | 3.292 | 1.054 (0.925 to 1.224) | 2.816 | 1.232 (1.081 to 1.431) | 1.0487 (1.0428 to 1.0566) | 0.9513 (0.9434 to 0.9572) | |
| 2 | rise | 287.71 ps | 4.236 (3.719 to 4.921) | 3.838 | 1.104 (0.969 to 1.282) | 3.688 | 1.149 (1.008 to 1.334) | 1.0442 (1.0388 to 1.0513) | 0.9558 (0.9487 to 0.9612) | |
| 2 | fall | 271.51 ps | 3.316 (2.911 to 3.852) | 3.312 | 1.001 (0.879 to 1.163) | 3.030 | 1.094 (0.961 to 1.271) | 1.0366 (1.0322 to 1.0426) | 0.9634 (0.9574 to 0.9678) | |
| 4 | rise | 395.45 ps | 3.883 (3.409 to 4.511) | 4.121 | 0.942 (0.827 to 1.095) | 4.094 | 0.948 (0.833 to 1.102) | 1.0295 (1.0259 to 1.0342) | 0.9705 (0.9658 to 0.9741) | |
| 4 | fall | 387.88 ps | 3.542 (3.110 to 4.115) | 3.563 | 0.994 (0.873 to 1.155) | 3.674 | 0.964 (0.847 to 1.120) | 1.0274 (1.0241 to 1.0318) | 0.9726 (0.9682 to 0.9759) | |
| 6, unseen | rise | 504.47 ps | 4.688 (4.116 to 5.446) | 4.585 | 1.022 (0.898 to 1.188) | 4.491 | 1.044 (0.916 to 1.213) | 1.0279 (1.0245 to 1.0324) | 0.9721 (0.9676 to 0.9755) | |
| 6, unseen | fall | 504.13 ps | 4.108 (3.607 to 4.772) | 3.919 | 1.048 (0.920 to 1.218) | 3.774 | 1.089 (0.956 to 1.265) | 1.0244 (1.0215 to 1.0284) | 0.9756 (0.9716 to 0.9785) | |
| 10 | rise | 719.10 ps | 5.445 (4.781 to 6.326) | 5.364 | 1.015 (0.891 to 1.179) | 5.126 | 1.062 (0.933 to 1.234) | 1.0227 (1.0199 to 1.0264) | 0.9773 (0.9736 to 0.9801) | 1.055 |
| 10 | fall | 736.24 ps | 4.858 (4.265 to 5.643) | 4.740 | 1.025 (0.900 to 1.191) | 4.413 | 1.101 (0.966 to 1.279) | 1.0198 (1.0174 to 1.0230) | 0.9802 (0.9770 to 0.9826) | |

The published row is the late derate of a rising clock buffer from the encyclopedia article On-Chip Variation (section on AOCV). It comes from another process and is printed for comparison only. doc/chain_derates.svg is the run's plot of the late and early derates against depth, with that row and the flat 1.05 and 0.95.

At every depth and edge the interval of the chain's sigma over the root-sum-square of its own stages holds 1, so the stages' delays add as independent draws. The late derate that three sigmas need falls from 1.047 to 1.049 for one buffer into the gate to 1.020 to 1.023 for ten. A flat 1.05 covers one stage with almost no margin to spare, and covers ten with about 2.2 to 2.5 times the margin the chain needs. The published row, for a rising clock buffer, puts 3.9 times the rising margin of these chains on depth 1 and 2.4 times on depth 10.

| check | sigma | against | ratio | verdict |
|---|---|---|---|---|
| depth 1 rise, chain against the root-sum-square of `codrift mc` sigmas on base seed 12 of sg13g2_buf_2 (1.956 ps) and sg13g2_lgcp_1 (2.557 ps) | 3.633 ps | 3.219 ps | 1.129 | pass |
| depth 1 fall, the same (1.487 and 2.416 ps) | 3.468 ps | 2.837 ps | 1.223 | pass |
| depth 6 rise, simulated against the table's late derate 1.0272, interpolated between depths 4 and 10 | 4.688 ps | 4.579 ps | 1.024 | pass |
| depth 6 fall, the same with 1.0249 | 4.108 ps | 4.179 ps | 0.983 | pass |

Each check holds within 30 percent or 0.5 ps. The depth-1 check's `codrift mc` decks take base seed 12, so they share no mismatch draw with the chains on seed 11. On seed 11 the stage's deck drew what the chain's first stage draws and gave 2.157 ps on the rising edge against the chain stage's 2.144 ps, so that check would have been independent only in the gate's part (design review B2); it passed there too, at 1.075 and 1.142.

ngspice time of one sample deck in chain_release, cores 0 and 1:

| deck | mean | range |
|---|---|---|
| chain of 1 | 0.81 s | 0.46 to 1.34 s |
| chain of 2 | 0.96 s | 0.57 to 1.79 s |
| chain of 4 | 1.34 s | 0.83 to 2.23 s |
| chain of 6 | 1.88 s | 1.13 to 3.04 s |
| chain of 10 | 3.18 s | 1.91 to 4.74 s |
| isolated copies (10 settings) | 4.46 s | 2.64 to 7.55 s |

Run chain_ci2 is the CI step's command, `codrift chain --depth 1,2,4,10 --samples 8 --seed 11 --jobs 2`, from an empty cache and pinned to cores 0 and 1 while the other six cores ran Monte Carlo samples. It took 37.2 s of wall time for 66 decks and 67.8 s of ngspice, with a peak of 33228 kB. With 8 samples the depth-1 check printed as a score: 1.333 on the rising edge, outside the bound, and 0.706 on the falling edge.

## Pulse widths

Each pulse-width table is refined from the kit's four slews until no midpoint is kept, every point searched from its full window (README, Pulse widths). In run release17 the ten pins' grids grew to 6 to 9 slews, 5 passes at most, and `codrift check` held every table at its written points and between them. The written values at the kit's four slews are the same as before to the last printed digit (run samples17, below), so the values table further down still holds.

| pin | slews in release17 | worst one-third point: slew, table, direct, error, limit |
|---|---|---|
| sg13g2_lgcp_1 CLK | 8 | fall_constraint at 0.76524 ns: 301.08, 308.40, -7.32, 15.42 ps |
| sg13g2_slgcp_1 CLK | 8 | fall_constraint at 0.76524 ns: 293.57, 300.60, -7.03, 15.03 ps |
| sg13g2_dlhq_1 GATE | 7 | rise_constraint at 0.06008 ns: 91.75, 89.81, +1.94, 4.49 ps |
| sg13g2_dllrq_1 GATE_N | 8 | fall_constraint at 0.76524 ns: 302.38, 309.70, -7.32, 15.48 ps |
| sg13g2_dllrq_1 RESET_B | 9 | fall_constraint at 0.03934 ns: 90.80, 88.78, +2.02, 4.44 ps |
| sg13g2_dfrbp_2 CLK | 8 | fall_constraint at 1.67780 ns: 382.85, 389.11, -6.25, 19.46 ps |
| sg13g2_dfrbp_2 RESET_B | 6 | fall_constraint at 0.76524 ns: 429.50, 440.82, -11.32, 22.04 ps |
| sg13g2_sdfbbp_1 CLK | 9 | fall_constraint at 0.10156 ns: 135.88, 133.17, +2.72, 6.66 ps |
| sg13g2_sdfbbp_1 RESET_B | 8 | fall_constraint at 1.67780 ns: 478.75, 486.28, -7.53, 24.31 ps |
| sg13g2_sdfbbp_1 SET_B | 7 | fall_constraint at 1.67780 ns: 482.68, 490.71, -8.02, 24.54 ps |

The check passed 111 of 111 written pulse-width points and 106 of 106 one-third points. The pulse refinement added 367 characterisation decks to release14's 17529, and the pulse checks 389 decks to its 9985.

tests/pulse_between.rs searches eight tables at 0.25 ns, between the kit's first two slews, and holds the stamped sample there. On release15's samples (run between15) all eight failed, every one optimistic. On release17's (run between17) all eight pass:

| table | direct | release15's sample | error | release17's sample | error |
|---|---|---|---|---|---|
| sg13g2_dfrbp_2 RESET_B fall_constraint | 260.95 ps | 224.53 ps | -36.41 ps | 259.57 ps | -1.38 ps |
| sg13g2_sdfbbp_1 SET_B fall_constraint | 230.06 ps | 196.07 ps | -33.99 ps | 228.90 ps | -1.16 ps |
| sg13g2_dllrq_1 RESET_B fall_constraint | 196.94 ps | 165.05 ps | -31.89 ps | 195.86 ps | -1.08 ps |
| sg13g2_lgcp_1 CLK rise_constraint | 172.55 ps | 146.58 ps | -25.97 ps | 171.61 ps | -0.93 ps |
| sg13g2_slgcp_1 CLK rise_constraint | 172.55 ps | 146.58 ps | -25.97 ps | 171.61 ps | -0.93 ps |
| sg13g2_dlhq_1 GATE rise_constraint | 165.83 ps | 143.00 ps | -22.83 ps | 164.90 ps | -0.93 ps |
| sg13g2_dllrq_1 GATE_N fall_constraint | 191.12 ps | 172.17 ps | -18.95 ps | 190.09 ps | -1.03 ps |
| sg13g2_sdfbbp_1 CLK rise_constraint | 188.66 ps | 171.34 ps | -17.32 ps | 187.78 ps | -0.88 ps |

Run release16, the first release with refinement, stopped the grids after 3 passes as two-axis tables do. Its check failed one one-third point: sg13g2_dllrq_1 GATE_N fall_constraint at 0.03934 ns read 101.88 ps against a direct 94.31 ps (+7.57 ps, limit 4.72 ps). Between 0.0186 and 0.08082 ns the widths of its two states cross (D rises 94.64 to 107.69 ps, D falls 82.32 to 116.37 ps), and the third pass had made that interval, so nothing judged it. With passes until every interval is judged, release17 added 0.04971 ns to that grid.

A pulse's pass and fail can alternate below the root. A try run of sg13g2_lgcp_1 (try_lgcp) started each midpoint from the bracket that constraint points take, and at CLK low with GATE falling, 0.14304 ns, the bracket of 132.5 to 136.7 ps had a failing pass end and a passing fail end. Direct runs in 2 ps steps there work at 132 to 136 ps, fail at 138 to 146 ps and work from 148 ps. The search from the full window gives 147.82 ps, above the failing stretch, and a test in tests/pulse_between.rs keeps the case. Every pulse search therefore starts from its full window. Note that a search from the full window could still close on the lower edge of such a stretch if one of its probes landed inside it; no check here looks for that.

### Before refinement

Run pw measured the pulse widths of sg13g2_lgcp_1 and sg13g2_dlhq_1 at the kit's four slews, without refinement, in 20 decks (327.9 s of ngspice), with 15 to 18 probes a search and none widened. `codrift check` found every one of the 12 points working 2 ps wider and failing 2 ps narrower.

| arc | table | codrift at 0.0186, 0.516, 1.263, 2.507 ns (ps) | kit (ps) |
|---|---|---|---|
| sg13g2_lgcp_1 CLK | rise_constraint (high pulse) | 67.2, 238.0, 352.5, 481.5 | 230.4, 852.1, 2085.0, 4138.2 |
| sg13g2_lgcp_1 CLK | fall_constraint (low pulse) | 99.4, 260.3, 382.7, 514.6 | 102.2, 852.1, 2085.0, 4138.2 |
| sg13g2_dlhq_1 GATE | rise_constraint (high pulse) | 72.7, 223.9, 310.8, 380.1 | 79.8, 852.1, 2085.0, 4138.2 |
| sg13g2_slgcp_1 CLK (release8) | rise_constraint (high pulse) | 67.2, 238.0, 352.5, 481.5 | 230.4, 852.1, 2085.0, 4138.2 |
| sg13g2_slgcp_1 CLK (release8) | fall_constraint (low pulse) | 102.4, 253.5, 373.8, 504.6 | 102.2, 852.1, 2085.0, 4138.2 |
| sg13g2_dllrq_1 GATE_N (release8) | fall_constraint (low pulse) | 94.6, 261.4, 384.3, 516.3 | 108.6, 852.1, 2085.0, 4138.2 |
| sg13g2_dllrq_1 RESET_B (release8) | fall_constraint (low pulse) | 77.0, 266.4, 375.2, 466.9 | 179.1, 852.1, 2085.0, 4138.2 |
| sg13g2_dfrbp_2 CLK (release8) | rise_constraint (high pulse) | 126.0, 278.9, 407.3, 543.5 | 137.5, 852.1, 2085.0, 4138.2 |
| sg13g2_dfrbp_2 CLK (release8) | fall_constraint (low pulse) | 128.7, 255.9, 353.4, 441.7 | 131.1, 852.1, 2085.0, 4138.2 |
| sg13g2_dfrbp_2 RESET_B (release8) | fall_constraint (low pulse) | 99.6, 368.4, 551.7, 748.9 | 115.1, 852.1, 2085.0, 4138.2 |
| sg13g2_sdfbbp_1 CLK (release9) | rise_constraint (high pulse) | 94.4, 259.9, 382.9, 513.1 | 95.8, 852.1, 2085.0, 4138.2 |
| sg13g2_sdfbbp_1 CLK (release9) | fall_constraint (low pulse) | 125.6, 253.3, 351.2, 439.1 | 127.9, 852.1, 2085.0, 4138.2 |
| sg13g2_sdfbbp_1 RESET_B (release9) | fall_constraint (low pulse) | 145.8, 312.9, 439.5, 557.3 | 140.7, 852.1, 2085.0, 4138.2 |
| sg13g2_sdfbbp_1 SET_B (release9) | fall_constraint (low pulse) | 94.0, 313.6, 443.4, 561.2 | 92.6, 852.1, 2085.0, 4138.2 |

From 0.516 ns up the kit's values are 1.65 times the slew, about one full ramp, so the kit asks for a pulse that reaches the rail. codrift's definition takes the least width at which the cell still works, and a pulse whose edges meet short of the rail still works, so its values are 3.6 to 11 times smaller there. signoff's arcs check, which compares them only roughly, passed. A hand sweep in tests/pulse_sweep.rs (a deck of its own, widths in 1 ps steps, since 06e7b95 over a window around the searched width) gave 68.0 ps for sg13g2_lgcp_1 CLK high, against the search's 67.2 ps, and 73.0 ps for sg13g2_dlhq_1 GATE high, against 72.7 ps, both at 0.0186 ns.

A first CI run of the pulse widths on a clean clone (a7a4c28) failed in signoff's faults: the dlhq_1 fault build stopped, because the GATE high pulse with D falling at 2.5074 ns found no failing width down to zero in the copy with the longer XN0, and the deck then stopped on a `meas ... when` with no crossing (the output had already reached its target when the measurement window began). The pulse deck now watches the output from the start of the pulse's first edge, takes an output already within 10 percent of its target as reached, and searches below zero width down to a pulse that peaks at 5 percent of the swing. On the faulty copy the search then converged at 47.1 ps, the fault build completed, and the kit netlist's values did not move.

## Histories and outputs of constraint searches

A latch's or clock gate's constraint is searched from DC and after one cycle of its enable or clock, and a steady check of a two-output flip-flop watches Q and Q_N (README, Measurement). Each of the two repairs began with a test that fails on the samples before it.

tests/cycle_history.rs searches two tables at a grid point after one cycle, from the full window, and holds the stamped sample to 2 ps of it:

| table | point | from DC | after one cycle | release17's sample | error | release18's sample | error |
|---|---|---|---|---|---|---|---|
| sg13g2_dllrq_1 RESET_B recovery_rising | 0.0186 ns, 0.0186 ns | -20.84 ps | -7.76 ps | -20.84 ps | +13.08 ps | -7.76 ps | -0.00 ps |
| sg13g2_lgcp_1 GATE setup_rising, fall | 1.8852 ns, 0.0186 ns | 274.40 ps | 279.56 ps | 274.29 ps | +5.26 ps | 279.52 ps | +0.03 ps |

The first four columns are run fault44, the last two run test18; the cycle then held the enable closed for the settling time of a delay deck, 0.82 ns. The reference delay of the transition check is the one from DC in both searches, as the README defines it.

A search of `codrift run` starts from the state that the cycle leaves, by `.ic` on every internal net; so does `codrift check`, while `codrift mc` runs a cycle with the settling time as its closed time in its decks (below, Closed time of a cycle). tests/initial_state.rs searches one edge of each arc kind both ways at 0.0186 and 2.5074 ns data slews, closed at 0.05 ps. In run initial44 the 16 searches of sg13g2_dllrq_1 and sg13g2_lgcp_1 agreed within 0.031 ps (sg13g2_lgcp_1 GATE setup fall at 2.5074 ns: 313.008 ps run through, 312.977 ps from the state).

tests/both_outputs.rs searches sg13g2_sdfbbp_1 SET_B non_seq_hold_rising at (0.0186, 0.0186) ns with Q_N observed. On release17's sample (run fault45) it found -50.90 ps against -77.38 ps written, an error of +26.48 ps: at the written separation Q_N rose to 92 percent of the supply and returned while Q stayed inside the rule. On release18's sample (run test18) the sample reads -50.90 ps and the search on Q_N -50.90 ps.

Run release18 wrote the samples in doc/samples. Its check passed 6087 of 6087 written constraint points, 878 of 878 one-third points, 111 of 111 pulse-width points and 106 of 106 pulse-width one-third points; signoff gave SIGNOFF PASS (liberty 25 of 25, reference, logic 9 of 9, arcs 212 of 212) and the drop-in check 23 of 23.

| step | wall time | decks | ngspice time |
|---|---|---|---|
| characterisation | 7455 s | 22464 (20558 simulated, 1906 from the cache) | 59165.8 s, and 3951.4 s recorded with the cached decks |
| check, on 6 cores | 5102 s | 13932 (13606 simulated) | 40442.1 s |
| mapping, signoff, stamps | 24 s | | |

Characterisation by cell, ngspice time counting the time recorded with cached decks: sg13g2_lgcp_1 2059 decks and 4767 s (release14: 1110 and 2207 s), sg13g2_slgcp_1 3577 and 9301 s, sg13g2_dlhq_1 2244 and 4066 s, sg13g2_dllrq_1 3521 and 6569 s, sg13g2_sdfbbp_1 8178 and 31976 s, sg13g2_dfrbp_2 2723 and 6397 s. The latches and clock gates search every constraint edge twice, so their cost about doubled.

Run samples18 (`codrift diff` of release17's samples against release18's) found 9575 of 10320 points stable and 740 moved, every move upward: sg13g2_dllrq_1 RESET_B recovery by up to +13.09 ps (median +5.69 ps), the setup fall tables of sg13g2_lgcp_1 and sg13g2_slgcp_1 GATE and SCE by up to +5.98 ps, sg13g2_dllrq_1 and sg13g2_dlhq_1 D setup by up to +4.57 ps, sg13g2_dllrq_1 RESET_B removal by up to +1.94 ps, and sg13g2_sdfbbp_1 SET_B non_seq_hold by up to +98.96 ps at (2.5074, 0.0186) ns (median +40.34 ps), where Q_N now sets the table. Every point of every other table is stable, the largest delta +0.47 ps (sg13g2_lgcp_1 GATE setup rise); every delay, slew and pulse width is the same to the last printed digit. 70 points stand on one side only, where refinement of sg13g2_dllrq_1 RESET_B recovery and a few other tables chose other midpoints on the moved values. Where the cycle gives a smaller value, the one from DC is written: in report.md, sg13g2_lgcp_1 GATE hold fall is set from DC at all 169 points, 8.68 ps above the cycle's at (2.5074, 0.0186) ns.

## Closed time of a cycle

The cycle of a latch's or clock gate's search holds the enable or clock closed for 1 µs (README, Measurement). Before, it held it for the settling time of a delay deck, 0.82 ns, and tests/cycle_history.rs showed the fault: sg13g2_dllrq_1 RESET_B recovery_rising at (0.0186, 0.0186) ns, searched from the full window after GATE_N high for 40 ns and low for 40 ns, needed -1.68 ps where release18's sample writes -7.76 ps, 6.08 ps more (run fault51).

Run closed51 (examples/closed_time.rs) searched the same table after cycles of several closed times, each from the state of a state deck as `codrift run` does, with GATE_N open for the settling time before the measured edges. The nets are the state deck's readings at the first point, 0.2 ns before the measured edges; no other net moved by 10 mV.

| GATE_N closed | at (0.0186, 0.0186) ns | net92 | net116 | at (2.5074, 0.0186) ns |
|---|---|---|---|---|
| never (from DC) | -20.84 ps | | | 139.42 ps |
| 0.82 ns | -7.76 ps | 0.790 V | 1.031 V | 150.22 ps |
| 10 ns | -3.43 ps | 0.703 V | 1.031 V | |
| 40 ns | -1.58 ps | 0.659 V | 1.030 V | 153.80 ps |
| 100 ns | -0.47 ps | 0.630 V | 1.030 V | 154.51 ps |
| 200 ns | +0.26 ps | 0.609 V | 1.029 V | |
| 400 ns | +0.91 ps | 0.590 V | 1.027 V | |
| 1 µs | +1.32 ps | 0.568 V | 1.022 V | 156.19 ps |
| 1.5 µs | +1.48 ps | 0.561 V | 1.018 V | 156.39 ps |
| 2 µs | +1.32 ps | 0.558 V | 1.014 V | |
| 3 µs | +0.98 ps | 0.554 V | 1.006 V | 156.56 ps |
| 6 µs | | | | 156.60 ps |
| 10 µs | | | | 156.61 ps |

While GATE_N is closed in reset, XP6 joins net92, floating between XP5 and XP6, to qint, which is low, and net92 discharges through that PMOS in a subthreshold tail, 60 to 90 mV for each tenfold of the closed time up to 1 µs. The report of the fault gives the cause that these voltages show: when GATE_N closes after the release, charge sharing from net92 pulls qint down, so the release has to come earlier the longer GATE_N was closed. Past about 1 µs net116, between XN7 and XN8, starts to fall as well, and the value at the sharpest slews turns down. It does not settle by 40 ns.

So a cycle holds the enable closed for 1 µs: at the sharpest slews the value is then 0.16 ps below its largest, after 1.5 µs, and at (2.5074, 0.0186) ns 0.42 ps below its value after 10 µs, which it reaches within 0.01 ps by 6 µs. A written value is larger than a shorter closed time needs: 9.08 ps after 0.82 ns and 2.90 ps after 40 ns at the sharpest slews, past the 2 ps agreement (signoff/pending, figure:shorter_closed_times).

Run through51 searched the same point with the cycle run through in every probe, as a second simulation: after 40 ns closed it found -1.581 ps, as from the state, and after 100 ns -0.337 ps against -0.467 ps from the state. After 1 µs the search failed: its seventh run stopped before its stop time, and so did the retry at 0.9 times the step, after probes that passed at +434.15 ps and failed at -5.18 ps. So the value after the run's closed time, +1.32 ps, has no second simulation by another deck; it lies inside that last bracket.

Run release19 (5db03bf) characterised all seven cells from an empty cache on 8 workers in 8305 s: 22510 decks (22188 simulated, 322 shared within the run), 66139.1 s of ngspice. By cell: sg13g2_lgcp_1 2059 decks and 5544 s, sg13g2_slgcp_1 3605 and 9903 s, sg13g2_dlhq_1 2244 and 4644 s, sg13g2_dllrq_1 3539 and 7286 s, sg13g2_sdfbbp_1 8178 and 31428 s, sg13g2_dfrbp_2 2723 and 7284 s, sg13g2_buf_2 162 and 49 s. The edges with a cycle share 10 state decks of 1 µs over the four latches and clock gates. The 8 of them found in release19's cache by their nets took 104 to 138 s of ngspice each, about 4 percent of those cells' 27377 s together. The samples in doc/samples were stamped from this characterisation while its check ran on. Its check, re-pinned to cores 2 to 7 a minute after its start and run beside run ci39, took 4357 s (14022 decks, 13685 simulated, 34543.3 s of ngspice) and passed 6122 of 6122 written constraint points, 882 of 882 one-third points, 111 of 111 pulse-width points and 106 of 106 pulse-width one-third points; signoff gave SIGNOFF PASS (liberty 25 of 25, reference, logic 9 of 9, arcs 212 of 212) and the drop-in check 23 of 23. The samples that it then stamped are the same, byte for byte, as those committed from its characterisation.

Run samples19 (`codrift diff` of release18's samples against release19's) found 9999 of 10342 points stable, 341 moved and 2 sign-flipped, all in tables with a cycle: sg13g2_dllrq_1 RESET_B recovery by up to +9.08 ps at (0.0186, 0.0186) ns (median +3.41 ps), sg13g2_dllrq_1 D setup rise by up to +2.08 ps, sg13g2_lgcp_1 GATE setup fall, sg13g2_slgcp_1 GATE and SCE setup fall by up to +1.90 ps at slow data slews, sg13g2_dlhq_1 D hold rise by up to +0.95 ps, and sg13g2_dlhq_1 D setup rise by down to -1.27 ps at (0.0186, 2.5074) ns, where the long cycle needs less than the short one did. Every table without a cycle, every delay, slew and pulse width is unchanged to the last printed digit. 35 points stand on one side only, where refinement chose other midpoints.

Run ci39 on 78dad22, pinned to cores 0 and 1 beside release19's check, was green with SIGNOFF PASS in 4497 s, 75.0 minutes: tests 744 s, fresh characterisation 1663 s (1468 decks, 3316.0 s of ngspice), corner points 535 s, Monte Carlo 55 s, clock chain 44 s, check 759 s (1525 decks, 76 of 76 one-third points), signoff 688 s.

Run test19 (`cargo test --release --test cycle_history` on release19's samples, pinned to cores 2 to 7 beside its check) passed. sg13g2_dllrq_1 RESET_B recovery at the sharpest slews, written +1.32 ps, needs -1.68 ps after 40 ns closed and 40 ns open and -7.76 ps after the short cycle: the written value holds after both, and lies 3.00 and 9.08 ps above them, two listed misses of the 2 ps agreement. sg13g2_lgcp_1 GATE setup fall at (1.8852, 0.0186) ns needs 279.56 ps after the short cycle against 281.08 ps written. Every one of the 22 edges with a cycle, searched at (0.0186, 0.0186) ns after the short cycle, is held by its written value: the written value is at most 0.14 ps below it (sg13g2_dlhq_1 D setup rise) and above it by up to 9.08 ps; 7 of the 22 lie more than 2 ps above.

## Flop and latch with reset, at one point

Run async measured sg13g2_dfrbp_2 at one point, against a plain deck of its own (tests/cases/decks/hand_flop.sp) swept over fixed separations in 50, 5 and 0.5 ps steps, or run once for the clear delay. Run values, with the sweeps on a window around the searched value (CI on two cores), gave the same hand values.

| figure | point | hand deck | codrift | target |
|---|---|---|---|---|
| dfrbp_2 RESET_B recovery_rising | 0.516 ns data slew, 0.0186 ns clock slew | 279.00 ps | 279.43 ps | within 2 ps or 5 percent |
| dfrbp_2 RESET_B removal_rising | the same | -251.00 ps | -251.24 ps | within 2 ps or 5 percent |
| dfrbp_2 RESET_B to Q clear, CLK=0 D=1 | 0.0966 ns, 23.4 fF | 352.81 ps | 352.79 ps | within 2 ps or 5 percent |

Design review R4 holds at the same point: RESET_B to Q takes 352.79 ps with CLK low and 324.62 ps with CLK high (D=1, 8.0 percent apart), and the written value is the slowest of the four states, 352.92 ps with CLK=0 D=0. Every search of the run passed its direct pair 2 ps either side.

## Scan flop at one point

Run scan (`cargo test --release --test async_decks -- non_seq_hold scan_levels`) measured sg13g2_sdfbbp_1 at one point. The hand deck (tests/cases/decks/hand_scan_flop.sp) holds CLK, D, SCD and SCE low and releases RESET_B and SET_B at fixed separations, in 50, 5 and 0.5 ps steps. Run values, with the sweep on a window around the searched value, gave the same figures. Run non-seq (`cargo test --release --test async_decks -- non_seq`) added the setup: SET_B is released before RESET_B, and a separation passes where Q crosses half the supply, falling, within 1.1 times the hand reference after SET_B's 50 percent point and ends below 10 percent. The hand reference, SET_B to Q with RESET_B held low, was 294.56 ps, against the product's 294.56 ps. Run scan45 (`cargo test --release --test async_decks -- non_seq`, at the commit that holds steady checks to both outputs) ran the hold again with a separation passing only where Q stays above 90 percent and Q_N below 10 percent, as the product's steady checks now judge (README, Measurement).

| figure | point | hand deck | codrift | target |
|---|---|---|---|---|
| SET_B non_seq_hold_rising against RESET_B, Q alone (run scan) | 0.516 ns SET_B slew, 0.0186 ns RESET_B slew | -215.00 ps | -214.89 ps | within 2 ps or 5 percent |
| SET_B non_seq_hold_rising against RESET_B, Q and Q_N (run scan45) | the same | -172.00 ps | -171.91 ps | within 2 ps or 5 percent |
| SET_B non_seq_setup_rising against RESET_B (run non-seq) | the same | 251.50 ps | 251.52 ps | within 2 ps or 5 percent |

The stored levels of design review R4, at 0.0186 ns on both pins:

| arc | storing 1 | storing 0 | written |
|---|---|---|---|
| SCE setup_rising, rise (SCE selects SCD) | 141.30 ps (D=0, SCD=1) | 214.17 ps (D=1, SCD=0) | 214.17 ps, with its state named |
| D setup_rising (rise and fall tables) | 131.85 ps | 175.22 ps | each in its own table |

The kit writes 132.0 ps for SCE setup rise at this point, near the storing-1 value, and 124.7 ps and 166.3 ps for D. Every search of the run passed its direct pair 2 ps either side. The written SCE value is the larger level's, as signoff checks a select pin for either stored level.

Run mux probe simulated every delay state of the first draft at two corner points (0.0186 ns into 1 fF, 2.5074 ns into 300 fF) and found that the level of the mux input not selected moves CLK to Q by at most 0.02 ps, and that RESET_B to Q through SCD gives the same delays as through D to 1 fs. The description therefore measures CLK to Q through D and through SCD, and the clear and preset arcs in both clock phases with D at either level.

## Grids

Refinement keeps a midpoint that straight-line interpolation misses by more than 2.5 percent or 1 ps, whichever is larger, and stops after 3 passes (runs/ci/refinement.md).

| arc | kit grid | first CI run | run B |
|---|---|---|---|
| sg13g2_lgcp_1 CLK to GCLK | 7x7 | 7x9 | 7x9 |
| sg13g2_lgcp_1 GATE setup_rising | 4x4 | 13x12 | 13x12 |
| sg13g2_lgcp_1 GATE hold_rising | 4x4 | 13x13 | 13x13 |
| sg13g2_dlhq_1 D to Q | 7x7 | 9x10 | 7x8 |
| sg13g2_dlhq_1 GATE to Q | 7x7 | 7x9 | 7x9 |
| sg13g2_dlhq_1 D setup_falling | 4x4 | 13x13 | 13x13 |
| sg13g2_dlhq_1 D hold_falling | 4x4 | 13x13 | 13x14 |

The constraint tables bend sharply between the kit's first two slews (0.0186 and 0.516 ns), so they gain points in every pass, and the last pass still keeps midpoints near the sharpest slews. The diagonal one-third points of `codrift check` cover those intervals.
