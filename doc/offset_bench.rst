=====================================
latch_sa offset bench record
=====================================

1 Purpose
=========

The offset bench (row 2, and the own row systematic_offset with mismatch off) finds, for one mismatch sample, the bitline differential v(BL) - v(BLB) at SAE 50 % at which the latch's decision flips. Until this record it bisected that differential in 13 transients of 2.25 ns each. This record gives the search that replaced the bisection, and holds it to the bisection on the same samples of the extracted netlist.

2 Method
========

The measured quantity is unchanged. The precharge is released at 1.0 ns, the cell current develops the differential for 200 ps, and SAE rises at 1.15 ns. The decision is the sign of v(OUT) - v(OUTB) 1000 ps after SAE 50 %, and OUT wins above the flip. The differential of each transient is set by altering the cell current, never by a reset, so every transient of a sample sees the same mismatch draw.

Early end
   A transient ends once one output is above 3/4 VDD and the other below 1/4 VDD (two ngspice stop conditions), and otherwise 1000 ps after SAE 50 %. The latch can't turn back from that separation, and its decision is the separation's sign at the end.

Flip search
   The first two transients take the nominal differential (about -82 mV at tt) and +100 mV. When both decide alike, one more takes -VDD/2 or +VDD/2, and a run that still decides alike fails with "the decision never flips". The flip is then bracketed by decisions alone. Each transient records v(S) - v(SB) at nine reads from 50 ps to 700 ps after SAE 50 %. The next differential is the secant through the node differentials of the two transients nearest the flip (the one that ran longest, then the one with the smaller output separation), at the latest read where both lie below 0.45 VDD and differ. A secant outside the bracket is replaced by the secant through the two ends of the bracket, and that by regula falsi on the ends' proxies (output separation over VDD/2, or the exponential of the time saved by an early end over 150 ps). The middle of the bracket (bisection) is taken when none of these lies inside, or when the bracket has not halved in two transients. A differential lies at least 0.1 mV inside the bracket.

Result
   The search ends when the bracket is 0.2 mV wide or less, and offset_mv is its middle, as the bisection's was. The middle halves the bracket at least every third transient, so the bench stops with an error after 45 transients, above the 42 that the widest bracket (VDD/2 + 100 mV at 1.98 V) can take.

The latch nodes are read by their names in the extracted netlist (xdut.s and xdut.sb, the S and SB nets of the latch_sa topology). A netlist without them fails the bench by name rather than placing its transients blind.

The flip search is tested in tests/test_offset_search.py on a curve recorded by tests/cases/offset_curve/record.py at tt on the committed schematic, with the bench's one-run section replaced by an interpolation of that curve: a flip inside the first bracket, one above it and one below it that need the widened range, a curve that never flips, a curve that is not monotonic near the flip, on which the middle takes over and the result still lies within 0.1 mV of the flip, a step curve, and the error after the count of transients.

3 Comparison with the bisection
===============================

