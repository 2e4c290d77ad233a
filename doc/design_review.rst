Design review
=============

Before design work, the plan went to reviewers who had no part in it and saw only the requirements and the plan. Each finding below came with a failing case worked through the plan. A second set of cases, found by reading the plan and the specification, was taken along with the first characterisation work. The table keeps the result and the test or run that covers each finding. A finding whose part is not built yet points at its row in signoff/pending.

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
     - doc/results.md (minutes and probe counts of the CI run)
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
     - not built yet: ``study:diff`` in signoff/pending
   * - R6
     - At a hold of -102.6 ps with a sigma of 3 ps, (mu ± 3 sigma) / mu gives a "late" factor below one.
     - medium
     - Ratios are reported for delays and slews only, and constraints get mu ± 3 sigma in ps.
     - not built yet: ``study:mc`` in signoff/pending
   * - R7
     - With equal seeds the F test passes sigma ratios from 0.770 to 1.301, so a move from 1.00 to 1.25 ps is called stable.
     - medium
     - Paired runs are judged by a bootstrap interval of the sigma ratio, and the F test serves only for independent seeds.
     - not built yet: ``study:diff`` in signoff/pending
   * - R8
     - OpenSTA keeps delays in 32-bit floats, so a CRPR credit compared at 6 digits fails by chance.
     - low
     - Both sides print 9 decimals in ns, and the credit must agree within 1e-6 ns and the slack within 1e-5 ns.
     - not built yet: ``proof:crpr`` in signoff/pending
   * - S1
     - CI judges only the CI sample, so slgcp_1, dllrq_1 and sdfbbp_1 and most sigmas could be released without a check.
     - high
     - A release job must run signoff and every proof, sigma included, on all cells and arcs it writes, and any failure or missing result blocks the release.
     - not built yet: ``release:all_cells`` in signoff/pending
   * - S2
     - The only proof between constraint points sat in the last interval, where slews are slowest and 5 percent is widest, so a 4 ps miss at the fast slews could ship.
     - medium
     - ``codrift check`` runs a direct search at the one-third point of every cell of the kit's grid and of every cell on the written grid's diagonal, so every refined interval of either axis, the sharpest included, is tested once, held to 5 percent or 2 ps, whichever is larger. Every cell of a refined 13x13 table would cost about 1150 searches a CI run, which the budget cannot hold.
     - ``codrift check`` in CI, ``check::tests::one_third_points_sit_inside_every_cell``, ``check::tests::diagonal_visits_every_interval_of_both_axes``
