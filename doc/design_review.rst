=====================================
latch_sa design review
=====================================

1 Scope
=======

The plan of latch_sa (the lacsa architecture) was reviewed before design work by reviewers who had no part in it. They worked concrete cases through it and reported faults that they could show. A second reading of the plan added cases C1 to C4. No limit of the specification was eased for any of them.

2 Findings of the first review
==============================

The table below gives each finding, the fix that was taken and the test or run that covers it. A finding whose test belongs to a later part names the pending row that holds it.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 27 26

   * - No
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - Aging weight from equations 1 and 2 applied cycle by cycle depends on the workload length, so row 6 reads about 0 %.
     - high
     - The shift is gamma times the full-stress shift. Equation 1 calibrates the lifetime and takes every shift at its age, and equation 2 enters no row (finding G3).
     - tests/test_aging_model.py (test_half_duty_gives_half_the_full_shift: 15.0 mV and 7.5 mV at 50 % duty, equal for 10 and 1,000 cycles). Rows 6a and 6b at the ten 1.62 V corners.
   * - R2
     - Mdown at a quarter width decides wrong, and a delay measure that finds no crossing voids the run.
     - high
     - Delay on the output that the data must switch, 1000 ps printed on no crossing. Sensing voltage per polarity reads negative on a wrong decision. The offset bench's flip search widens to VDD/2 and fails the run if the decision never flips.
     - tests/test_benches.py (wrong decision reads 1000 ps and a negative ratio, a latch that never flips fails the offset run). Fault entries mdown_quarter_width_delay, mdown_quarter_width_vsense and mdown_quarter_width_offset of the signoff configuration: with Mdown at a quarter width the delay reads the 1000 ps window, the sensing voltage about -1 VDD and the systematic offset 176 mV to 326 mV at every corner.
   * - R3
     - Net enable-pin charge over a cycle is zero, so about 25 fJ at 1.98 V is lost.
     - medium
     - Each enable pin is counted on its rising edge only.
     - tests/test_benches.py: a capacitor-only latch gives VDD^2 (10 fF + 4 fF) within 5 %.
   * - R4
     - The mean of 30 mismatch samples is too noisy to hold the systematic offset within 2 mV.
     - medium
     - The systematic offset is measured with mismatch off, by one flip search of the offset bench at every corner.
     - Own row systematic_offset of the signoff configuration.
   * - R5
     - Mtop drain opened does not slow the latch, so spec:delay cannot catch it.
     - medium
     - A restoration row holds the winning node at 0.9 VDD at the sensing time. S and SB are labelled in the top cell.
     - Fault entry mtop_drain_open_lvs. The restoration row itself is out of reach with the present floorplan (0.743 VDD at worst), so entry mtop_drain_open_restoration can catch nothing yet (0.565 VDD to 0.676 VDD with the fault) and is pending, as is mtop_drain_open_delay, whose delay falls by about 1 %.
   * - R6
     - A sizing at 16 to 17 mV true sigma passes a few fixed samples by chance.
     - high
     - The search judges offset from LUT sigmas, and a 30-sample run with other seeds must read at most 11.7 mV before a sizing is committed.
     - The sizing search holds the offset estimate of the tables to row 2 with 15 % margin (tests/test_offset.py compares its pull-down weight with a second simulation). ``make offset-check`` and ``make offset-500`` run 30 and 500 samples a corner with own seeds. The hand sizing reads 12.61 mV at ss_lv_cold in ``make offset-check``, over the 11.7 mV bound (pending row lacsa:offset_check).
   * - R7
     - Constant-data aging mixes the polarities, so row 6 or 6c misjudges a correct design.
     - high
     - Row 6 is the largest per-polarity increase. Row 6c is the least increase of the worse polarity. The fresh polarity skew is held within 2 %.
     - tests/test_aging_bench.py (the row 6 and row 6c picks with unequal polarities and runs in both orders, and a fresh skew of 8 % that reads negative). Rows 6 and 6c at the ten 1.62 V corners, and own row polarity_skew.
   * - R8
     - Output PMOS at L 0.15 um leaks 206 nA at ff and 125 C.
     - high
     - Every PMOS that is off across VDD has L of at least 0.2 um, except the pass pair at 0.18 um. The pass pair was shortened after extraction because its on-resistance sets how far S lags the bitline, and that lag raised the offset sigma. Its off current at 0.18 um was measured instead of assumed.
     - Row 5 after extraction (leak bench): 13.1 nA at ff_hv_hot.
   * - R9
     - A dummy at the end of the pass-pair row is a real device between a signal and a rail.
     - low
     - Diffusion break and dummy poly over field on that row.
     - signoff lvs.
   * - R10
     - The mirrored floorplan with its guard ring is wider than 2.4 um.
     - low
     - None. The width row is a stretch row and gates nothing.
     - Printed by signoff.
   * - R11
     - Nine fault entries need about 57 CPU minutes.
     - low
     - Budget recounted.
     - CI wall time of every landing.
   * - R12
     - An operating point at SAE high with equal bitlines finds the metastable point, 115 uA.
     - medium
     - The held states are set by nodeset, and the leak bench fails the run when a held state is not decided.
     - tests/test_benches.py: the leak bench without nodeset fails.

