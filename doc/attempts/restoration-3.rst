================================================================
Restoration, attempt 3: the sizing at the specification's limits
================================================================

The third attempt asked whether any sizing reaches 0.9 VDD at all while rows 1 to 6 hold at their own limits, with no margin. The search was run once more by a script outside the project that imports lacsa.search and sets its margin to zero, maximizing the restoration margin (``--maximize restoration``, seed 1, 150 trials). No trial held every other row at its limit. The trial closest to that (trial 143) held them within 0.026 of margin in all, but its winning node read 0.69 VDD.

Moves from the points of attempts 1 and 2 (wider pull-up pair and Mtop for restoration, a shorter pull-down pair for speed, a narrower pass pair for energy) then gave the sizing in doc/attempts/restoration-3.json. The search's trial evaluation (``python -m lacsa.search --evaluate doc/attempts/restoration-3.json --lut build/lut-full``) reads the figures below for it. build/lut-full holds the tables of ``python -m lacsa.lut --full --folder build/lut-full``, the set that ``make lut`` writes.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Corner
   * - Offset sigma, estimate
     - <= 15 mV
     - 14.99 mV
     - ss_lv_cold
   * - Sensing delay
     - <= 300 ps
     - 278.5 ps
     - ss_lv_cold
   * - Sensing voltage
     - >= 0.7 VDD
     - 0.908 VDD
     - ss_lv_cold
   * - Energy per sense
     - <= 150 fJ
     - 147.3 fJ
     - ff_hv_hot
   * - Idle leakage
     - <= 50 nA
     - 12.0 nA
     - ff_hv_hot
   * - Aged delay increase
     - <= 25 %
     - 5.59 %
     - ss_lv_cold
   * - Restoration
     - >= 0.9 VDD
     - 0.900 VDD
     - sf_hv_hot

The winning node reaches 0.9 VDD only where the offset estimate and the energy sit at their limits. Such a sizing could not pass the 30-sample pre-commit check of 11.7 mV, and keeps none of the 10 % margin that the committed sizing needs on rows 2 and 4. With the present floorplan the restoration row is therefore out of reach.
