=====================================
latch_sa sizing search record
=====================================

1 Setting
=========

The runs below are of ``python -m lacsa.search`` as the datasheet's section 10 describes it, on this machine (8 cores), with the tables of ``make lut`` and the extraction of the hand sizing from ``make extract``. The offset calibration was 1.0284, from 500 samples of seed 102 at ss_lv_cold on the hand sizing (11.885 mV) against its estimate (11.557 mV). Each figure below was read from the run's trials.csv or estimate.csv. Delay is the worse of ss_lv_cold and ss_lv_hot, energy the worse of ff_hv_hot and fs_hv_hot, offset the calibrated estimate at ss_lv_cold and the winning node the least over the five sense corners.

2 First run
===========

The first run (``python -m lacsa.search --seed 1``, 3000 estimate trials and 60 ngspice trials) enqueued the committed sizing, which was the hand sizing, and found no feasible trial. It took 19 minutes for the estimate stage and 7 minutes for the ngspice stage. Its known points, the equation seeds and the estimate stage's best read as below.

.. list-table::
   :header-rows: 1

   * - Trial
     - Origin
     - Area (um^2)
     - Delay (ps)
     - Energy (fJ)
     - Offset (mV)
     - Winning node (VDD)
     - Least slack
   * - 0
     - hand sizing
     - 42.54
     - 270.9
     - 145.9
     - 11.89
     - 0.743
     - -0.023 (energy)
   * - 1
     - seed 70 %
     - 38.66
     - 318.4
     - 127.4
     - 15.65
     - 0.813
     - -0.161 (delay)
   * - 2
     - seed 75 %
     - 39.93
     - 299.5
     - 132.4
     - 13.39
     - 0.823
     - -0.098 (delay)
   * - 3
     - seed 80 %
     - 41.17
     - 283.6
     - 137.6
     - 13.36
     - 0.828
     - -0.045 (delay)
   * - 4
     - seed 85 %
     - 42.44
     - 274.8
     - 143.2
     - 13.35
     - 0.840
     - -0.016 (delay)
   * - 5
     - seed 90 %
     - 43.49
     - 273.4
     - 146.5
     - 13.24
     - 0.772
     - -0.027 (energy)
   * - 6
     - estimate trial 1963
     - 47.21
     - 341.7
     - 174.4
     - 11.54
     - 0.558
     - -0.239 (delay)
   * - 7
     - estimate trial 1479
     - 47.56
     - 345.1
     - 171.9
     - 11.68
     - 0.584
     - -0.250 (delay)
   * - 8
     - estimate trial 2187
     - 46.84
     - 338.4
     - 168.7
     - 11.78
     - 0.577
     - -0.228 (delay)
   * - 9
     - estimate trial 2588
     - 41.96
     - 325.8
     - 169.1
     - 11.75
     - 0.576
     - -0.186 (delay)

The seeds lie on a front of delay against energy, from 318 ps at 127 fJ to 273 ps at 146 fJ, that passes close to both margins. The 85 % seed misses them by less than 5 ps and 1 fJ. The estimate stage held 1565 of its 3000 trials feasible by the estimate, but its four best read 234 ps and 124 fJ estimated against 326 ps to 345 ps and 169 fJ to 174 fJ in ngspice. All four have a narrow pass pair at a long length (0.42 um to 0.47 um by 0.25 um to 0.35 um), where the estimate is known to read the delay short (datasheet section 7, space-05), because it starts with S and SB on their bitlines and misses the pass pair's lag. Their late decision also adds crowbar current that the energy estimate leaves out. Maximizing the estimate's least slack therefore led the first stage to the place where the estimate is most wrong.

The 50 TPE trials of the first run's trust region, around the 85 % seed, held no trial closer than -0.022. Their lengths were free over the whole list, so a trial could move a length from 0.2 um to 0.5 um or 0.15 um, and 7 of the 50 missed the leakage row by far (an output PMOS at 0.15 um). Lengths in a region are now held to the centre's and its neighbours in the list.

3 Own attempt
=============