3 Cases of the second reading
=============================

The cases below were each run in the shortest simulation that shows them, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 34 30 31

   * - No
     - Case
     - Result
     - Fix and cover
   * - C1
     - A reset between bisection steps redraws the kit's agauss mismatch, so each step tests another latch and row 2 reads low.
     - Did not hold for this bench. The flip search changes only the cell current with alter and never resets. The kit's delvto of Mdown was identical at all 13 transients of one sample of the bisection that the search replaced, and is now read at every transient of the search and differs between two seeds.
     - tests/test_benches.py (one latch through its flip search).
   * - C2
     - Row 6 depends on an SAE duty that the plan never sets, so the aged increase can differ by nine times.
     - Held. With balanced data on the schematic at ss_lv_cold, the increase was 1.3 % at an SAE duty of 37 % and 2.6 % at 90 %, and 5.4 % with every device fully stressed (``python -m lacsa.aging --netlist cells/latch_sa.spice --corner ss_lv_cold``).
     - The read cycle (3.5 ns, SAE high 1.3 ns) and the hold cycle (22 ns, SAE high 19.8 ns) are fixed in datasheet section 8.2. Row 6 takes the largest increase over those workloads and the full-stress run.
   * - C3
     - With no equaliser, a read of opposite data after a short precharge sees the previous decision on its bitline.
     - Held. With 0.5 ns of precharge after SAE falls the second read decided wrong at ss, sf, fs and tt. With 1.5 ns the bitline residual was at most 1.53 mV (sf_lv_cold) and with 2.0 ns at most 0.06 mV.
     - The minimum precharge time after SAE falls is 2.0 ns, with the bench's precharge device. Own rows history and history_decisions run two reads of opposite data at that time at every corner.
   * - C4
     - The winning output stays high after SAE falls until its latch node is recharged, so a model that holds the last decision or drops both outputs with SAE is wrong.
     - Not built yet.
     - Pending row lacsa:views.

4 Cases found after extraction
==============================

The cases below appeared when the hand sizing was first simulated on its extracted netlist. Each was found by a run and is covered by a row of the signoff configuration.

.. list-table::
   :header-rows: 1
   :widths: 5 34 30 31

   * - No
     - Case
     - Result
     - Fix and cover
   * - E1
     - While SAE is low, S follows the ramping bitline through the pass device with a lag of its on-resistance times the node capacitance, so the latch sees only part of the 100 mV when SAE rises and the pull-down pair's mismatch weighs more.
     - Held. A 10 mV shift of Mdown's threshold moved the offset by 13 mV on the schematic and by 15.6 mV after extraction, and the offset sigma rose from 10.3 mV to 17.7 mV with the same seeds.
     - A stronger, shorter pass pair (1.5 um by 0.18 um) and a weaker pull-up pair (0.6 um). Row 2.
   * - E2
     - The latch turns a small capacitance difference between S and SB into systematic offset, about 1 mV for 6 aF to SAE or 17 aF to BOT.
     - Held. A compact floorplan with the S and SB crossings at different heights gave 9.9 mV with mismatch off, so the mirrored floorplan was kept.
     - Mirrored floorplan, minimum-width crossing tracks and a met2 tab that balances the remaining coupling. Own row systematic_offset at every corner (0.49 mV at worst).
   * - E3
     - Extraction of capacitance alone hides the resistance of the poly and li gate straps.
     - Held. Sensing delay rose by 8 % to 11 % with wire resistance extracted.
     - The cell is signed off with resistance and capacitance extracted. Row 1.
   * - E4
     - Magic's extraction here is nominal, so no run covers wiring at its extreme against the transistor corners.
     - Held for row 4. With the extracted wiring at +15 % capacitance and +20 % resistance, a run outside signoff read 150.6 fJ at fs_hv_hot.
     - Not fixed. Pending row lacsa:crossings.

