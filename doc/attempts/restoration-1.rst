===================================
Restoration, attempt 1: hand sizing
===================================

The own row restoration holds the winning latch node at 0.9 VDD or more at the fresh delay plus 100 ps. The committed sizing is a hand calculation, trimmed by schematic and extracted runs of the sense, leak and offset benches. In the clean-clone CI run of commit fdeeb51 (``signoff run signoff/latch_sa.toml``) it read 0.743 VDD at sf_hv_hot to 0.821 VDD at fs_lv_cold on the extracted netlist, while rows 1 to 6 held. Its energy at fs_hv_hot was 145.9 fJ against the 150 fJ of row 4.

Each group of devices was then changed alone, by a fifth of its width or 30 nm of its length, and run through the sizing search's own trial evaluation (the last extraction resized to the trial, at ss_lv_hot, ss_lv_cold, sf_hv_hot, ff_hv_hot and fs_hv_hot). The table below gives the change of the worst figure of each row against the hand sizing.

.. list-table::
   :header-rows: 1

   * - Change
     - Offset estimate
     - Delay
     - Energy
     - Restoration
   * - Pass pair width +20 %
     - -0.4 %
     - +0.6 %
     - +3.0 %
     - +1.0 %
   * - Pull-up pair width +20 %
     - +0.1 %
     - +0.9 %
     - +0.8 %
     - +2.3 %
   * - Pull-down pair width +20 %
     - -12.3 %
     - +2.3 %
     - +5.4 %
     - -2.8 %
   * - Mtop width +20 %
     - 0.0 %
     - +0.2 %
     - +0.8 %
     - +1.0 %
   * - Mbottom width +20 %
     - +0.4 %
     - -4.8 %
     - +2.1 %
     - -1.2 %
   * - Output PMOS width +20 %
     - +0.2 %
     - -2.9 %
     - +1.9 %
     - -1.0 %
   * - Output PMOS length +30 nm
     - 0.0 %
     - +6.6 %
     - +0.2 %
     - +1.5 %

Restoration must rise by 21 % at sf_hv_hot. Every change that raises it costs energy or delay, and the pull-down pair that sets the offset works against it. Doubling the pull-up pair and Mtop (1.2 um and 2.0 um) gave 0.838 VDD at 158.0 fJ, over row 4.