Moves from the 85 % seed by reasoning, one group at a time, are recorded in "Sizing, attempt 1". Its probe v4 (the seed with the output PMOS at 1.3 um, the pull-up pair at 0.9 um and Mtop at 1.4 um) holds every row of the search with its margin, at 264.4 ps, 140.8 fJ and 13.34 mV.

4 Second run and the pre-commit check
=====================================

The second run (seed 1, 3000 estimate trials and 60 ngspice trials) enqueued the hand sizing and the sizing of section 3. Its estimate stage and seeds were those of the first run, since both start from the same extraction and seed. Five of its 60 ngspice trials were feasible, as listed below, and it chose trial 50, trial 49 run again on its own extraction, at the least area.

.. list-table::
   :header-rows: 1

   * - Trial
     - Origin
     - Area (um^2)
     - Delay (ps)
     - Energy (fJ)
     - Offset (mV)
     - Winning node (VDD)
     - Least slack
   * - 1
     - attempt 1, probe v4
     - 41.73
     - 264.4
     - 140.8
     - 13.34
     - 0.801
     - +0.010 (offset)
   * - 41
     - TPE, centre 1
     - 41.91
     - 268.0
     - 140.7
     - 13.11
     - 0.798
     - +0.007 (delay)
   * - 42
     - TPE, centre 1
     - 41.88
     - 270.0
     - 141.6
     - 13.27
     - 0.814
     - +0.000 (delay)
   * - 49
     - TPE, centre 1
     - 41.44
     - 264.3
     - 140.9
     - 13.15
     - 0.787
     - +0.011 (energy)
   * - 50
     - trial 49 on its own extraction
     - 41.44
     - 263.9
     - 140.9
     - 13.15
     - 0.788
     - +0.011 (energy)

Trial 50 (pass 0.985/0.18, up 0.78/0.2, down 2.155/0.25, top 1.39/0.15, bottom 1.23/0.15, outp 1.195/0.2, outn 0.455/0.15) failed the pre-commit check. ``make offset-500`` read 14.69 mV at ss_lv_cold against 14.2 mV, where its calibrated estimate read 13.15 mV, and 14.28 mV at tt_lv_hot. The run was stopped after the seven corners below, since the sizing had already failed.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sigma of 500 samples (mV)
   * - tt
     - 13.49
   * - tt_lv_cold
     - 13.85
   * - tt_lv_hot
     - 14.28
   * - tt_hv_cold
     - 12.86
   * - tt_hv_hot
     - 13.65
   * - ss_lv_cold
     - 14.69
   * - ss_lv_hot
     - run stopped

The estimate of trial 50 read 12.79 mV uncalibrated, so the ratio there is 1.149 against the hand sizing's 1.028. The estimate weighs the pull-down pair alone at this bias (the pass and pull-up pairs carry no gm at SAE 50 %), so the 12 % between the two ratios is what the estimate leaves out or misjudges between the two sizings: the pass pair is a third narrower (0.985 um against 1.5 um) and its threshold sigma a third larger, and the pull-down pair's sigma is blended between swept widths whose 200-sample sigmas each carry a few per cent of sampling spread. A probe with the pull-down pair widened to 2.55 um read 13.04 mV in 500 samples at ss_lv_cold (13.45 mV calibrated at 1.149), but 147.0 fJ at fs_hv_hot. Trial 50 is kept in doc/attempts/search-2.json and refused (``--refuse``) in the next run, and the calibration was taken again at trial 50 (``make offset-calibration``), so that the search holds the estimate near its new centre with the ratio measured there.

5 Offset figure of the ngspice stage
====================================

