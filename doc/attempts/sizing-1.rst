=============================================================
Sizing, attempt 1: moves from the closest seed of the search
=============================================================

The first run of the two-stage search (seed 1, 3000 estimate trials and 60 ngspice trials, latch_sa sizing search record, section 2) found no feasible sizing. Its closest trial was the equation seed of 85 %, which missed the delay margin by 0.016 (274.8 ps at ss_lv_cold) and the energy margin by 0.004 (143.2 fJ at fs_hv_hot). This attempt moved that seed one group at a time, by reasoning on where the sensing delay and the energy go, and ran each sizing with ``python -m lacsa.search --evaluate SIZING``, which draws and extracts it and runs every bench of the search on its own extraction.

The seed's groups are pass 0.97/0.18, up 0.99/0.2, down 2.1/0.25, top 1.98/0.15, bottom 1.16/0.15, outp 1.14/0.2 and outn 0.42/0.15 (width and length in um). The table below gives each move and its figures (delay the worse of ss_lv_cold and ss_lv_hot, energy the worse of ff_hv_hot and fs_hv_hot, offset the calibrated estimate at ss_lv_cold, winning node the least over the five sense corners).

.. list-table::
   :header-rows: 1

   * - Probe
     - Move from the seed
     - Delay (ps)
     - Energy (fJ)
     - Offset (mV)
     - Winning node (VDD)
     - Least slack
   * - v1
     - down 2.6/0.2
     - 258.6
     - 145.7
     - 14.40
     - 0.843
     - -0.060 (offset)
   * - v2
     - bottom 1.6
     - 259.3
     - 149.4
     - 13.47
     - 0.827
     - -0.046 (energy)
   * - v3
     - outp 1.3, up 0.9
     - 265.1
     - 143.8
     - 13.35
     - 0.820
     - -0.009 (energy)
   * - v4
     - outp 1.3, up 0.9, top 1.4
     - 264.4
     - 140.8
     - 13.34
     - 0.801
     - +0.010 (offset)
   * - v5
     - outp 1.3, up 0.9, top 1.2, bottom 1.3
     - 254.4
     - 142.2
     - 13.38
     - 0.776
     - +0.002 (energy)

A shorter pull-down pair regenerates faster but its mismatch rises faster than its area falls. A wider Mbottom pulls the common mode down sooner, at the cost of SAE's gate charge. A narrower Mtop saves SAEB's gate charge and lets the falling node's pull-up fight less, so delay and energy fall together, while the winning node rises more slowly (it is measured, not held). Probe v4 holds every row of the search with its margin, and it is kept in doc/attempts/sizing-1.json, which the second run of the search enqueued as a known point.
