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
     - The shift is gamma times the full-stress shift. Equations 1 and 2 only calibrate the lifetime.
     - Not built yet: pending row lacsa:aging_model (unit test of 50 % duty at 15.0 mV and 7.5 mV), rows 6a and 6b.
   * - R2
     - Mdown at a quarter width decides wrong, and a delay measure that finds no crossing voids the run.
     - high
     - Delay on the output that the data must switch, 1000 ps printed on no crossing. Sensing voltage per polarity reads negative on a wrong decision. Offset bisection widens to VDD/2 and fails the run if the decision never flips.
     - tests/test_benches.py (wrong decision reads 1000 ps and a negative ratio, a latch that never flips fails the offset run). The Mdown fault is pending (lacsa:fault_mdown_quarter_width).
   * - R3
     - Net enable-pin charge over a cycle is zero, so about 25 fJ at 1.98 V is lost.
     - medium
     - Each enable pin is counted on its rising edge only.
     - tests/test_benches.py: a capacitor-only latch gives VDD^2 (10 fF + 4 fF) within 5 %.
   * - R4
     - The mean of 30 mismatch samples is too noisy to hold the systematic offset within 2 mV.
     - medium
     - The systematic offset is measured with mismatch off, by one bisection at every corner.
     - Own row systematic_offset of the signoff configuration.
   * - R5
     - Mtop drain opened does not slow the latch, so spec:delay cannot catch it.
     - medium
     - A restoration row holds the winning node at 0.9 VDD at the sensing time. S and SB are labelled in the top cell.
     - Own row restoration (unmet, pending). The Mtop fault is pending (lacsa:fault_mtop_drain_open).
   * - R6
     - A sizing at 16 to 17 mV true sigma passes a few fixed samples by chance.
     - high
     - The search judges offset from LUT sigmas, and a 30-sample run with other seeds must read at most 11.7 mV before a sizing is committed.
     - Not built yet: pending rows lacsa:search and lacsa:monte_carlo. The hand sizing read 9.5 mV at tt with seeds 1001 to 1030 on the schematic.
   * - R7
     - Constant-data aging mixes the polarities, so row 6 or 6c misjudges a correct design.
     - high
     - Row 6 is the largest per-polarity increase. Row 6c is the least increase of the worse polarity. The fresh polarity skew is held within 2 %.
     - Own row polarity_skew. The aged bench is pending (lacsa:aged_bench).
   * - R8
     - Output PMOS at L 0.15 um leaks 206 nA at ff and 125 C.
     - high
     - Every PMOS that is off across VDD has L of at least 0.2 um.
     - Row 5 after extraction (leak bench).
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
     - Did not hold for this bench. The bisection changes only the cell current with alter and never resets. The kit's delvto of Mdown was identical at all 13 transients of one sample and differed between two seeds.
     - tests/test_benches.py (one latch through its bisection).
   * - C2
     - Row 6 depends on an SAE duty that the plan never sets, so the aged increase can differ by nine times.
     - Not built yet.
     - The rule (fixed SAE duty and period, a workload with SAE high almost all the time, a run with the full 30 mV and 15 mV on every device) is in pending row lacsa:aged_bench.
   * - C3
     - With no equaliser, a read of opposite data after a short precharge sees the previous decision on its bitline.
     - Held. With 0.5 ns of precharge after SAE falls the second read decided wrong at ss, sf, fs and tt. With 1.5 ns the bitline residual was at most 1.53 mV (sf_lv_cold) and with 2.0 ns at most 0.06 mV.
     - The minimum precharge time after SAE falls is 2.0 ns, with the bench's precharge device. Own rows history and history_decisions run two reads of opposite data at that time at every corner.
   * - C4
     - Outputs both return low after SAE falls, so a model that holds the last decision is wrong.
     - Not built yet.
     - The rule (outputs complementary only while SAE is high after sensing, both low after SAE falls, a whole cycle checked against ngspice) is in pending row lacsa:views.