5 Cases found in the review of the first block
==============================================

The cases below were found by trying the tool as a new user would, reading its code and tests and probing its benches. Each is now a test in tests/ or a row of the signoff configuration.

.. list-table::
   :header-rows: 1
   :widths: 5 34 30 31

   * - No
     - Case
     - Result
     - Fix and cover
   * - T1
     - The template wrote W and L with two decimals, so a length of 0.175 um reached the schematic as 0.17 um while the layout drew 0.175 um.
     - Held.
     - Sizes are written as their grid value with three decimals. tests/test_netlist.py holds the rendered line of w = 0.425 and l = 0.155 to its literal text.
   * - T2
     - A sizing with a missing or unknown device, a boolean or non-finite size, another cell or unit, a width of 1e6 um or a method of two lines was accepted or failed with a traceback. The 1e6 um width wrote an 836 MB GDS, and a second method line became a live SPICE line.
     - Held.
     - The sizing is checked against its topology and the tool's range of 0.42 um to 5 um by 0.15 um to 1 um before anything is written. tests/test_sizing.py and tests/test_command.py hold each case, and each bound just inside and just past.
   * - T3
     - The guard ring check passed a ring shorted to VDD and a layout with no n-well, and its real-layout test turned a failed check into an expected failure.
     - Held. With the ring removed, the test suite stayed green.
     - The ring must be on VSS alone and each n-well tie on VDD alone, and PMOS diffusion outside every n-well fails. tests/test_guard_ring.py builds and checks the real layout with no expected failure.
   * - T4
     - The offset bench was never compared with a known offset.
     - A DC source of +5 mV and -5 mV in series with BL read +5.96 mV and -5.76 mV at tt on the schematic, because offset_mv is referred to the bitline differential at SAE 50 %, which still ramps there. The sign is right.
     - The sign and a gain of 1.1 to 1.25 are tests. The case asking for 0.3 mV stays as a listed miss and pending row lacsa:offset_static_source. Row 2 keeps the larger, ramp-referred figure.
   * - T5
     - The worse-polarity and worse-state picks of the sense and leak benches were never run with unequal sides, and a polarity trimmed to 130 mV would pass unseen.
     - Held for the trim. The picks were right.
     - Test latches with a load or a leak on one output only, in both orders, and with Mtop's drain opened. The sense bench prints the larger trim error, held to 1 mV by own row dvbl_trim at every corner.
   * - T6
     - The runner stopped ngspice after 600 s of wall time, so a loaded machine could decide a result.
     - Held.
     - The time-out is removed, and every analysis ends on its own counted steps. tests/test_spice.py.
   * - T7
     - The history bench had no test of its own.
     - At tt, 1.62 V and -40 C on the schematic, 2.0 ns of precharge left 0.0012 mV and both reads right, and 0.5 ns left 116.6 mV and a wrong read.
     - tests/test_benches.py runs both.

6 Findings of the review of the tables, estimate and aging work
===============================================================