The sizing of section 4 and four probes near it (offset of 500 samples of seed 102 at ss_lv_cold through ``signoff sim`` on each probe's own extraction) show where the tables' estimate goes wrong. For each sizing the table below gives the 500-sample sigma, the tables' estimate uncalibrated, and the sigma from the pairs' sensitivities (datasheet section 10.2), with the pull-down pair's slope, which is the lag that the bench sees. The slopes of the pull-up and pass pairs read 0.002 to 0.065 mV per mV, so those pairs add under 0.1 mV. Probes p2 to p4 are trial 50 with the pull-down pair at 1.7/0.35, at 2.35 um with Mtop at 1.2 um, and at 2.45 um with Mtop at 1.1 um and Mbottom at 1.3 um.

.. list-table::
   :header-rows: 1

   * - Sizing
     - 500 samples (mV)
     - Tables' estimate (mV)
     - Sensitivities (mV)
     - Pull-down slope (mV/mV)
     - Samples over sensitivities
   * - hand sizing
     - 11.885
     - 11.557
     - 12.260
     - 1.400
     - 0.969
   * - trial 50 of section 4
     - 14.693
     - 12.788
     - 14.747
     - 1.542
     - 0.996
   * - p1 (pull-down 2.55 um)
     - 13.038
     - 11.709
     - 13.816
     - 1.587
     - 0.944
   * - p2
     - 12.878
     - 11.136
     - 12.393
     - 1.482
     - 1.039
   * - p3
     - 14.338
     - 12.196
     - 14.254
     - 1.567
     - 1.006
   * - p4
     - 14.509
     - 11.938
     - 13.983
     - 1.575
     - 1.038

The tables' estimate reads the lag as 1.32 to 1.35 at every sizing, where the bench reads 1.40 to 1.59, and its ratio to the samples runs from 1.028 to 1.215, because its transient starts with S and SB on their bitlines and so misses a narrow pass pair's lag from the precharge release on. The sensitivities follow the samples within 6 % at every sizing, the rest being the sampling spread of the tables' 200-sample threshold sigmas and of the 500 samples (about 3 %). The ngspice stage holds them from here on, calibrated at trial 50 (0.996).

6 Third run
===========

The third run (seed 1, 3000 estimate trials and 60 ngspice trials) started from the extraction of trial 50 of section 4 with both calibrations taken there (1.149 for the tables' estimate, 0.996 for the sensitivities), enqueued the hand sizing and attempt 1, and refused trial 50. It found no feasible trial. The known points read as below, with the offset from the sensitivities.

.. list-table::
   :header-rows: 1

   * - Trial
     - Origin
     - Area (um^2)
     - Delay (ps)
     - Energy (fJ)
     - Offset (mV)
     - Least slack
   * - 0
     - hand sizing
     - 42.54
     - 270.9
     - 145.9
     - 12.21
     - -0.023 (energy)
   * - 1
     - attempt 1, probe v4
     - 41.73
     - 264.4
     - 140.8
     - 15.04
     - -0.102 (offset)
   * - 2 to 6
     - seeds 70 % to 90 %
     - 38.38 to 43.15
     - 267.7 to 355.2
     - 132.9 to 149.8
     - 13.76 to 18.11
     - -0.091 to -0.307
   * - 7 to 10
     - estimate stage's best four
     - 40.06 to 42.32
     - 284.8 to 323.9
     - 158.3 to 171.6
     - 13.70 to 20.14
     - -0.105 to -0.443
   * - 42
     - trial 41 on its own extraction, centre 12
     - 42.95
     - 263.9
     - 143.6
     - 13.10
     - -0.007 (energy)

The seeds size the pull-down pair by the tables' estimate and scale the pass pair down with the energy, so their sensitivities read 13.8 mV to 18.1 mV. Of the 46 trials of the trust regions, 17 were closest to failing on energy and 17 on offset, which is the trade that binds. Widening the pull-down pair from 2.155 um to 2.55 um at 0.25 um added 6.1 fJ and took 1.65 mV off the 500-sample sigma (section 4).

7 Own attempt and fourth run
============================

Moves from trial 42 of the third run by reasoning are recorded in "Sizing, attempt 2". Its probe q4 (trial 42 with the pass pair at 0.18 um, the output PMOS at 1.2 um and Mtop at 0.15 um) holds every row of the search with its margin. The fourth run (``python -m lacsa.search --seed 1 --estimate-trials 0 --no-seeds --trials 20 --enqueue doc/attempts/sizing-2.json --refuse doc/attempts/search-2.json``) ran only the ngspice stage, with q4 as its one known point and 19 TPE trials in the trust region around it. None of the 19 was feasible, so the run chose q4 itself, run on its own extraction as trial 0. That sizing is committed in sizing/latch_sa.json. Its figures in the search are below.

.. list-table::
   :header-rows: 1

   * - Row
     - Held at
     - Figure
     - Scaled margin
   * - 1, delay
     - <= 270 ps
     - 267.9 ps (ss_lv_hot)
     - +10.7 %
   * - 2, offset
     - <= 13.5 mV
     - 12.72 mV (ss_lv_cold)
     - +15.2 %
   * - 3, sensing voltage
     - >= 0.77 VDD
     - 0.912 VDD (ss_lv_cold)
     - +30.3 %
   * - 3a, aged sensing voltage
     - >= 0.77 VDD
     - 0.870 VDD (ss_lv_cold)
     - +24.3 %
   * - 4, energy
     - <= 142.5 fJ
     - 140.4 fJ (fs_hv_hot)
     - +6.4 %
   * - 5, leakage
     - <= 25 nA
     - 16.7 nA (ff_hv_hot)
     - +66.6 %
   * - 6, aged increase
     - <= 20 %
     - 5.21 % (ss_lv_cold)
     - +79.1 %
   * - 6c, least aged increase
     - >= 0 %
     - 1.43 % (ss_lv_cold)
     - +5.7 %
   * - Winning node, not held
     - 
     - 0.718 VDD (sf_hv_hot)
     - -20.2 %

8 Pre-commit check and benchmark
================================

The committed sizing passed ``make offset-500`` at every corner, with 12.83 mV at ss_lv_hot at worst and 12.78 mV at ss_lv_cold, where the ngspice stage's figure had read 12.72 mV (datasheet section 9). Its calibrations were then taken there (``make offset-calibration``): 1.007 for the tables' estimate and 0.914 for the sensitivities. The sensitivity ratio moved from 0.996 because ``make lut-sizing`` had added the committed geometries to build/lut in the meantime, and the pull-down pair's threshold sigma of its own 200 samples (6.74 mV at 2.53/0.25 um) lies above the blend of its neighbours, which the search had read. signoff/pending lists this spread of the tables as lacsa:mismatch_tables. After extraction, ``make signoff`` met every row of the specification at every corner, with 267.9 ps at ss_lv_hot and 140.4 fJ at fs_hv_hot at worst (datasheet section 6).

``make search-benchmark`` was started before the third run, with the offset figure of the tables' estimate (calibration 1.028) that the ngspice stage then held, on 60 ngspice trials a run from the hand sizing. It ran outside the other runs at a low priority and was stopped once the sizing was chosen. The runs that ended are below. None found a feasible sizing.

.. list-table::
   :header-rows: 1

   * - Method
     - Seed
     - Trials
     - First feasible
     - Largest least slack
   * - TPE, no seeds or estimate stage
     - 1
     - 60
     - none
     - -0.310 (delay)
   * - TPE, no seeds or estimate stage
     - 2
     - 60
     - none
     - -0.310 (delay)
   * - TPE, no seeds or estimate stage
     - 3
     - 60
     - none
     - -0.243 (energy)
   * - Random sampling
     - 1
     - 60
     - none
     - -0.215 (offset)
   * - Random sampling
     - 2
     - 60
     - none
     - -0.215 (offset)
   * - Two-stage
     - 2
     - 60
     - none
     - -0.011 (offset)

The runs of one method at neighbouring seeds share trials, because each study of a run drew from the run's seed plus its count of centres, so the second study of seed 1 drew as the first study of seed 2 (and TPE's first ten trials are random draws of the same seed). Each study now draws from the seed times 1000 plus its count of centres. The table therefore compares the methods only roughly: the two-stage search came within 0.011 of feasibility, and the samplers without its known points and seeds stayed 0.2 to 0.3 short. The two-stage runs at seeds 1 and 3 and random sampling at seed 3 were not run to their end, and the benchmark is listed as open in signoff/pending until it is run whole with the present search.