Both benches ran all 630 samples of row 2 (30 a corner, signoff's seeds 1 to 30) through ``signoff sim signoff/latch_sa.toml offset --samples 30 -j 8`` on the extraction of the committed layout: the bisection at commit c3f2771, and the search at the commit that brought this record. The table gives, at each corner, the largest difference of offset_mv between the two on the same sample, the mean and largest count of transients of the search, and the sigma of row 2 from each. Every sample agrees within 0.18 mV, inside the 0.3 mV that the comparison holds it to, and no sigma moves by more than 0.02 mV. Row 2's worst corner stays ss_lv_cold, at 9.49 mV against 9.47 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest difference (mV)
     - Transients, mean
     - Transients, most
     - Sigma, bisection (mV)
     - Sigma, search (mV)
   * - tt
     - 0.18
     - 6.17
     - 7
     - 8.77
     - 8.78
   * - tt_lv_cold
     - 0.14
     - 6.57
     - 8
     - 9.06
     - 9.05
   * - tt_lv_hot
     - 0.13
     - 6.40
     - 7
     - 9.22
     - 9.22
   * - tt_hv_cold
     - 0.13
     - 6.60
     - 8
     - 8.48
     - 8.49
   * - tt_hv_hot
     - 0.14
     - 6.30
     - 8
     - 8.89
     - 8.89
   * - ss_lv_cold
     - 0.15
     - 6.33
     - 8
     - 9.47
     - 9.49
   * - ss_lv_hot
     - 0.13
     - 6.30
     - 7
     - 9.45
     - 9.45
   * - ss_hv_cold
     - 0.13
     - 6.53
     - 7
     - 8.75
     - 8.76
   * - ss_hv_hot
     - 0.12
     - 6.37
     - 7
     - 9.08
     - 9.08
   * - ff_lv_cold
     - 0.12
     - 6.70
     - 8
     - 8.66
     - 8.67
   * - ff_lv_hot
     - 0.15
     - 6.60
     - 8
     - 9.01
     - 9.00
   * - ff_hv_cold
     - 0.13
     - 6.60
     - 7
     - 8.24
     - 8.24
   * - ff_hv_hot
     - 0.14
     - 6.23
     - 8
     - 8.69
     - 8.69
   * - sf_lv_cold
     - 0.11
     - 6.27
     - 8
     - 9.38
     - 9.39
   * - sf_lv_hot
     - 0.14
     - 6.43
     - 7
     - 9.39
     - 9.38
   * - sf_hv_cold
     - 0.11
     - 6.63
     - 7
     - 8.58
     - 8.58
   * - sf_hv_hot
     - 0.12
     - 6.13
     - 8
     - 8.97
     - 8.95
   * - fs_lv_cold
     - 0.12
     - 6.57
     - 8
     - 8.80
     - 8.80
   * - fs_lv_hot
     - 0.17
     - 6.37
     - 7
     - 9.12
     - 9.13
   * - fs_hv_cold
     - 0.13
     - 6.57
     - 8
     - 8.42
     - 8.42
   * - fs_hv_hot
     - 0.14
     - 6.33
     - 8
     - 8.87
     - 8.88

4 Cost
======

One ngspice run of the bench loads the kit's models and the netlist once, and then runs its transients; each transient spends about 0.1 s in the quiet 1 ns of precharge before the differential develops. The CPU time is user plus system time of the same ``signoff sim`` runs, on this machine, with one ngspice thread a run.

.. list-table::
   :header-rows: 1

   * - Run
     - Bisection
     - Search
   * - 630 samples of every corner, 8 jobs
     - 1247 CPU s, 1.98 CPU s a sample
     - 624 CPU s, 0.99 CPU s a sample
   * - 30 samples at tt, 1 job
     - 59.3 CPU s, 1.98 CPU s a sample
     - 31.4 CPU s, 1.05 CPU s a sample

On the deck of sample 1 at tt, ngspice alone took 0.25 CPU s to load and run an operating point, 0.78 s with ten transients to 1.0 ns, and 1.20 s with ten of 2.25 ns (the least of three runs each). Loading thus costs 0.25 s a sample, and the quiet precharge 0.053 s a transient, or about 0.33 s of a sample's 6.2 transients: together more than half of what the search costs. The bench keeps the precharge as it is, so that the offset stays referred to the differential at SAE 50 %.

5 CI cost
=========

The table gives user plus system time on this machine, from ``/usr/bin/time`` around each command, with an empty HOME. The signoff rows ran ``signoff run signoff/latch_sa.toml`` with and without ``--only spec`` in the built tree of the clean-clone CI run of commit ce0bd73, once with the bisection bench and configuration of commit c3f2771 put back, and once as committed. The faults row is the whole run less the spec group, so it holds drc, lvs and pex as well (under 10 s of wall time together). The CI rows are whole ``bash .ci/run`` runs on clean clones: commit c3f2771 on all 8 cores (it ended SIGNOFF FAIL, because the column's locked limits were not yet copied), commit ce0bd73 on cores 2 to 7, and at the same time commit ce0bd73 held to cores 0 and 1 with ``taskset -c 0,1``.

.. list-table::
   :header-rows: 1

   * - Part
     - Before (CPU min)
     - After (CPU min)
   * - signoff's spec group
     - 31.2
     - 20.6
   * - signoff's faults, with drc, lvs and pex
     - 10.8
     - 11.3
   * - whole signoff run
     - 42.0
     - 31.9
   * - whole CI
     - 50.2 (599 s on 8 cores)
     - 34.9 (521 s on 6 cores), 31.8 (1039 s on 2 cores)

signoff on this machine already writes ``set num_threads=1`` first in the init file of every run it makes, so the thread count of the configuration changes no figure here; it holds the count where a signoff that does not write it would run two threads. The saving is the offset bench's: 630 samples and 21 runs of the symmetry deck at about 1 CPU s each less.