The landed aging and prediction code was read and probed a second time, and the full-stress increase was simulated with an independent deck, which agreed with the aged bench (5.98 % against 5.43 % at ss, 1.62 V and -40 C on the schematic). The findings below are in what the checks read, report and plant. Each row names the case that failed before its fix and the test or run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 27 26

   * - No
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Fault predicted_delay_doubled doubled the delay before equation 4 took its phase shares, so the shares summed to 0.5 and the aged error also left 35 % (51.1 % at tt). With the fresh comparison broken the entry would still have passed.
     - high
     - The patch doubles only the stored delay of each polarity, after the shares are taken. The miss line of the prediction check names the figure that missed, and each fault entry's text matches only its own figure (fresh delay or aged increase).
     - tests/test_predict.py applies each patch to a copy and runs the check at tt. With predicted_delay_doubled the fresh error reads 105.9 % and the aged error 4.2 %, and the line names the fresh delay alone. With equation_4_doubled the aged error reads 91.7 % and the fresh error 3.0 %, and the line names the aged increase alone. Fault entries predicted_delay_doubled and equation_4_doubled of the signoff configuration.
   * - G2
     - Rows 6a and 6b printed the model's constants, so a copy that scaled every applied workload shift by 0.1 passed the aged bench and every aging test, and chi_swapped tripped only a constant.
     - high
     - Every gate source's value is printed by ngspice after its alter, in every run and in both instances, and the run fails when a value differs from what was set or is missing. Rows 6a and 6b read the full-stress run's values, and fail when the sources of one type disagree. The shifts of MoutN under constant zeros and of Mtop under the hold workload are own rows at ss_lv_cold (15.0 mV and 27.0 mV, each within 0.5 mV).
     - tests/test_aging_bench.py: a source that holds another value, a source that was not printed, and an alter sent to a source that is not in the circuit each fail. Rows 6a and 6b follow the full-stress run, not the model. Fault entry applied_shift_tenth plants the 0.1 scale on a copy and must fail own row applied_shift_moutn. Fault entry chi_swapped now trips row 6b on the value that ngspice held.
   * - G3
     - The lifetime option changed no figure (1, 10 and 30 years printed the same tables), and the datasheet said that equations 1 and 2 set the calibration.
     - medium
     - The option is now ``--age`` (years, more than 0 and at most the 10-year lifetime, which is the default). Each shift is taken at that age through equation 1. Datasheet section 8.1 says what is applied, and that equation 2 enters no row.
     - tests/test_aging_model.py: an age of 10/64 years halves every shift. tests/test_aging_bench.py: the same age halves the most aged devices' shifts that ngspice holds, and ages of 0, below 0, past 10 years or not a number fail.
   * - G4
     - The aged bench's equation 4 column was equation 4 plus the aged offset. Under constant data at ss_lv_cold on the schematic, equation 4 alone reads 2.50 % against ngspice's 4.27 %.
     - medium
     - Equation 4, the aged offset and their sum are printed as separate columns and figures.
     - tests/test_aging_bench.py (the sum of the two printed parts equals the estimate). Datasheet section 8.4.
   * - G5
     - The estimate of the aged increase was held after extraction only at the ten 1.62 V corners.
     - medium
     - Own row prediction_workloads holds at all 21 corners. Rows 6 to 6c and aged_vsense stay at 1.62 V.
     - Own row prediction_workloads of the signoff configuration, 21 corners in the CI run of commit e6faabd (worst 16.3 % at ff_hv_hot).
   * - G6
     - A polarity that never switched fresh read 1000 ps in both runs, so row 6c read 0 and passed at that corner.
     - medium
     - The aged bench and the prediction check fail a corner at which a polarity's fresh delay reaches the bench's window, naming the polarity.
     - tests/test_aging_bench.py: a latch with 100 ohm from OUTB (or OUT) to VSS fails the aged bench and names polarity a (or b). The window pick is tested just inside and at the window for each polarity.
   * - G7
     - Row 3 is taken at the fresh delay + 100 ps, as the reference fixes its sensing time for an aged circuit, but no row held the aged circuit to it.
     - medium
     - The aged bench prints vsense_ratio, the least over the workloads and the full-stress run of the worse polarity's sensing voltage at its fresh delay + 100 ps, over VDD. It is locked row aged_vsense at the ten 1.62 V corners.
     - Row aged_vsense. tests/test_aging_bench.py holds the fresh cycle of the aged session to the sense bench's vsense_ratio within 0.01 at tt on the schematic, and the least pick in both orders.
   * - G8
     - On sizings inside the search's ranges but far from the committed one, the estimate read up to about 17 % short on the fresh delay and 40 % on the aged increase.
     - medium
     - Twelve sizings drawn across the search's ranges with a fixed seed are committed, and ``make predict-space`` holds the estimate to ngspice on each at tt, ss_lv_hot and ff_hv_cold on the schematic, outside CI.
     - ``make predict-space``. Datasheet section 7 gives its table and each miss with its cause.
   * - G9
     - Other mismatch draws read well above signoff's 30 samples (11.9 mV of 500 samples at ss_lv_cold against 9.47 mV).
     - medium
     - The datasheet gives the other draws in section 6, and the search's offset estimate is judged against the 500-sample figures.
     - ``make offset-500`` and ``make offset-check``, and the runs of datasheet section 6.

