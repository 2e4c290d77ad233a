Design review
=============

Before design work, the plan went to reviewers who had no part in it and saw only the requirements and the plan. Each finding below came with a failing case worked through the plan. A second set of cases (S rows), found by reading the plan and the specification, was taken along with the first characterisation work. After the first CI run the changed search, refinement and budget rules went to one reviewer with the requirements and the whole plan (C rows), and a second simulation of the written tables, with its own deck and search, found M1. A third round read the written samples table by table and the plan's side-state rule, pulse-width definition, Monte Carlo and clock chain (D rows). A fourth read the plan's budget, diff and derate (E rows). Cases found while building a part have B rows. The table keeps the result and the test or run that covers each finding. A finding whose part is not built yet points at its row in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - The first line of ``ngspice --version`` is a row of asterisks, so ngspice-44, -45, -46 and a build without KLU gave one cache key, and every point of a solver change would be called stable.
     - high
     - The key takes the ``ngspice-N`` and ``Compiled with`` lines and the SHA-256 of the executable.
     - ``kit::tests::version_lines_set_the_identity`` (canned outputs whose first line is asterisks)
   * - R2
     - Counted from probes, the CI budget came to 72 to 109 minutes on 2 cores against 60.
     - high
     - Constraint searches start from a bracket estimated from measured neighbours, probe counts are recorded for every point, and .ci/run prints the time of every step. A step that outgrows its line shrinks the CI sample, never a check.
     - doc/results.md (minutes and probe counts of the CI run, and CI on two cores: 57.1 and 59.6 minutes on clean clones pinned to two cores, runs ci2 and ci3)
   * - R3
     - In a kit-shaped lgcp_1 setup table the last midpoint lies 7.8 ps (2.2 percent) off the chord, so a 1 ps refinement rule never kept it while a 2 ps off-grid proof failed.
     - high
     - Refinement keeps a midpoint that misses by more than 2.5 percent or 1 ps, whichever is larger, which is half the bound between points. The proof points lie at one third of an interval, never at a midpoint that refinement saw.
     - ``grid::tests::miss_limit_is_the_larger_of_the_two``, ``check::tests::unseen_limit_just_past_each_bound``, ``codrift check`` in CI
   * - R4
     - sg13g2_dfrbp_2 RESET_B to Q is 8.1 percent faster with CLK high than with CLK low, and sg13g2_sdfbbp_1 D setup differs by up to 81 ps between the stored levels.
     - medium-high
     - A cell description lists every legal side state of each arc. A delay is written from the slowest state and a constraint from the larger value over its states, and results/CELL.json records the winning state.
     - ``run::slowest`` and ``run::larger`` on the CI cells; the dfrbp_2 case waits for its description (signoff/pending row ``codrift:liberty:sg13g2_dfrbp_2/tt/present``)
   * - R5
     - A tighter-reltol run refines its own grid, so a point can exist on one side of a diff only.
     - medium
     - Comparison runs take the reference grid and do not refine, and ``--require-all`` fails on one-sided points.
     - ``codrift corners`` measures the corners of the kit's grids without refinement, and CI characterises its fresh cells with ``--grid-from doc/samples``; ``diff::tests::one_sided_points_are_listed_and_missed_only_under_require_all``; CI's step corner-points (``--require-all``), run tables_stability (484 of 484 points on both sides)
   * - R6
     - At a hold of -102.6 ps with a sigma of 3 ps, (mu ± 3 sigma) / mu gives a "late" factor below one.
     - medium
     - Ratios are reported for delays and slews only, and constraints get mu ± 3 sigma in ps.
     - ``mc::tests::constraints_get_bounds_in_ps``; the reports of runs mc_seed11 and mc_seed12 (doc/results.md, Monte Carlo), whose holds and removals carry bounds in ps
   * - R7
     - With equal seeds the F test passes sigma ratios from 0.770 to 1.301, so a move from 1.00 to 1.25 ps is called stable.
     - medium
     - Paired runs are judged by a bootstrap interval of the sigma ratio, and the F test serves only for independent seeds.
     - ``diff::tests::the_paired_bootstrap_sees_a_doubling_and_not_a_copy``; run sigma_all (independent seeds 11 and 12, F intervals)
   * - R8
     - OpenSTA keeps delays in 32-bit floats, so a CRPR credit compared at 6 digits fails by chance.
     - low
     - Both sides print 9 decimals in ns, and the credit must agree within 1e-6 ns and the slack within 1e-5 ns.
     - ``codrift derate`` in CI (step derate); run derate_gf (credit +0.000337 ps from OpenSTA's, slacks within 0.0026 ps, doc/results.md, Timed paths)
   * - S1
     - CI judges only the CI sample, so slgcp_1, dllrq_1 and sdfbbp_1 and most sigmas could be released without a check.
     - high
     - A release job must run signoff and every proof, sigma included, on all cells and arcs it writes, and any failure or missing result blocks the release.
     - ``bash release/run`` with signoff/codrift-release.toml, built and run over six cells (run release8 in doc/results.md); the Monte Carlo sigma proof and the clock chain run in it since; the corners and ``signoff --release`` are not built yet, so ``release:all_cells`` stays in signoff/pending
   * - S2
     - The only proof between constraint points sat in the last interval, where slews are slowest and 5 percent is widest, so a 4 ps miss at the fast slews could ship.
     - medium
     - ``codrift check`` runs a direct search at the one-third point of every cell of the kit's grid and of every cell on the written grid's diagonal, so every refined interval of either axis, the sharpest included, is tested once, held to 5 percent or 2 ps, whichever is larger. Every cell of a refined 13x13 table would cost about 1150 searches a CI run, which the budget cannot hold.
     - ``codrift check`` in CI, ``check::tests::one_third_points_sit_inside_every_cell``, ``check::tests::diagonal_visits_every_interval_of_both_axes``
   * - C1
     - A replay of the written 13x13 tables showed that geometric midpoints with passes until no candidate is kept still measure 896 constraint points against 923, and a rule at the full bound 606 with no margin left for unseen points, so the grid cannot shrink to halve the cost.
     - high
     - The refinement rule stays. The cost is cut per search and per probe: brackets from neighbours, 0.25 ps resolution, midpoint steps on steady checks, reference delays in decks of their own, and a time step chosen by study.
     - doc/results.md, Search cost (the old and new code side by side: 78.6 percent of the old ngspice time, short of half, and 8.5 probes a search against 11.7); ``figure:search_cost_half`` in signoff/pending
   * - C2
     - lgcp_1 GATE setup_rising rise at data slew 0.0186 ns and clock slew 1.263 ns: the neighbours 94.4 ps and 62.3 ps extrapolate to 14.2 ps, the value is 78.8 ps, and a bracket of the bound around the extrapolation reaches only 76.2 ps after four doublings, so the arc would be left out.
     - high
     - Only a point between two measured neighbours on its line starts from their straight line plus and minus the bound. Every other point starts from its nearest measured neighbour plus and minus 20 ps, and a wrong end widens by doubling up to the arc's full window.
     - ``measure::constraint::tests::starts_follow_the_bracket_rules``, ``kit_decks::edge_point_of_review_c2_is_found`` (found at 78.0 ps in 7 probes with the settled reference of M1)
   * - C3
     - In a no-refine lgcp_1 run hold searches took 14.4 probes where bisection over the same brackets takes 11.8, because the steady margin sits near -0.9 across the fail side and a secant step lands a tenth of the bracket from the pass end.
     - medium
     - Steady checks take plain midpoint steps and transition checks the Illinois step. Each search records the bracket width it started narrowing from, and the report holds its probes against the bisection count for that bracket.
     - ``report::tests::probe_tally_counts_bisection_from_the_bracket``, the probe table of runs/ci/report.md, doc/results.md
   * - C4
     - The rule "a step that outgrows its line moves to the release job" would take the 2 ps check and the unseen-point check off every landing once the check step overran.
     - medium
     - The per-landing proofs (models written afresh, OpenSTA and Yosys reading, kit median, constraints against direct runs, unseen points, timed paths) stay in CI. An overrun shrinks the fresh sample, or fails CI and stands on signoff/pending.
     - .ci/run's step list; doc/results.md, CI on two cores (every per-landing proof ran in runs ci2 and ci3, 57.1 and 59.6 minutes on two cores)
   * - C5
     - A committed sample that CI never rebuilds is compared with nothing while the timed designs rely on it.
     - medium
     - Every sample that the release job writes carries the digests of its inputs, and CI computes them again and fails on any difference.
     - ``stamp::a_changed_description_makes_the_sample_stale`` (a description changed by one character fails with that file's name) and CI's samples step, built; ``release:all_cells`` stays in signoff/pending for the parts of the release job not built yet
   * - M1
     - The lgcp_1 setup reference delay was taken at a separation of two clock pulse widths (9.36 ns) while net5 of the NAND stack was still charging through leakage (0.68 V at 0.2 ns after GATE rises, 0.82 V at 2 ns). That reference was 1.2 ps shorter than the settled CLK to GCLK delay of the cell's own table (71.93 ps at 1 fF), so setup came out about 4 ps larger at sharp clock slews.
     - medium
     - The reference delay of a transition check is the settled delay of the transition it expects, from a deck of its own in which the data pin is held from the start at the level that produces it (the new level for setup and recovery, the old one for hold and removal).
     - ``kit_decks::settled_reference_is_the_delay_table_condition`` (71.944 ps from both decks at 0.0186 ns and 1 fF)
   * - M2
     - sg13g2_dfrbp_2 D hold measured only with Q already at the captured level gave -366.5 ps (fall, CLK 205.3 ps, D 1263 ps) and -169.9 ps (rise, CLK 1263 ps, D 703 ps), while with Q at the other level before the edge the cell still failed at -348.1 ps and -161.4 ps (signoff's arcs check in run release7).
     - high
     - A flip-flop's hold is also searched with Q at the other level, where the output must switch no later than 1.1 times the reference delay and keep the value, and the larger of the two is written. Each constraint edge may carry a name, so that results tell the two apart.
     - run release8 (signoff arcs 144 of 144, and the side-state table of doc/results.md, Release job); ``descriptions::edges_of_one_sense_need_labels_apart`` (two edges of one sense with the same label are refused)
   * - D1
     - CI was to run ``codrift mc --samples 20`` on the fresh sample: an sg13g2_lgcp_1 sample holds about 50 transients, so 20 samples cost 5 to 10 minutes on two cores in a budget with a minute to spare.
     - medium
     - CI runs 8 samples of sg13g2_lgcp_1 and sg13g2_buf_2 on seed 11, with the nominal figures from the characterisation's cache, and the step's time is measured on two cores. The 100- and 200-sample runs belong to the release job.
     - .ci/run's monte-carlo step; doc/results.md, Monte Carlo
   * - D2
     - sg13g2_dfrbp_2 RESET_B to Q_N preset rise_transition at 1 fF was 35.5 ps up to a RESET_B slew of 0.174 ns and 23.6 ps from 0.193 ns, because each point took the slew of the state with the slowest delay. Where two states' delays crossed, the slew table stepped (16.7 ps at most) and refinement spent points on the step (13x12 against the kit's 7x7).
     - high
     - Each delay and slew table of an arc without a when is the largest value over the legal states, table by table, and results/CELL.json names the state of each point of each table. Both signoff configurations declare the rule with ``differs = {side_states = ...}``. A written table that falls as the load grows leaves its arc out of the library, named on signoff/pending with its largest drop.
     - ``delay::tests::each_table_takes_its_largest_state_in_both_orders``, ``delay::tests::a_missing_state_or_edge_fails``, ``shape::tests::the_smallest_printed_fall_along_the_load_fails``, ``shape::tests::a_level_step_passes``; run release10 (the preset table 7x10 with no step above 0.12 ps, signoff arcs 212 of 212, doc/results.md, Side states table by table)
   * - D3
     - On one arc the worst cell_rise and the worst rise_transition come from different states, so sampling one state would put one figure's mean near the other state's value, 12 ps from its nominal value, against a mean check of about 1 ps.
     - high
     - Each figure is sampled in the state that is worst for that table nominally, and the sample deck holds a section for each state that some table needs. mc.md names the state of every figure.
     - ``mc::plan`` (one section for each state a table names); run mcall2, where sg13g2_sdfbbp_1 SET_B to Q_N clear took cell_fall from ``CLK=1 D=1`` and fall_transition from ``CLK=0 D=0`` (doc/results.md, Monte Carlo)
   * - D4
     - A rule that a pulse must reach 90 percent of the swing would write 0.688, 1.684 and 3.343 ns at slews of 0.516, 1.263 and 2.507 ns, where the cell still works far below them. signoff's arcs check requires the cell to be disturbed 30 percent short of the written width, which such a floor cannot meet, and the kit's own full-ramp values fail it too.
     - medium
     - Considered and rejected: no floor. The pulse width stays the least width at which the cell works, as signoff's check defines it, and the difference from the kit's full-ramp values is written in the README (Measurement) and in doc/results.md (Pulse widths).
     - the existing pulse-width checks: ``codrift check`` at every written pulse-width point, signoff's arcs items, and tests/pulse_sweep.rs
   * - D5
     - All figures of one sample come from one deck, so one search without a root in one sg13g2_sdfbbp_1 sample would take every other figure of that sample with it.
     - high
     - The sample deck prints a ``section = K`` line before each figure's section, and codrift reads each section's figures apart. A search without a root fails its own figure only, with the sample and seed in the message. Error lines of ngspice fail every figure of the deck, because the log cannot place them in their sections (row B3).
     - ``mc_decks::a_search_forced_past_its_window_fails_its_own_figure_only``, ``mc::tests::a_failed_figure_has_no_sigma_and_keeps_its_seed``
   * - B1
     - Found while building ``codrift mc``: a second copy of the cell placed before the measured one in the same netlist changed the measured copy's delay from 81.56 ps to 80.17 ps at the same seed, because the mismatch draws follow the order of the instances. Changing the sources, or loading the same circuit again in one ngspice process, left it at 81.56 ps.
     - medium
     - Each section of a sample deck is a circuit of its own with one copy of the cell, loaded with ``source`` and the sample's seed, in place of one netlist with every stimulus that ``alterparam`` would switch.
     - ``mc_decks::a_sample_delay_matches_a_plain_deck_of_its_seed`` (168.7720 ps in both), ``mc_decks::two_seeds_give_two_samples_and_one_arc_twice_is_equal``
   * - B2
     - Found while building ``codrift chain``: ngspice draws the mismatch of one deck in netlist order from the seed, so with one seed the first isolated copy repeated the chain's first stage (83.850 and 83.851 ps), stage k of every depth draws the same values, and the stage's ``codrift mc`` deck on the same seed repeated the chain's first stage (2.144 and 2.157 ps of sigma on the rising edge), so a depth-1 check on that seed would be independent of the chain only in the gate's part.
     - medium
     - The chains keep the draw order, because the samples of one seed then differ across depths only by the stages added, which keeps the derate against depth free of sampling steps. Two copies of one setting in one deck draw their own values, so every transistor still draws its own mismatch. The ``codrift mc`` decks of the depth-1 check take the next base seed, so they share no draw with the chains. The README (Clock chain) states the draw order.
     - ``chain_decks::isolated_copies_draw_in_netlist_order`` (the first copy within 0.1 ps of stage 1, two copies of one setting apart, equal without mismatch); run chain_release (the depth-1 check on base seed 12)
   * - B3
     - Found in run mc_seed12: sample 86 of sg13g2_dllrq_1 (seed 1200086) printed ``Warning: singular matrix: check node x1.qint`` at the operating point of several sections, and codrift counted those lines against sections 2, 6, 7, 9, 10, 14 and 15. ngspice writes its warnings to stderr at once and its output to stdout through a buffer, and both go to deck.log, so a warning stands ahead of its own section's output. The same deck run with stdout unbuffered, and with ngspice's own ``-o`` log, put the warnings in sections 3, 7, 8, 10 and 15. So a section with a warning could keep its figures while another lost them. At ngspice's first guess of zero volts the storage node had no conductance under that draw; gmin stepping then found the operating point.
     - high
     - Error lines anywhere in a sample or chain deck fail every figure of that deck. A sample deck with a failed figure is simulated once more with ``noopiter`` in every section, so each operating point starts at gmin stepping, and every figure of the sample then comes from that second deck; mc.md lists such samples with the first deck's failures. ngspice now writes its own log with ``-o deck.log`` (src/process.rs, outside the stamp), which keeps the two streams in order, so an error line fails only the section it stands in; error lines ahead of the first section marker still fail every figure of the deck.
     - ``mc_decks::a_sample_singular_at_its_first_guess_is_measured_by_its_second_deck`` (the first deck's warning, printed by the RESET_B section, stands in the text of the D section; the second deck measures both), ``mc::tests::a_second_deck_replaces_every_figure_and_keeps_the_first``, ``chain::tests::sections_read_apart_and_error_lines_fail_all``; runs mc_seed11 and mc_seed12 of sg13g2_dllrq_1 (doc/results.md, Monte Carlo)
   * - B4
     - Found while stating the limits of the command line: ngspice takes ``.option seed`` up to 2^31 - 1. With seed=2147483648 it printed ``Warning: Cannot convert 'option seed=2147483648' to seed value, skipped!``, which codrift's reading of the log does not count as an error, and two runs of the same deck of sg13g2_dllrq_1 gave D to Q delays of 283.33 and 280.05 ps, so the draw was unseeded. ``codrift mc --seed 21475`` or larger would have done this for every sample, and nothing limited the seed.
     - high
     - The base seed is limited to 21474, so the seed of sample 1000, the largest number of samples, stays within 2^31 - 1; ``codrift chain``, whose depth-1 check samples the next base seed, to 21473. src/ngspice.rs counts the warning as an error, so a deck whose seed was skipped fails.
     - ``limits::tests::the_last_seed_of_the_largest_base_fits_ngspice``, ``cli::a_count_past_its_limit_is_refused_and_one_on_it_is_taken``
   * - B5
     - Pulse widths kept the kit's four slews: at 0.25 ns sg13g2_dfrbp_2 RESET_B read 36.4 ps (16 percent) low, and check never looked between points.
     - high
     - Pulse grids are refined; check searches every interval's one-third point.
     - ``pulse_between`` tests; run release17
   * - B6
     - Latch and clock-gate constraints were searched from DC only; after one cycle sg13g2_dllrq_1 RESET_B recovery was 13 ps larger.
     - high
     - Each edge is also searched after one enable or clock cycle; the larger is written.
     - ``cycle_history`` tests; run release18
   * - B7
     - Steady checks watched Q alone; sg13g2_sdfbbp_1 Q_N nearly flipped at the written SET_B non_seq_hold.
     - high
     - Steady checks of two-output cells hold Q and Q_N to the rule.
     - ``both_outputs`` test; run release18
   * - B8
     - A cycle held the enable closed 0.82 ns; after 40 ns closed, sg13g2_dllrq_1 RESET_B recovery needed 6.08 ps more than written.
     - high
     - A cycle holds it closed 1 µs, near the value's peak.
     - ``cycle_history`` tests; run release19
   * - E1
     - The plan's two-core figures after the last repair added to about 75 minutes, ci11 measured 61.5 before the clock chain, and the diff proofs, the timed designs and a second patched fault build were in no table: about 91 minutes against 60.
     - high
     - CI characterises its fresh sample on the stamped samples' grids (``--grid-from doc/samples``), which the stamp check holds to the present code and kit; the release job refines every cell, and CI's tests keep one refinement pass of a small table through ngspice. No sigma diff of eight against eight samples runs in CI (E4). doc/results.md keeps one table of CI's steps in two-core minutes.
     - .ci/run's characterise step; ``refinement::one_refinement_pass_through_ngspice_keeps_what_the_rule_says_and_stops_at_its_limit``; run ci24, 35.7 minutes on two cores (doc/results.md, CI on two cores)
   * - E2
     - ``codrift diff`` exited non-zero only on a miss under ``--expect``, a point missing under ``--require-all`` or a garbled folder, so a diff against the stamped sample exited 0 with the sg13g2_dlhq_1 fault planted, and with ``--require-all`` it failed whether or not the fault was planted, because a copy on the kit's grids lacks the sample's refined points.
     - high
     - The fault keeps one recipe, the kit's grids, and signoff's arcs check catches it. ``--fail-on moved`` makes a moved or sign-flipped point a miss. That the diff sees the fault is a test of diff on a corner-point run of the fault's netlist.
     - ``diff::tests::expect_and_fail_on_moved_miss_what_they_should``; ``diff_fault::a_changed_netlist_of_one_cell_is_named_and_its_gate_arcs_move`` (corner-point runs of the kit's and the fault's netlist in one cache)
   * - E3
     - A search closes below 0.25 ps, so two runs started from other brackets can report one root up to 0.25 ps apart: a reference of 74.52 ps against a tight-reltol root of 74.82 ps whose bracket closed at 75.04 ps gives 0.52 ps, a moved point with nothing wrong. Relative deltas break near zero, and a value of exactly 0 divides by zero.
     - high
     - Constraint and pulse-width deltas are judged and drawn in ps only, against 0.5 ps; a value of zero has no sign. Corner-point comparison runs close their brackets at 0.05 ps, and a proof compares two such runs.
     - ``diff::tests::each_floor_just_inside_and_just_past_in_both_directions``, ``diff::tests::sign_flips_in_both_orders_and_zero_is_no_sign``; run gfdiff (constraint deltas of -0.241 to +0.208 ps between runs that closed at 0.25 ps, doc/results.md, Comparing runs); ``corners::tests::a_bracket_just_past_0_05_ps_is_refused``; run tables_stability (184 constraint and 28 pulse-width corner points closed at 0.05 ps, largest delta 0.107 ps under reltol 1e-4) and CI's step corner-points
   * - E4
     - The two-sided 99 percent F limit for 7 and 7 degrees of freedom is 8.89, so any sigma ratio up to 2.98 was called stable, and a true doubling was found in 16 percent of simulated pairs.
     - high
     - A sigma is moved when the 99 percent interval of its ratio excludes 1, stable when the interval lies inside 1/1.3 to 1.3 or both sigmas are below 0.1 ps, and undecided otherwise; undecided sigmas are counted and listed. The sigma diff runs in the release job on 100 against 200 samples, not in CI.
     - ``diff::tests::the_f_interval_matches_mpmath`` (8.885389 for 7 and 7, and an interval at 100 against 200 samples from mpmath), ``diff::tests::eight_against_eight_is_never_stable`` (200 pairs of drawn values: none stable; a pair is moved only where its ratio lies past 2.98, which the 99 percent interval allows about once in a hundred, so "every sigma undecided" holds only up to that share), ``diff::tests::sigma_classes_at_each_edge``
   * - E5
     - ``set_timing_derate -early 0.95 -late 1.05`` as one command stops OpenSTA 3.1.0 with "only one of -early and -late can be specified", so neither the CRPR check nor the derate-swap fault's catch would run. With the kit's library, whose pins carry capacitance ranges, a credit remains with no derate at all.
     - high
     - sta/crpr.tcl sets the derate with two commands. The credit is compared with codrift's late minus early rising arrival at the gate's GCLK, with setup and hold not derated. codrift's timing refuses a library that holds a capacitance range, and every committed sample is held to hold none.
     - ``codrift derate`` in CI (step derate); ``timing::no_committed_sample_holds_a_capacitance_range``, ``timing::a_missing_cell_arc_or_a_garbled_library_fails_naming_it`` (a range refused); the derate_swap fault; run kitcrpr (5.46 ps of credit with the kit's library and no derate, doc/results.md, Timed paths)
   * - F1
     - Found in the fifth round: the LVF sub-grid took the corners of every constraint table, and run mc_corners sampled sg13g2_lgcp_1 there with decks of 157 to 247 s against 14 s at the default points, so the release's Monte Carlo would grow past a million seconds and its slowest decks past the 3600 s limit on work.
     - high
     - LVF tables for delays and slews only, on the 16-point sub-grid; constraint sigma stays at its one sampled point. Not built yet: it stands on signoff/pending as next:lvf.
     - none yet; the row of next:lvf in signoff/pending
   * - F2
     - Found in the fifth round: only sg13g2_sdfbbp_1 and sg13g2_dfrbp_2 clock a value in, so a floor guard on the CI cells never sees the initial-condition cut; ``codrift check`` built its decks with the same job, so it would inherit a wrong stored state; the step study never covered the two flops.
     - high
     - Each cut is measured on the cells it acts on (doc/results.md, Deck cost). ``codrift check`` and ``codrift mc`` keep the clocked prelude and the uniform step. Storage nodes set to the rails moved points by up to 25.4 ps, so a state deck now reads every internal net of the clocked prelude once per edge and the search decks start from that state. The step study ran again on both flops.
     - ``initial_state::every_arc_kind_of_sg13g2_dfrbp_2_starts_from_its_prelude_state``, ``initial_state::every_arc_kind_of_sg13g2_sdfbbp_1_starts_from_its_prelude_state``, ``initial_state::agreement_holds_to_0_05_ps_either_way``, ``check::tests::a_screened_state_that_sets_a_one_third_point_is_found``, ``mc_decks::a_sample_delay_matches_a_plain_deck_of_its_seed``; runs cut12_dfrbp, cut12_sdfbbp, cut1b_dfrbp, cut1b_sdfbbp and step_flops (doc/results.md, Deck cost and Time step)
   * - F3
     - Found in the fifth round: counted from the two measured cuts, the characterisation fell to about 0.65 of release9, and the uncut check added about 65 minutes, so a 150-minute budget could not hold.
     - high
     - The budget is 180 minutes for characterisation, check, signoff and stamps, with the characterisation at 40 percent of release9. The release job times each step into build/release-steps.md, and a miss stands as budget:release with the step that costs most.
     - run release14: 138.4 minutes up to the stamps, the characterisation 44630 s of ngspice, 34.5 percent of release9's, so no budget:release row stands (doc/results.md, Release job)
   * - F4
     - Found in the fifth round: the stamp does not cover src/mc.rs, src/stats.rs, the seed or the sample count, so a sign error in a mean shift would change every LVF group of a stamped sample while its stamp still matched.
     - high
     - Libraries with LVF are never stamped samples; each is its own run's output, and its manifest names the seed, the sample count and the digests of the Monte Carlo and statistics source. Not built yet: it stands on signoff/pending as next:lvf.
     - none yet; the row of next:lvf in signoff/pending
   * - F5
     - Found in the fifth round: a corner's search was to start from the mos_tt value at the point, but a point that only the corner refines has none, steady checks and pulse widths have no reference delay to scale by, and a direction proof between two separately refined runs leaves points on one side only.
     - high
     - The start is the mos_tt table interpolated at the point, scaled by the ratio of the cell's clock-to-output delays at the two corners; the direction proof runs on ``codrift corners`` runs with ``--require-all``. Not built yet: it stands on signoff/pending as next:corners.
     - none yet; the row of next:corners in signoff/pending
