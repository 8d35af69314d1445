=========================================================
Sizing, attempt 2: moves from the closest trial of run 3
=========================================================

The third run of the sizing search (latch_sa sizing search record, section 6), which held the offset sigma from the pairs' sensitivities, ended with no feasible trial. Its closest, trial 42, missed only the energy margin, at 143.6 fJ against 142.5 fJ, and held the delay at 263.9 ps and the offset at 13.10 mV. Its groups are pass 1.2/0.2, up 0.465/0.18, down 2.53/0.25, top 0.9/0.18, bottom 1.01/0.15, outp 1.32/0.2 and outn 0.42/0.18 (width and length in um). This attempt moved three groups toward less switched gate charge, by reasoning, and ran each sizing with ``python -m lacsa.search --evaluate SIZING`` on its own extraction. The figures are those of the search (delay the worse of ss_lv_cold and ss_lv_hot, energy the worse of ff_hv_hot and fs_hv_hot, offset the calibrated sensitivity figure at ss_lv_cold).

.. list-table::
   :header-rows: 1

   * - Probe
     - Move from trial 42
     - Area (um^2)
     - Delay (ps)
     - Energy (fJ)
     - Offset (mV)
     - Least slack
   * - q1
     - pass 1.2/0.18
     - 42.95
     - 262.6
     - 142.2
     - 12.72
     - +0.002 (energy)
   * - q2
     - pass 1.2/0.18, outp 1.2/0.2
     - 42.55
     - 266.9
     - 140.8
     - 12.68
     - +0.010 (delay)
   * - q3
     - pass 1.2/0.18, top 0.9/0.15
     - 41.41
     - 263.6
     - 141.8
     - 12.76
     - +0.005 (energy)
   * - q4
     - pass 1.2/0.18, outp 1.2/0.2, top 0.9/0.15
     - 41.02
     - 267.9
     - 140.4
     - 12.72
     - +0.007 (delay)

A pass pair at 0.18 um in place of 0.2 um takes less gate charge from SAE and follows its bitline more closely, so the energy and the offset fall together. The pass pair leaks more from the bitline in the holding state (16.6 nA against 6.5 nA at ff_hv_hot), well inside the leakage margin. A narrower output PMOS and a shorter Mtop take less charge again, at a few ps of delay. Every probe holds every row of the search. Probe q4, the least area of them, is kept in doc/attempts/sizing-2.json, and the fourth run of the search enqueued it.