7 Findings of the review of the sizing search
=============================================

The first search (a seeded TPE over 14 linear widths and lengths, holding nine rows with one 15 % margin) found no feasible trial in 150 trials, seeded or not, and with restoration held or released. Its code and trial records were read again against the hand sizing, which holds every row at zero margin. The findings below put most of that result on the search. The two-stage search of datasheet section 10 is the fix, and the table gives the test or run that covers each finding. The tests named are in tests/test_search.py and tests/test_search_study.py unless another file is named.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 27 26

   * - No
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - Restoration, out of reach in three recorded attempts, was held in every run, and its unscaled constraint weighed about ten times the others in the sum by which TPE ranked infeasible trials.
     - high
     - Restoration is measured and written for every trial and not held. Every held row's margin is scaled to its own limit, and a trial is ranked by its least slack, not by a sum.
     - test_restoration_is_reported_and_not_held, test_restoration_is_never_held, test_least_slack_of_unequal_rows_is_the_least_in_both_orders, test_trials_file_holds_the_margin_of_every_row_and_none_for_a_failed_trial. The latch_sa sizing search record gives the winning node of every known point of each run (sections 2 to 4), read from the runs' trials.csv.
   * - S2
     - One 15 % margin on every row. The wiring and load take about 53 fJ of row 4 at fs_hv_hot, so 127.5 fJ was out of reach, while offset was held at 12.75 mV.
     - high
     - Margins of their own: delay, sensing voltage and aged sensing voltage 10 %, energy 5 %, leakage 50 %, aged increase 20 %, offset estimate times its calibration at most 13.5 mV.
     - test_row_holds_just_inside_its_edge_and_misses_just_outside (every held row, a maximum and a minimum among them), test_margin_is_the_distance_inside_the_limit_over_the_limit. ``make offset-500`` and ``make offset-check`` on the committed sizing (datasheet section 9).
   * - S3
     - The hand sizing, feasible at zero margin, could not be enqueued, and no trial of any run came as close to feasibility.
     - high
     - ``--enqueue SIZING``, by default the committed sizing and the hand sizing (sizing/latch_sa.hand.json), each run first on its own extraction.
     - test_enqueue_of_a_missing_file_fails, test_enqueue_of_a_sizing_without_a_device_fails, test_enqueue_of_a_width_off_the_grid_fails, test_enqueue_of_an_unmatched_pair_fails, test_known_points_run_first_in_order_each_on_its_own_centre.
   * - S4
     - The equation seeds had no energy budget (157 fJ to 197 fJ, every one over row 4) and differed in one parameter only.
     - medium
     - A family of five seeds spends 70 % to 90 % of the energy that the load and wiring leave of row 4, each with its pull-down pair sized for the offset bound and its other groups scaled to its share. The plan's 95 % seed sat outside the search's 5 % margin, so the family stops at 90 %.
     - test_fit_energy_spends_at_most_its_share, test_every_seed_of_the_family_keeps_its_energy_share, test_fit_offset_widens_only_the_down_group_to_the_bound. The seeds' figures in ngspice in the latch_sa sizing search record, sections 2 and 6.
   * - S5
     - 14 linear dimensions over ranges of a factor of 12 in width and no trust region, so 150 trials sampled the space too thinly to find the narrow feasible region.
     - medium
     - An estimate stage of 3000 TPE trials on the estimate alone, whose four best go on to ngspice. Widths on a log scale and lengths from a list of six. In the ngspice stage each width stays within a factor of 1.5 of the centre's.
     - test_region_step_outside_its_range_is_refused, test_region_bounds_stay_within_the_step_on_the_grid_and_in_range, test_suggested_sizes_lie_in_the_region_on_the_grid_and_the_lengths. ``make search-benchmark``, run in part (latch_sa sizing search record, section 8), and open in signoff/pending until it runs whole.

The search's redesign was read once more by a reviewer who had no part in it. The findings of that reading on the search are below. Finding A1, on the cost of CI, was covered by the offset bench record and the CI time of every landing.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 27 26

   * - No
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - A2
     - The search priced every trial on the hand sizing's extraction, rescaled, so a trial at 1.5 times the widths kept the old wire lengths while the energy margin was 7.5 fJ.
     - high
     - Every centre of the trust region is drawn and extracted by ``signoff extract``, and its trials run on its extraction resized. A trial that ranks above the centre is run again on its own extraction before it can become the centre, and only a sizing run on its own extraction can be chosen. The floorplan offers no finger choice of the matched groups yet, so the plan's case of a two-finger trial has nothing to test until a layout that draws one lands.
     - test_centre_netlist_is_its_extraction_at_the_trial_sizes, test_sampled_trial_that_beats_the_best_is_rerun_on_its_own_centre_first, test_rerun_that_misses_on_its_own_centre_leaves_the_region_where_it_was, test_chosen_trial_of_a_search_ran_on_its_own_extraction.
   * - A3
     - Row 2 was held at 11.7 mV in the search, the bound of the 30-sample check, which a sizing at that sigma passes at five corners together with probability 0.04.
     - medium
     - The pre-commit check is ``make offset-500`` at 14.2 mV at every corner, with seeds fixed before the search and recorded with the sizing. The search holds the calibrated estimate at 13.5 mV. A sizing that fails the check is given back with ``--refuse`` and held infeasible. ``make offset-check`` still runs on every committed sizing and its misses stay listed.
     - tests/test_monte_carlo.py: test_own_seeds_are_not_signoffs (the Makefile's samples, seeds and limits). tests/test_search_points.py: test_calibrated_offset_estimate_follows_the_500_samples_at_ss_lv_cold. test_refused_sizing_is_infeasible_and_never_the_best.
   * - A4
     - A two-finger group under 0.84 um has fingers under the kit's 0.42 um, which failed DRC only at signoff.
     - medium
     - Two-finger groups start at 0.84 um in the search, and the layout generator refuses a narrower finger before anything is drawn.
     - test_two_finger_group_under_two_least_fingers_is_refused (0.835 um), test_two_finger_group_at_two_least_fingers_is_drawn (0.84 um).
   * - A5
     - Row 6c has a limit of 0, so a margin scaled by its limit divided by zero, and a NaN made the least margin depend on the order of the rows.
     - medium
     - Row 6c is scaled by row 6's 25 %, and a figure that is not a number fails the trial.
     - test_never_faster_row_is_scaled_by_the_aged_delay_limit (-0.1 %, 0 and +0.1 %), test_least_slack_weighs_the_never_faster_row_on_its_scale (both orders), test_margin_of_a_value_that_is_not_a_number_fails.

The case below was found when the first sizing that the search chose was put to the pre-commit check.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 27 26

   * - No
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - P1
     - The search's sizing (pass pair 0.985 um, pull-down pair 2.155/0.25) read 14.69 mV in 500 samples at ss_lv_cold against 14.2 mV, where the calibrated estimate read 13.15 mV. The tables' estimate starts its transient with S and SB on their bitlines, so it read the lag as 1.34 where the bench reads 1.54, and its calibration at the hand sizing (1.028) did not carry to a narrower pass pair (1.149).
     - high
     - The ngspice stage holds the offset sigma from the pairs' sensitivities in the offset bench itself (datasheet section 10.2), calibrated at the last sizing that ``make offset-500`` ran. The refused sizing is given back to the search with ``--refuse``. The estimate stage keeps the tables' estimate.
     - tests/test_sensitivity.py (slopes from the bench's offsets, every finger shifted, a bench without a figure fails). tests/test_search_points.py: test_calibrated_sensitivity_figure_follows_the_500_samples_at_ss_lv_cold. Six sizings in the latch_sa sizing search record, section 5, within 6 % of 500 samples.
