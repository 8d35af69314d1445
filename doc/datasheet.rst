=====================================
latch_sa sense amplifier
=====================================

1 Description
=============

latch_sa is a drain-input latch-type sense amplifier for SRAM columns on the SKY130 1.8 V devices (nfet_01v8, pfet_01v8). It follows the topology of "BTI Impact on SRAM Sense Amplifier" (Agbo, Khan and Hamdioui, section II.A, Fig. 2). PMOS pass devices connect the bitlines to the latch nodes S and SB while SAE is low, because the bitlines are precharged to VDD and an NMOS pass device would lose the differential at a source-follower level. When SAE rises, the pass devices open, Mbottom and Mtop switch on and the cross-coupled pair regenerates. Two output inverters buffer S and SB onto the outputs.

2 Ports
=======

The block has the ports below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - BL, BLB
     - inout
     - Bitlines, precharged to VDD
   * - SAE
     - input
     - Sense enable, active high
   * - SAEB
     - input
     - Complement of SAE
   * - OUT
     - output
     - High when BL was above BLB at the rising edge of SAE
   * - OUTB
     - output
     - High when BLB was above BL at the rising edge of SAE
   * - VDD
     - supply
     - 1.62 V to 1.98 V
   * - VSS
     - ground
     - Substrate and guard ring

OUT and OUTB are both low before each read and complementary while SAE is high after sensing. When SAE falls, the winning output stays high until its latch node has been recharged from its bitline, well after the SAE edge, so a decision must be captured before SAE falls, and both outputs are low again only during the precharge that follows.

3 Operation and timing
======================

While SAE is low, S and SB follow the bitlines and no static current flows. When SAE rises, the node on the lower bitline is pulled to VSS and its output inverter drives its output high. When SAE falls, the low node is recharged from its bitline. The block has no equaliser, so the array's precharge must restore the bitlines before the next read. The conditions below were used for every figure of section 6.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Bitline capacitance
     - 50 fF each
   * - Bitline differential at SAE 50 %
     - 100 mV, from a constant cell current that keeps flowing while SAE is high
   * - Precharge release before SAE rises
     - 200 ps
   * - Precharge after SAE falls, minimum
     - 2.0 ns, with a 2 um by 0.15 um PMOS precharge device per bitline
   * - SAE and SAEB drivers
     - Inverters of 2 um and 1 um by 0.15 um driven with 50 ps edges
   * - Output load
     - 5 fF each

With 0.5 ns of precharge after SAE falls, a read of opposite data decided wrong at the ss, sf, fs and tt corners, because the previous decision was still on the bitlines.

4 Devices
=========

The devices are sized by the sizing search of section 10. The committed sizing is the fourth run's choice, run on the extraction of its own layout, and the runs that led to it are kept in the latch_sa sizing search record. The hand sizing that preceded it is kept in sizing/latch_sa.hand.json, and the tests that hold figures worked out by hand run it. Widths and lengths are in um.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W
     - L
   * - Mpass, MpassBar
     - pfet_01v8
     - 1.20
     - 0.18
   * - Mtop
     - pfet_01v8
     - 0.90
     - 0.15
   * - Mup, MupBar
     - pfet_01v8
     - 0.465
     - 0.18
   * - Mdown, MdownBar
     - nfet_01v8
     - 2.53
     - 0.25
   * - Mbottom
     - nfet_01v8
     - 1.01
     - 0.15
   * - MoutP, MoutbP
     - pfet_01v8
     - 1.20
     - 0.20
   * - MoutN, MoutbN
     - nfet_01v8
     - 0.42
     - 0.18

Mtop and Mbottom are drawn as two fingers each.

5 Layout
========

The layout is drawn by the project's gdstk generator from the kit's layers and rules, with no kit cell. The latch is a pair mirrored about the vertical axis, with the S side on the left. Each matched pair shares one diffusion row, every row has a dummy gate at each end, and a P+ ring tied to VSS surrounds the block. The rows are placed as below, from bottom to top.

.. list-table::
   :header-rows: 1

   * - Row
     - Devices
   * - 1
     - Mbottom, two fingers, rail-shorted dummies
   * - 2
     - Mdown and MdownBar, sharing BOT
   * - 3
     - Mup and MupBar, sharing TOP, over the cross-coupling gap
   * - 4
     - Mpass and MpassBar, with a diffusion break and dummy poly over field at the signal ends
   * - 5
     - Mtop, two fingers, rail-shorted dummies, then the N+ tie strip
   * - 6
     - MoutbP and MoutP
   * - 7
     - MoutbN and MoutN

The latch is sensitive to any difference between S and SB. On the extracted netlist at tt, 6 aF of extra coupling from one node to SAE, or 17 aF to the tail node BOT, moved the offset by about 1 mV. A met2 tab over the S landing pad balances the coupling that the crossing of S and SB leaves unequal.

The block measures 3.22 um by 12.74 um (41.02 um^2), from the floorplan that the generator computes for the committed sizing (the hand sizing measured 3.22 um by 13.21 um). Both stretch rows (40 um^2 and a width of 2.4 um) are missed, because the ring and its spacing take about 0.9 um of the width.

6 Characteristics
=================

The figures below were measured for the searched sizing of section 4 by ``make signoff`` (``signoff run signoff/latch_sa.toml``) on this machine on 2026-12-26, on the netlist that Magic extracted from the layout with resistance and capacitance, at the 21 corners of the specification (tt at 1.80 V and 27 C, and tt, ss, ff, sf and fs at 1.62 V or 1.98 V and -40 C or 125 C). DRC, LVS and extraction were clean, and every row of the specification was met. Each figure is the worst over the corners named in the specification and over both data polarities. Rows 6 to 6c and row 3 after aging are measured at the ten 1.62 V corners, as section 8 describes.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Worst
     - Corner
   * - 1
     - Sensing delay
     - <= 300 ps
     - 267.9 ps
     - ss_lv_hot
   * - 2
     - Offset sigma, 30 samples
     - <= 15 mV
     - 14.07 mV
     - ss_lv_cold
   * - 3
     - Sensing voltage at fresh delay + 100 ps
     - >= 0.7 VDD
     - 0.907 VDD
     - sf_lv_cold
   * - 4
     - Energy per sense at 1.98 V
     - <= 150 fJ
     - 140.4 fJ
     - fs_hv_hot
   * - 5
     - Idle leakage at ff and 125 C
     - <= 50 nA
     - 16.7 nA
     - ff_hv_hot
   * - 6
     - Aged delay increase at 1.62 V, worse of the section 8.2 workloads and data polarity
     - <= 25 %
     - 5.72 %
     - sf_lv_cold
   * - 6a
     - End-of-life shift of a fully stressed PMOS
     - 29.5 mV to 30.5 mV
     - 30.0 mV
     - every 1.62 V corner
   * - 6b
     - End-of-life shift of a fully stressed NMOS
     - 14.5 mV to 15.5 mV
     - 15.0 mV
     - every 1.62 V corner
   * - 6c
     - Least increase of the worse-polarity delay over the workloads
     - >= 0 %
     - 0.94 %
     - fs_lv_hot
   * - 3 after aging
     - Sensing voltage at fresh delay + 100 ps, least over the workloads and the full-stress run
     - >= 0.7 VDD
     - 0.862 VDD
     - sf_lv_cold

The project's own rows of the same run are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst
     - Corner
   * - Offset with mismatch off
     - <= 2 mV
     - 0.78 mV
     - sf_hv_hot
   * - Delay difference of the two polarities
     - <= 2 %
     - 0.30 %
     - ff_hv_hot
   * - Error of the trimmed bitline differential, worse polarity
     - <= 1 mV
     - 0.14 mV
     - ff_lv_hot
   * - Bitline differential left after 2.0 ns of precharge
     - <= 2 mV
     - 0.11 mV
     - sf_lv_cold
   * - Winning node at fresh delay + 100 ps
     - >= 0.9 VDD
     - 0.718 VDD, missed
     - sf_hv_hot
   * - Estimate of the aged increase against ngspice, every workload, all 21 corners
     - <= 35 %
     - 17.3 %
     - ff_lv_hot
   * - Estimated fresh delay against ngspice
     - <= 35 %
     - 12.2 %
     - sf_hv_hot
   * - Equation 4 against ngspice, every device shifted
     - <= 35 %
     - 12.6 %
     - ff_lv_hot
   * - MoutN's shift under constant zeros, as ngspice held it
     - 14.5 mV to 15.5 mV
     - 15.00 mV
     - ss_lv_cold
   * - Mtop's shift under the hold workload, as ngspice held it
     - 26.5 mV to 27.5 mV
     - 27.02 mV
     - ss_lv_cold

The offset of row 2 is the bitline differential v(BL) - v(BLB) at SAE 50 % at which the decision flips, the reference of the 100 mV condition, and OUT wins above it. That differential still ramps when the latch decides, so a static source in series with BL reads about 1.17 times its value at tt on the schematic, and a static offset sigma would read lower by that factor.

The offset bench finds the flip in 6.4 transients a sample on average (8 at most) over the 630 samples of a ``signoff sim`` run of every corner, where the bisection before it ran 13. Each transient ends once the outputs have parted past 3/4 and 1/4 VDD, or 1000 ps after SAE 50 %, and the next one is placed by a secant through the latch nodes' differential of the two runs nearest the flip, with bisection as the fallback. The result is the middle of a bracket of two runs that decided apart, no wider than 0.2 mV. The method, and its comparison with the bisection on the same samples (every sample within 0.18 mV), are recorded in the offset bench record.

Signoff's own 30 samples read 14.07 mV at ss_lv_cold for the searched sizing, where 500 samples of another seed read 12.78 mV (section 9), so row 2's figure lies at the high end of its sampling spread. For the hand sizing the opposite held. Its 30 samples read 9.47 mV, and the table below gives the sigma of other seeds for it from ``signoff sim signoff/latch_sa.toml offset --corner C --samples N --seed S``, run on the extraction of the hand sizing's layout at commit 893b0d9. The draws of 100 samples or more read 11.1 mV to 12.0 mV, and row 2 is judged against those in the sizing search and the pre-commit check of section 9, not against signoff's 30 samples.

.. list-table::
   :header-rows: 1

   * - Seed
     - Samples
     - Corner
     - Sigma (mV)
   * - 1226
     - 60
     - ss_lv_cold
     - 13.24
   * - 1227
     - 100
     - ss_lv_cold
     - 12.04
   * - 1227
     - 100
     - tt
     - 11.08
   * - 1228
     - 500
     - ss_lv_cold
     - 11.87

For the searched sizing the 500 samples of ``make offset-500`` (section 9) read at most 12.83 mV at every corner (ss_lv_hot), and the 30 samples of ``make offset-check`` read 12.05 mV to 14.15 mV.

7 Delay estimate
================

The figures of sections 7 and 8 were measured on the hand sizing (sizing/latch_sa.hand.json) in the runs that each names, and have not been repeated for the searched sizing. Signoff holds the estimate to ngspice on the committed sizing at every corner (own rows prediction_fresh, prediction_aged and prediction_workloads).

lacsa estimates the sensing delay from device tables, so that the sizing search can rank sizes without a transistor-level run. The tables hold id, gm, gds, vth and the gate and drain capacitances of nfet_01v8 and pfet_01v8 at every swept width and length, over VGS and VDS from 0 V to 2 V and VSB from 0 V to 1.6 V, at the five process corners and at -40 C, 27 C and 125 C. They also hold the threshold sigma of each geometry from the kit's mismatch models, at tt and 27 C. Each device of the latch is described by Sakurai and Newton's alpha-power law, whose alpha, K and threshold are fitted from the tables at the process, temperature and supply of the corner, at VDS = VDD from 0.1 V above the threshold to VDD.

The estimate integrates S, SB, BOT, both outputs, both bitlines and SAE with these currents. The node capacitances are a matrix of the tables' gate, overlap and junction capacitances and of the wiring capacitance of the netlist that is estimated. The estimate also contains the sense bench's enable driver, the pass devices' channel charge that enters S and SB as SAE rises, the level at which BOT rests before SAE rises, and the extracted wiring resistance between Mbottom and the NMOS pair. The delay of each polarity is split into three phases, which are listed below.

.. list-table::
   :header-rows: 1

   * - Phase
     - From
     - To
     - Devices of equation 4
   * - Common-mode fall
     - SAE at 50 %
     - Latch differential at twice its value at SAE 50 %
     - Mbottom and the falling node's pull-down, half each
   * - Regeneration
     - End of the common-mode fall
     - Falling node at VDD/2
     - Falling node's pull-down (Mdown for BL low)
   * - Output
     - Falling node at VDD/2
     - Switching output at VDD/2
     - Output PMOS of the falling node (MoutbP for BL low)

The aged increase is equation 4 of the reference (section II.B), the sum over these devices of their share of the delay times n dVth / (VDD - Vth), where n is the fitted alpha. The pass devices, the PMOS pair, Mtop and the output NMOS are taken as off the critical path.

When the two sides of the latch age unequally, as under constant data, each latch pair (Mpass and MpassBar, Mup and MupBar, Mdown and MdownBar) enters equation 4 at the mean of its two shifts. Half of each pair's difference is then added to one threshold and taken from the other, and the transient of the estimate is run again. The change of delay in that run is the aged offset, which slows one polarity and speeds the other. A pair difference under 0.1 mV is not run again. Before the aged offset was added, the aged bench on the schematic (``python -m lacsa.aging --netlist cells/latch_sa.spice``) read errors of 37.8 % at ss_lv_cold and 44.9 % at tt for constant data, with equation 4 short of ngspice, because a pull-down weakened by 7.6 mV on one side acts as an offset of the latch.

The prediction check (``python -m lacsa.predict``) holds both figures to ngspice within 35 %. It runs as the command bench predict of signoff on the extracted netlist, with the fresh and the aged transients of the sense bench in one ngspice session, each stopped when SAE falls, and with every gate shifted by a source in series (30 mV on every PMOS, 15 mV on every NMOS). The figures below are from that bench in ``signoff run signoff/latch_sa.toml``, in the clean-clone CI run of commit e6faabd, for the worse polarity.

.. list-table::
   :header-rows: 1

   * - Corner
     - Delay, ngspice (ps)
     - Delay, estimate (ps)
     - Error (%)
     - Aged increase, ngspice (%)
     - Aged increase, equation 4 (%)
     - Error (%)
   * - tt
     - 188.2
     - 171.4
     - 8.9
     - 3.42
     - 3.43
     - 0.3
   * - tt_lv_cold
     - 227.7
     - 212.9
     - 6.5
     - 4.84
     - 4.96
     - 2.4
   * - tt_lv_hot
     - 229.8
     - 210.1
     - 8.6
     - 3.81
     - 3.56
     - 6.6
   * - tt_hv_cold
     - 150.0
     - 137.5
     - 8.3
     - 3.04
     - 3.15
     - 3.6
   * - tt_hv_hot
     - 168.8
     - 152.5
     - 9.7
     - 2.68
     - 2.51
     - 6.3
   * - ss_lv_cold
     - 267.5
     - 256.5
     - 4.1
     - 5.06
     - 5.13
     - 1.3
   * - ss_lv_hot
     - 270.9
     - 253.2
     - 6.5
     - 3.86
     - 3.69
     - 4.3
   * - ss_hv_cold
     - 171.5
     - 161.0
     - 6.1
     - 3.09
     - 3.29
     - 6.5
   * - ss_hv_hot
     - 195.3
     - 180.4
     - 7.6
     - 2.68
     - 2.58
     - 3.4
   * - ff_lv_cold
     - 194.9
     - 181.5
     - 6.9
     - 4.64
     - 4.77
     - 3.0
   * - ff_lv_hot
     - 197.3
     - 178.6
     - 9.5
     - 3.79
     - 3.36
     - 11.3
   * - ff_hv_cold
     - 131.3
     - 118.7
     - 9.6
     - 3.00
     - 2.99
     - 0.3
   * - ff_hv_hot
     - 146.9
     - 131.1
     - 10.7
     - 2.67
     - 2.39
     - 10.5
   * - sf_lv_cold
     - 238.7
     - 215.8
     - 9.6
     - 5.57
     - 5.61
     - 0.8
   * - sf_lv_hot
     - 227.1
     - 203.2
     - 10.5
     - 4.05
     - 3.69
     - 8.9
   * - sf_hv_cold
     - 152.2
     - 135.6
     - 10.9
     - 3.30
     - 3.37
     - 2.1
   * - sf_hv_hot
     - 166.4
     - 147.9
     - 11.1
     - 2.79
     - 2.57
     - 8.1
   * - fs_lv_cold
     - 224.5
     - 218.0
     - 2.9
     - 4.44
     - 4.59
     - 3.4
   * - fs_lv_hot
     - 236.2
     - 221.8
     - 6.1
     - 3.69
     - 3.36
     - 9.1
   * - fs_hv_cold
     - 149.9
     - 141.1
     - 5.9
     - 2.88
     - 3.02
     - 5.0
   * - fs_hv_hot
     - 172.4
     - 159.0
     - 7.8
     - 2.61
     - 2.41
     - 7.6

The worst errors are 11.1 % for the fresh delay at sf_hv_hot and 11.3 % for the aged increase at ff_lv_hot. The estimate reads 3 % to 11 % short at every corner. Of the extracted wiring resistance it contains only the path from Mbottom to the NMOS pair. The faults predicted_delay_doubled and equation_4_doubled of the signoff configuration double the stored estimate of the fresh delay and the terms of equation 4. Each must make the check fail on its own figure, and the check's miss line names the figure that missed (fresh delay or aged increase).

The estimate is held to ngspice at sizings other than the committed one by ``make predict-space`` (``python -m lacsa.checks.predict_space``), outside CI. It runs the prediction check on the schematics of 12 sizings drawn across the search's ranges by ``python -m lacsa.checks.predict_space --generate --seed 8`` (tests/cases/predict_space), at tt, ss_lv_hot and ff_hv_cold, each with device tables swept for its own geometries. Each group's width and length is drawn on the search's grid, with the range cut into 12 strata and one stratum taken by each sizing, so that every axis reaches both ends of its range. The table below is from that command at commit 8d6f8cb, which took 114 s of wall time and 4.4 CPU minutes on this machine.

.. list-table::
   :header-rows: 1

   * - Sizing
     - Corner
     - ngspice (ps)
     - Estimate (ps)
     - Error (%)
     - Aged, ngspice (%)
     - Aged, estimate (%)
     - Error (%)
   * - space-01
     - tt
     - 433.8
     - 424.9
     - 2.1
     - 3.25
     - 3.20
     - 1.7
   * - space-01
     - ss_lv_hot
     - 651.9
     - 633.6
     - 2.8
     - 3.75
     - 3.46
     - 7.7
   * - space-01
     - ff_hv_cold
     - 291.6
     - 286.5
     - 1.8
     - 2.71
     - 2.78
     - 2.5
   * - space-02
     - tt
     - 952.1
     - 660.0
     - 30.7
     - 3.79
     - 3.68
     - 3.0
   * - space-02
     - ss_lv_hot
     - no switch in 1000 ps
     - no switch in 1000 ps
     - -
     - -
     - -
     - -
   * - space-02
     - ff_hv_cold
     - 588.4
     - 436.5
     - 25.8
     - 2.98
     - 3.30
     - 10.9
   * - space-03
     - tt
     - 328.3
     - 289.6
     - 11.8
     - 3.06
     - 3.52
     - 15.1
   * - space-03
     - ss_lv_hot
     - 487.0
     - 417.3
     - 14.3
     - 3.25
     - 3.76
     - 15.8
   * - space-03
     - ff_hv_cold
     - 226.1
     - 207.7
     - 8.1
     - 2.69
     - 3.08
     - 14.3
   * - space-04
     - tt
     - no switch in 1000 ps
     - -
     - -
     - -
     - -
     - -
   * - space-04
     - ss_lv_hot
     - no switch in 1000 ps
     - no switch in 1000 ps
     - -
     - -
     - -
     - -
   * - space-04
     - ff_hv_cold
     - no switch in 1000 ps
     - -
     - -
     - -
     - -
     - -
   * - space-05
     - tt
     - 890.3
     - 551.1
     - 38.1
     - 4.66
     - 3.41
     - 26.8
   * - space-05
     - ss_lv_hot
     - no switch in 1000 ps
     - -
     - -
     - -
     - -
     - -
   * - space-05
     - ff_hv_cold
     - 568.7
     - 376.9
     - 33.7
     - 3.66
     - 3.02
     - 17.3
   * - space-06
     - tt
     - 617.7
     - 673.4
     - 9.0
     - 2.82
     - 3.30
     - 17.0
   * - space-06
     - ss_lv_hot
     - 959.8
     - no switch in 1000 ps
     - -
     - -
     - -
     - -
   * - space-06
     - ff_hv_cold
     - 413.9
     - 441.5
     - 6.7
     - 2.40
     - 2.90
     - 20.9
   * - space-07
     - tt
     - 722.0
     - 657.5
     - 8.9
     - 2.81
     - 3.81
     - 35.5
   * - space-07
     - ss_lv_hot
     - no switch in 1000 ps
     - no switch in 1000 ps
     - -
     - -
     - -
     - -
   * - space-07
     - ff_hv_cold
     - 475.0
     - 441.9
     - 7.0
     - 2.11
     - 3.39
     - 60.7
   * - space-08
     - tt
     - 475.9
     - 401.0
     - 15.7
     - 4.35
     - 4.75
     - 9.1
   * - space-08
     - ss_lv_hot
     - 673.2
     - 575.7
     - 14.5
     - 4.43
     - 4.79
     - 8.3
   * - space-08
     - ff_hv_cold
     - 328.7
     - 278.6
     - 15.2
     - 3.88
     - 4.26
     - 9.8
   * - space-09
     - tt
     - 478.6
     - 397.7
     - 16.9
     - 2.91
     - 3.52
     - 21.1
   * - space-09
     - ss_lv_hot
     - 724.4
     - 595.2
     - 17.8
     - 3.21
     - 3.76
     - 17.1
   * - space-09
     - ff_hv_cold
     - 329.1
     - 275.9
     - 16.2
     - 2.51
     - 3.04
     - 21.2
   * - space-10
     - tt
     - 927.9
     - 789.8
     - 14.9
     - 3.70
     - 3.68
     - 0.5
   * - space-10
     - ss_lv_hot
     - no switch in 1000 ps
     - no switch in 1000 ps
     - -
     - -
     - -
     - -
   * - space-10
     - ff_hv_cold
     - 606.6
     - 535.5
     - 11.7
     - 3.18
     - 3.30
     - 3.6
   * - space-11
     - tt
     - 549.0
     - 456.4
     - 16.9
     - 3.86
     - 4.53
     - 17.6
   * - space-11
     - ss_lv_hot
     - 830.5
     - 680.2
     - 18.1
     - 4.42
     - 4.64
     - 5.0
   * - space-11
     - ff_hv_cold
     - 362.9
     - 311.0
     - 14.3
     - 3.28
     - 4.05
     - 23.3
   * - space-12
     - tt
     - no switch in 1000 ps
     - -
     - -
     - -
     - -
     - -
   * - space-12
     - ss_lv_hot
     - no switch in 1000 ps
     - no switch in 1000 ps
     - -
     - -
     - -
     - -
   * - space-12
     - ff_hv_cold
     - 674.6
     - 507.0
     - 24.8
     - 4.12
     - 3.76
     - 8.8

Three figures leave 35 %, and they stand in signoff/pending as row lacsa:predict_space.

* space-05 at tt, fresh delay 38.1 % short. Its pass pair (0.815 um by 0.400 um) lags far behind the bitline, and ngspice shows 26 mV between S and SB at SAE 50 %. The estimate's transient starts at the SAE driver's input edge with S and SB on their bitlines, so it assumes 71 mV and regenerates too fast. A transient that starts at the precharge release with S and SB at VDD mends the miss (24.3 mV against ngspice's 26.2 mV), but it raises the offset estimate of the committed sizing at ss_lv_cold on the extracted netlist from 11.56 mV to 13.95 mV, 17 % over the 11.87 mV to 11.89 mV of the 500-sample draws of section 6. The offset estimate ranks every trial of the sizing search, so that mend was not kept.
* space-07 at tt and ff_hv_cold, aged increase 35.5 % and 60.7 % high. MoutP (4.985 um by 0.675 um) hangs a large gate on SB, whose capacitance falls from 12.5 fF at VSG = 0 to 7.0 fF at VSG = 0.6 V in the tables. After aging SB stays 7 mV to 30 mV higher as it falls with S, so regeneration is faster, and shifting MoutP alone speeds the delay by 2.2 % at ff_hv_cold in ngspice. Equation 4 counts drive currents only, and the estimate holds every capacitance at one bias, so neither can see it.

Eleven runs can't be judged, because ngspice's output does not switch within the sense bench's 1000 ps window (at space-06, ss_lv_hot, it switches at 959.8 ps while the estimate does not). The draw covers sizings up to about eight times slower than the committed one, and none of those runs is near row 1. Before the trip point of the output inverter ended the regeneration phase, space-07 read 59.8 % at tt and 94.8 % at ff_hv_cold, and space-11 38.5 % at ff_hv_cold. With the trip point the committed sizing's worst errors on the schematic over the 21 corners stayed at 9.7 % fresh (ss_lv_cold) and moved from 15.5 % to 16.4 % aged (ff_lv_hot).

8 Aging
=======

8.1 Model
---------

The threshold shift of every transistor follows section II.B of the reference. Interface traps grow as t^(1/6) under stress (equation 1) and relax with xi = 0.5 (equation 2), and the shift is proportional to the traps, with chi = 1 for NBTI on a PMOS and chi = 0.5 for PBTI on an NMOS (equation 3). The one constant of the model is calibrated so that a PMOS under stress for the whole lifetime of 10 years shifts by dvth_nbti_eol, which is 30 mV at every corner of the specification. A fully stressed NMOS then shifts by 15 mV. The model takes an end-of-life shift of more than 0 mV and at most 200 mV, and the aged bench and the prediction check refuse any other value (``lacsa age --dvth`` or dvth_nbti_eol in a limits file) before ngspice starts.

A transistor is under stress while its gate-to-channel voltage in the on direction exceeds VDD/2. The channel end that stresses it more is taken at each instant (the lower of drain and source for an NMOS, the higher for a PMOS), because a pass device turns round within a cycle. The activity factor gamma is the stressed fraction of one period of a workload transient.

What is applied is the following:

* Equation 3 with gamma. The shift of a device is gamma times the full-stress shift of its type, so a PMOS stressed half the time shifts by 15.0 mV at the end of life, however many cycles the transient holds.
* Equation 1 for the age. Every shift is taken at an age of use through t^(1/6) from the calibration at 10 years. ``python -m lacsa.aging --age YEARS`` sets the age, from more than 0 up to the lifetime, which is the default. An age of 10/64 years halves every shift. Every row is taken at the end of life.
* Equation 2 in no row. Relaxation within a read cycle is already in gamma, which counts only the stressed time. Applied cycle by cycle and extrapolated to the lifetime, equation 2 would give a weight that depends on the number of simulated cycles (finding R1 of the design review). It is kept for the study of recovery after stress, which is not run yet.

Each shift is applied in ngspice by a voltage source in series with the gate, which lowers the gate drive of an NMOS and raises the gate of a PMOS by the shift. The kit's model files are not changed, and the same sources are inserted in the schematic and in the extracted netlist. After each alter, ngspice prints the value that every source holds in both instances, and the run fails when one differs from what was set or is missing. Rows 6a and 6b and the applied shifts of section 8.3 are read from those values.

8.2 Workloads
-------------

The workloads below are run on the block with the bitlines, precharge devices, enable drivers and loads of section 3. Each cycle starts with 2.0 ns of precharge, the minimum of section 3. The precharge is then released, the cell current flows for 150 ps before SAE rises and for 1.3 ns after, and SAE stays high for the time in the table. All edges are 50 ps. A read of 0 discharges BL and a read of 1 discharges BLB.

.. list-table::
   :header-rows: 1

   * - Workload
     - Cycle
     - SAE high
     - SAE duty
     - Data
   * - balanced
     - 3.5 ns
     - 1.3 ns
     - 37.1 %
     - 1 and 0 in turn
   * - zeros
     - 3.5 ns
     - 1.3 ns
     - 37.1 %
     - 0 in every cycle
   * - ones
     - 3.5 ns
     - 1.3 ns
     - 37.1 %
     - 1 in every cycle
   * - hold
     - 22.0 ns
     - 19.8 ns
     - 90.0 %
     - 1 and 0 in turn, each decision held while SAE is high

The activity factors are taken over one period of the data (two cycles for alternating data), after one read that brings BOT and TOP to their cycling levels. The transient step is at most 10 ps. A fifth run shifts every PMOS by the model's 30 mV and every NMOS by 15 mV, which bounds the four workloads of the table. It does not bound a workload that holds the same data with SAE high for most of the cycle, which ages one side of the latch only and slows that data's read more than the full-stress run.

8.3 Aged delay
--------------

The aged bench is the command bench aged of the signoff configuration (``python -m lacsa.aging``). At each corner it runs the four workload transients on the extracted netlist and turns the activity factors into shifts. One ngspice session then runs the measured cycle of the sense bench fresh, and once for each workload and for the full-stress run, with the gate sources set by alter between the cycles. Row 6 is the largest increase of one polarity against the same polarity fresh over the five runs. Row 6c is the least increase of the worse-polarity delay, as row 1 takes it.

Row 3 is taken at the fresh delay + 100 ps, because the reference fixes its sensing time from the run without BTI (section III.B). Row aged_vsense holds the aged circuit to it. In each aged run the sensing voltage of each polarity is read at that polarity's fresh delay + 100 ps, and the figure is the least over the five runs of the worse polarity's voltage, over VDD. A polarity whose fresh delay reaches the 1000 ps window of the sense bench fails the corner, because its aging can't be judged.

The table below gives the fresh delays, the larger increase (%) of the two polarities in each run, and the sensing voltage fresh and after aging. It is from the command bench aged in the clean-clone CI run of commit e6faabd.

.. list-table::
   :header-rows: 1

   * - Corner
     - Fresh a (ps)
     - Fresh b (ps)
     - Balanced
     - Zeros
     - Ones
     - Hold
     - Full
     - Row 6
     - Row 6c
     - Row 3 fresh (VDD)
     - Row 3 aged (VDD)
   * - tt_lv_cold
     - 227.6
     - 227.7
     - 1.24
     - 3.66
     - 3.66
     - 2.36
     - 4.85
     - 4.85
     - 1.24
     - 0.935
     - 0.906
   * - tt_lv_hot
     - 229.4
     - 229.8
     - 0.94
     - 2.84
     - 2.86
     - 1.96
     - 3.82
     - 3.82
     - 0.94
     - 0.936
     - 0.918
   * - ss_lv_cold
     - 267.4
     - 267.5
     - 1.35
     - 3.91
     - 3.91
     - 2.48
     - 5.07
     - 5.07
     - 1.35
     - 0.912
     - 0.871
   * - ss_lv_hot
     - 270.5
     - 270.9
     - 0.97
     - 2.93
     - 2.95
     - 1.99
     - 3.86
     - 3.86
     - 0.97
     - 0.918
     - 0.893
   * - ff_lv_cold
     - 194.8
     - 194.9
     - 1.14
     - 3.41
     - 3.42
     - 2.26
     - 4.64
     - 4.64
     - 1.14
     - 0.953
     - 0.933
   * - ff_lv_hot
     - 196.8
     - 197.3
     - 0.92
     - 2.73
     - 2.75
     - 1.95
     - 3.79
     - 3.79
     - 0.92
     - 0.951
     - 0.937
   * - sf_lv_cold
     - 238.5
     - 238.7
     - 1.46
     - 4.24
     - 4.25
     - 2.63
     - 5.57
     - 5.57
     - 1.46
     - 0.907
     - 0.863
   * - sf_lv_hot
     - 226.7
     - 227.1
     - 1.01
     - 3.09
     - 3.11
     - 2.03
     - 4.05
     - 4.05
     - 1.01
     - 0.925
     - 0.904
   * - fs_lv_cold
     - 224.4
     - 224.5
     - 1.12
     - 3.26
     - 3.26
     - 2.26
     - 4.45
     - 4.45
     - 1.12
     - 0.951
     - 0.930
   * - fs_lv_hot
     - 235.8
     - 236.2
     - 0.90
     - 2.66
     - 2.67
     - 1.96
     - 3.70
     - 3.70
     - 0.90
     - 0.943
     - 0.926


Under constant data only one side of the latch ages, so the polarity that the workload reads slows and the other speeds up. The table below gives that aged offset as the change of each polarity's delay (%), and the device shifted most over the four workloads of each type, with its shift as ngspice held it, from the same run. At every corner the most aged PMOS is Mtop in the hold workload, because it is stressed while SAE is high. The most aged NMOS is MoutN in the zeros workload (and MoutbN in ones), whose gate stays high for the whole cycle. These two shifts are held as own rows at ss_lv_cold (15.0 mV and 27.0 mV within 0.5 mV), so that a fault in the weighting of the workloads can't pass unseen.

.. list-table::
   :header-rows: 1

   * - Corner
     - Zeros a (%)
     - Zeros b (%)
     - Ones a (%)
     - Ones b (%)
     - Most aged PMOS (mV)
     - Most aged NMOS (mV)
   * - tt_lv_cold
     - +3.66
     - -0.90
     - -0.90
     - +3.66
     - Mtop 27.02 in hold
     - MoutN 15.00 in zeros
   * - tt_lv_hot
     - +2.84
     - -0.79
     - -0.78
     - +2.86
     - Mtop 27.00 in hold
     - MoutN 15.00 in zeros
   * - ss_lv_cold
     - +3.91
     - -0.89
     - -0.89
     - +3.91
     - Mtop 27.02 in hold
     - MoutN 15.00 in zeros
   * - ss_lv_hot
     - +2.93
     - -0.80
     - -0.78
     - +2.95
     - Mtop 27.01 in hold
     - MoutN 15.00 in zeros
   * - ff_lv_cold
     - +3.41
     - -0.88
     - -0.87
     - +3.42
     - Mtop 27.02 in hold
     - MoutN 15.00 in zeros
   * - ff_lv_hot
     - +2.73
     - -0.75
     - -0.73
     - +2.75
     - Mtop 27.00 in hold
     - MoutN 15.00 in zeros
   * - sf_lv_cold
     - +4.24
     - -0.97
     - -0.96
     - +4.25
     - Mtop 27.02 in hold
     - MoutN 15.00 in zeros
   * - sf_lv_hot
     - +3.09
     - -0.86
     - -0.85
     - +3.11
     - Mtop 27.01 in hold
     - MoutN 15.00 in zeros
   * - fs_lv_cold
     - +3.26
     - -0.78
     - -0.78
     - +3.26
     - Mtop 27.01 in hold
     - MoutN 15.00 in zeros
   * - fs_lv_hot
     - +2.66
     - -0.70
     - -0.68
     - +2.67
     - Mtop 27.00 in hold
     - MoutN 15.00 in zeros


8.4 Estimate of the aged increase
---------------------------------

The aged bench also holds the estimate of section 7 to every run at all 21 corners, for the polarity that slows the most. The estimate has two parts. Equation 4 takes each latch pair at the mean of its two shifts, and the aged offset runs the transient of section 7 again with half of each pair's difference added to one threshold and taken from the other. Under constant data the pairs age unequally, and equation 4 alone falls well short of ngspice. At ss_lv_cold under constant zeros it reads 2.27 % against ngspice's 3.91 % after extraction (2.34 % against 4.27 % on the schematic, and 2.50 % before the regeneration phase ended at the output inverter's trip point), and the aged offset adds 1.33 %. Under balanced data, the hold workload and full stress the pairs age alike and the aged offset is zero.

The table below gives, for the zeros workload and the full-stress run, ngspice's increase and the estimate (%), with the worst error of the corner over the five runs, from the same run. The limit of the error is 35 %.

.. list-table::
   :header-rows: 1

   * - Corner
     - Zeros, ngspice
     - Zeros, equation 4
     - Zeros, aged offset
     - Zeros, estimate
     - Full, ngspice
     - Full, estimate
     - Worst error (%)
   * - tt
     - 2.60
     - 1.31
     - 1.17
     - 2.48
     - 3.43
     - 3.43
     - 5.5 (ones)
   * - tt_lv_cold
     - 3.66
     - 2.11
     - 1.32
     - 3.43
     - 4.85
     - 4.96
     - 6.4 (ones)
   * - tt_lv_hot
     - 2.84
     - 1.33
     - 1.29
     - 2.62
     - 3.82
     - 3.56
     - 10.9 (balanced)
   * - tt_hv_cold
     - 2.27
     - 1.19
     - 1.02
     - 2.21
     - 3.04
     - 3.15
     - 3.5 (full)
   * - tt_hv_hot
     - 2.02
     - 0.88
     - 1.05
     - 1.93
     - 2.68
     - 2.51
     - 11.3 (hold)
   * - ss_lv_cold
     - 3.91
     - 2.27
     - 1.33
     - 3.59
     - 5.07
     - 5.13
     - 8.0 (zeros)
   * - ss_lv_hot
     - 2.93
     - 1.41
     - 1.27
     - 2.68
     - 3.86
     - 3.69
     - 8.6 (zeros)
   * - ss_hv_cold
     - 2.31
     - 1.28
     - 1.06
     - 2.34
     - 3.10
     - 3.29
     - 6.3 (full)
   * - ss_hv_hot
     - 2.05
     - 0.92
     - 1.00
     - 1.92
     - 2.68
     - 2.59
     - 8.1 (hold)
   * - ff_lv_cold
     - 3.41
     - 1.96
     - 1.27
     - 3.23
     - 4.64
     - 4.77
     - 5.3 (zeros)
   * - ff_lv_hot
     - 2.73
     - 1.22
     - 1.23
     - 2.45
     - 3.79
     - 3.36
     - 16.0 (balanced)
   * - ff_hv_cold
     - 2.22
     - 1.11
     - 1.01
     - 2.12
     - 3.01
     - 2.99
     - 6.2 (hold)
   * - ff_hv_hot
     - 1.98
     - 0.82
     - 1.15
     - 1.96
     - 2.67
     - 2.39
     - 16.3 (hold)
   * - sf_lv_cold
     - 4.24
     - 2.56
     - 1.39
     - 3.95
     - 5.57
     - 5.61
     - 6.7 (zeros)
   * - sf_lv_hot
     - 3.09
     - 1.43
     - 1.33
     - 2.76
     - 4.05
     - 3.69
     - 14.1 (balanced)
   * - sf_hv_cold
     - 2.45
     - 1.32
     - 1.03
     - 2.36
     - 3.30
     - 3.37
     - 4.0 (zeros)
   * - sf_hv_hot
     - 2.13
     - 0.92
     - 1.08
     - 2.00
     - 2.79
     - 2.57
     - 13.5 (hold)
   * - fs_lv_cold
     - 3.26
     - 1.85
     - 1.24
     - 3.09
     - 4.45
     - 4.59
     - 5.4 (ones)
   * - fs_lv_hot
     - 2.66
     - 1.19
     - 1.17
     - 2.37
     - 3.70
     - 3.36
     - 13.0 (hold)
   * - fs_hv_cold
     - 2.13
     - 1.12
     - 0.99
     - 2.11
     - 2.88
     - 3.02
     - 4.8 (full)
   * - fs_hv_hot
     - 1.94
     - 0.82
     - 1.01
     - 1.82
     - 2.61
     - 2.41
     - 12.1 (hold)


8.5 Aged-delay test
-------------------

``make`` runs the aged bench on the committed schematic at all 21 corners (``make aged-schematic``) before signoff, and fails when the worse-polarity delay shortens with aging at any corner and workload, when a polarity never switches fresh, or when the estimate misses 35 %. The table below gives the least increase of the worse-polarity delay over the five runs, the largest speed-up of one polarity and the least sensing voltage after aging, from the clean-clone CI run of commit e6faabd. The worst error of the estimate was 21.5 % at ff_hv_hot.

.. list-table::
   :header-rows: 1

   * - Corner
     - Fresh delay (ps)
     - Least increase, worse polarity (%)
     - Largest speed-up of one polarity (%)
     - Sensing voltage after aging (VDD)
   * - tt
     - 122.8
     - 0.84
     - 0.93
     - 0.976
   * - tt_lv_cold
     - 150.1
     - 1.22
     - 1.23
     - 0.952
   * - tt_lv_hot
     - 152.0
     - 0.97
     - 0.78
     - 0.958
   * - tt_hv_cold
     - 95.7
     - 0.73
     - 0.88
     - 0.988
   * - tt_hv_hot
     - 108.5
     - 0.68
     - 0.58
     - 0.980
   * - ss_lv_cold
     - 174.0
     - 1.32
     - 1.26
     - 0.928
   * - ss_lv_hot
     - 176.5
     - 0.98
     - 0.86
     - 0.941
   * - ss_hv_cold
     - 108.2
     - 0.73
     - 0.93
     - 0.983
   * - ss_hv_hot
     - 124.2
     - 0.67
     - 0.63
     - 0.972
   * - ff_lv_cold
     - 129.5
     - 1.16
     - 1.19
     - 0.969
   * - ff_lv_hot
     - 131.1
     - 0.97
     - 0.71
     - 0.970
   * - ff_hv_cold
     - 84.4
     - 0.74
     - 0.80
     - 0.992
   * - ff_hv_hot
     - 94.7
     - 0.68
     - 0.54
     - 0.986
   * - sf_lv_cold
     - 162.8
     - 1.46
     - 1.24
     - 0.919
   * - sf_lv_hot
     - 154.7
     - 1.05
     - 0.84
     - 0.946
   * - sf_hv_cold
     - 99.7
     - 0.81
     - 0.89
     - 0.983
   * - sf_hv_hot
     - 109.6
     - 0.71
     - 0.61
     - 0.976
   * - fs_lv_cold
     - 142.7
     - 1.09
     - 1.17
     - 0.969
   * - fs_lv_hot
     - 151.5
     - 0.93
     - 0.72
     - 0.964
   * - fs_hv_cold
     - 93.2
     - 0.68
     - 0.85
     - 0.992
   * - fs_hv_hot
     - 108.2
     - 0.66
     - 0.56
     - 0.981

9 Offset of other mismatch draws
================================

Row 2 is the sigma of 30 samples drawn with signoff's own seeds (1 to 30 at every corner). Two own runs draw other seeds through ``signoff sim`` on the extracted netlist of the committed layout. ``make offset-500`` takes 500 samples a corner from seed 1020001 on, and a new sizing must read at most 14.2 mV at every corner before it is committed, the one-sided 95 % bound of row 2 for 500 samples. ``make offset-check`` takes 30 samples a corner from seed 1010001 on and holds them to 11.7 mV, which is 15 mV over 1.28, the one-sided 95 % bound on a sigma of 30 samples. It needs a true sigma of about 9.6 mV to pass a corner with 95 % probability, so it runs on every committed sizing and its misses are listed rather than holding the search. Neither runs in CI. Both refuse a corner whose sigma reads 0, because mismatch always spreads the samples and a sigma of 0 means that none was applied.

For the searched sizing, ``make offset-500`` and ``make offset-check`` read the figures below on 2026-12-26, on the extraction of the committed layout. Every corner holds the pre-commit bound of 14.2 mV, with 12.83 mV at ss_lv_hot at worst. The 30 samples of ``make offset-check`` miss 11.7 mV at every corner (12.05 mV to 14.15 mV), which signoff/pending lists. ``make offset-500`` took 46 minutes of wall time on this machine, while other runs shared its cores.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sigma of 500 samples (mV)
     - Pre-commit bound of 14.2 mV
     - Sigma of 30 samples (mV)
     - Bound of 11.7 mV
   * - tt
     - 11.78
     - met
     - 12.97
     - missed
   * - tt_lv_cold
     - 12.13
     - met
     - 13.32
     - missed
   * - tt_lv_hot
     - 12.42
     - met
     - 13.69
     - missed
   * - tt_hv_cold
     - 11.29
     - met
     - 12.43
     - missed
   * - tt_hv_hot
     - 11.90
     - met
     - 13.18
     - missed
   * - ss_lv_cold
     - 12.78
     - met
     - 14.06
     - missed
   * - ss_lv_hot
     - 12.83
     - met
     - 14.15
     - missed
   * - ss_hv_cold
     - 11.65
     - met
     - 12.84
     - missed
   * - ss_hv_hot
     - 12.20
     - met
     - 13.48
     - missed
   * - ff_lv_cold
     - 11.59
     - met
     - 12.72
     - missed
   * - ff_lv_hot
     - 12.08
     - met
     - 13.36
     - missed
   * - ff_hv_cold
     - 10.93
     - met
     - 12.05
     - missed
   * - ff_hv_hot
     - 11.62
     - met
     - 12.89
     - missed
   * - sf_lv_cold
     - 12.64
     - met
     - 13.89
     - missed
   * - sf_lv_hot
     - 12.72
     - met
     - 14.04
     - missed
   * - sf_hv_cold
     - 11.43
     - met
     - 12.60
     - missed
   * - sf_hv_hot
     - 12.04
     - met
     - 13.32
     - missed
   * - fs_lv_cold
     - 11.80
     - met
     - 12.96
     - missed
   * - fs_lv_hot
     - 12.25
     - met
     - 13.54
     - missed
   * - fs_hv_cold
     - 11.22
     - met
     - 12.34
     - missed
   * - fs_hv_hot
     - 11.82
     - met
     - 13.11
     - missed

The hand sizing was committed before the pre-commit bound was set. ``make offset-check`` read the figures below for it, and missed 11.7 mV at 10 of the 21 corners, with 12.61 mV at ss_lv_cold at worst.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean (mV)
     - Sigma (mV)
     - Pre-commit bound
   * - tt
     - 2.91
     - 11.61
     - met
   * - tt_lv_cold
     - 2.74
     - 12.04
     - missed
   * - tt_lv_hot
     - 3.13
     - 12.10
     - missed
   * - tt_hv_cold
     - 2.58
     - 11.17
     - met
   * - tt_hv_hot
     - 3.06
     - 11.60
     - met
   * - ss_lv_cold
     - 2.84
     - 12.61
     - missed
   * - ss_lv_hot
     - 3.19
     - 12.41
     - missed
   * - ss_hv_cold
     - 2.62
     - 11.52
     - met
   * - ss_hv_hot
     - 3.09
     - 11.84
     - missed
   * - ff_lv_cold
     - 2.69
     - 11.54
     - met
   * - ff_lv_hot
     - 3.09
     - 11.79
     - missed
   * - ff_hv_cold
     - 2.60
     - 10.84
     - met
   * - ff_hv_hot
     - 3.04
     - 11.38
     - met
   * - sf_lv_cold
     - 2.96
     - 12.50
     - missed
   * - sf_lv_hot
     - 3.21
     - 12.36
     - missed
   * - sf_hv_cold
     - 2.71
     - 11.32
     - met
   * - sf_hv_hot
     - 3.11
     - 11.71
     - missed
   * - fs_lv_cold
     - 2.56
     - 11.70
     - met
   * - fs_lv_hot
     - 3.04
     - 11.90
     - missed
   * - fs_hv_cold
     - 2.52
     - 11.12
     - met
   * - fs_hv_hot
     - 3.03
     - 11.55
     - met

``make offset-500`` read the figures below for the hand sizing, in 70 minutes of wall time and 473 CPU minutes on this machine. Every corner holds row 2, with 11.89 mV at ss_lv_cold at worst, so the sigma of the hand sizing lies near 12 mV, where signoff's own 30 samples read 9.47 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean (mV)
     - Sigma (mV)
     - Row 2
   * - tt
     - 0.14
     - 10.96
     - met
   * - tt_lv_cold
     - -0.08
     - 11.33
     - met
   * - tt_lv_hot
     - 0.25
     - 11.45
     - met
   * - tt_hv_cold
     - -0.05
     - 10.56
     - met
   * - tt_hv_hot
     - 0.29
     - 11.00
     - met
   * - ss_lv_cold
     - -0.14
     - 11.89
     - met
   * - ss_lv_hot
     - 0.22
     - 11.76
     - met
   * - ss_hv_cold
     - -0.11
     - 10.89
     - met
   * - ss_hv_hot
     - 0.26
     - 11.23
     - met
   * - ff_lv_cold
     - -0.02
     - 10.87
     - met
   * - ff_lv_hot
     - 0.27
     - 11.16
     - met
   * - ff_hv_cold
     - 0.02
     - 10.26
     - met
   * - ff_hv_hot
     - 0.32
     - 10.77
     - met
   * - sf_lv_cold
     - 0.03
     - 11.77
     - met
   * - sf_lv_hot
     - 0.27
     - 11.68
     - met
   * - sf_hv_cold
     - 0.05
     - 10.69
     - met
   * - sf_hv_hot
     - 0.30
     - 11.10
     - met
   * - fs_lv_cold
     - -0.17
     - 11.02
     - met
   * - fs_lv_hot
     - 0.20
     - 11.30
     - met
   * - fs_hv_cold
     - -0.14
     - 10.50
     - met
   * - fs_hv_hot
     - 0.24
     - 10.96
     - met

10 Sizing search
================

10.1 Method
-----------

``python -m lacsa.search`` (``make search``) sizes the seven device groups below in two stages. Each group's width lies on a logarithmic scale from 0.42 um to 5 um, snapped to the kit's 5 nm grid, and its length is one of 0.15, 0.18, 0.2, 0.25, 0.35 and 0.5 um. Mtop and Mbottom are drawn as two fingers, so their widths start at 0.84 um and move on 10 nm, and the layout generator refuses a finger under 0.42 um.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
   * - pass
     - Mpass, MpassBar
   * - up
     - Mup, MupBar
   * - down
     - Mdown, MdownBar
   * - top
     - Mtop
   * - bottom
     - Mbottom
   * - outp
     - MoutP, MoutbP
   * - outn
     - MoutN, MoutbN

Every row is held with a margin of its own, scaled to its limit, so that no row outweighs another. The scaled margin is (limit - value) / limit for a maximum and (value - limit) / limit for a minimum. Row 6c has a limit of 0 and is scaled by row 6's 25 %. A trial's slack on a row is its scaled margin less the row's margin, and its least slack is the least over the held rows. The corners are those that bounded each row in the extracted signoff runs of the hand sizing. The held rows are listed below.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Corners
     - Margin
     - Held at
   * - 1
     - Sensing delay, sense bench
     - ss_lv_cold, ss_lv_hot
     - 10 %
     - <= 270 ps
   * - 2
     - Offset sigma of section 10.2 (the tables' estimate in the estimate stage, the pairs' sensitivities in the ngspice stage) times its calibration
     - ss_lv_cold
     - 10 %
     - <= 13.5 mV
   * - 3
     - Sensing voltage, sense bench
     - ss_lv_cold, sf_hv_hot
     - 10 %
     - >= 0.77 VDD
   * - 3a
     - Sensing voltage after aging, aged bench
     - ss_lv_cold
     - 10 %
     - >= 0.77 VDD
   * - 4
     - Energy per sense, sense bench
     - ff_hv_hot, fs_hv_hot
     - 5 %
     - <= 142.5 fJ
   * - 5
     - Idle leakage, leak bench
     - ff_hv_hot
     - 50 %
     - <= 25 nA
   * - 6
     - Aged delay increase, aged bench
     - ss_lv_cold
     - 20 %
     - <= 20 %
   * - 6c
     - Least aged increase, aged bench
     - ss_lv_cold
     - 0, scaled by 25 %
     - >= 0 %

The offset bound of 13.5 mV is the sigma at which 500 samples read at most 14.2 mV with 95 % probability, so that a held sizing passes ``make offset-500`` at a corner with that probability. Each offset figure has a calibration, the ratio of the 500-sample sigma at ss_lv_cold to the figure, taken at the last sizing that ``make offset-500`` ran. ``make offset-calibration`` writes both to sizing/latch_sa.calibration.json from the runs of ``make offset-500`` and the extraction of ``make extract``. The winning node's level (restoration) is measured and written for every trial, and not held, because three recorded attempts found no sizing that holds it with the other rows.

The estimate stage runs Optuna's TPE sampler on the estimates of section 10.2 alone, on the last extraction of the committed sizing resized to each trial (section 10.3), and maximizes the least slack over the rows that the estimate covers (1, 2, 4, 5, and 6 by equation 4 with every device at its full-stress shift). A trial costs about 2 CPU seconds, and the trials run on every core in batches. The four sizings of largest least slack go on to the ngspice stage.

The ngspice stage first runs the known points, each on the extraction of its own layout: the committed sizing and the hand sizing (sizing/latch_sa.hand.json), or the files given to ``--enqueue``, then the equation seeds and the estimate stage's four. The best of them is the centre of a trust region, in which every width may move at most a factor of 1.5 from the centre's and every length stays at the centre's or a neighbour of it in the list. TPE draws trials in the region, each run on the centre's extraction resized to its sizes. The study minimizes the least slack's shortfall while no trial is feasible, and the floorplan area among trials that keep every margin once one is. A trial that ranks above the centre is drawn, extracted by ``signoff extract`` and run again on its own extraction, and only that run can make it the new centre. The aged bench runs only for a trial that holds every other row. The chosen sizing is the feasible trial of least area that was run on its own extraction. Every trial is written to trials.csv in the run folder with its sizes, figures and scaled margins, and the estimate stage's trials to estimate.csv. Trials, seeds and the region are counts, and the sampler seeds are fixed.

The equation seeds are a family. The load and wiring energy of the committed sizing's extraction at ff_hv_hot and fs_hv_hot is subtracted from row 4's 150 fJ, and each seed spends 70 %, 75 %, 80 %, 85 % or 90 % of what is left. For each length of the pull-down pair, the pair is widened until the calibrated offset estimate meets 13.5 mV, every other group is scaled by one factor to the largest that keeps the estimated energy within the seed's share, and the length of least estimated delay at ss_lv_cold is kept. A seed that the estimate does not hold is still run, as a record of the equations.

Before a sizing is committed, ``make offset-500`` must read at most 14.2 mV at every corner, with the seeds of section 9, which were fixed before the search and are recorded with the sizing. A sizing that fails it is given back to the search with ``--refuse`` and is then held infeasible. The record of the search runs and of the benchmark against plain TPE and random sampling is kept in the latch_sa sizing search record.

10.2 Estimates
--------------

The estimates below are read from the device tables. A geometry between the swept ones is blended from its four neighbours, linear in W and 1/L for the currents and capacitances and in log W and log L for the threshold sigma.

.. list-table::
   :header-rows: 1

   * - Estimate
     - Method
     - Compared with
   * - Offset sigma, pair sensitivities (ngspice stage)
     - The offset bench, mismatch off, run once as it is and once with the threshold of one device of each matched pair raised by 10 mV through a gate-series source. The offset moved per threshold moved is the pair's slope, and the sigma is the root sum of squares of each slope times the pair's threshold sigma from the tables, times the square root of 2.
     - At ss_lv_cold on the extracted netlist, six sizings read 0.944 to 1.039 times the sigma of 500 samples (latch_sa sizing search record, section 5).
   * - Offset sigma, tables (estimate stage)
     - The threshold sigma of each matched pair, weighted by its gm over the pull-down pair's gm at SAE 50 %, root sum of squares, referred to the bitline by the lag of the latch nodes behind it at SAE 50 % (case E1 of the design review)
     - A 10 mV step on Mdown's threshold moved the bisected offset by 1.17 mV per mV at tt on the schematic, and the estimate's lag is 1.22 (tests/test_offset.py). For the hand sizing the estimate reads 12.18 mV at ss_lv_cold on the extracted netlist, against 11.89 mV of the 500 samples of section 9.
   * - Idle leakage
     - The tables' off currents at VDS = VDD of every device that is off across VDD in each static state, the worst state
     - 13.03 nA against the leak bench's 13.04 nA at ff, 1.98 V and 125 C on the schematic (tests/test_leakage_energy.py)
   * - Energy per sense
     - The switched capacitances of the latch nodes, BOT, TOP, the outputs and loads, the enable gates and the wiring, in a sense step and a restore step. Short-circuit and crowbar current are left out.
     - 100.8 fJ against the sense bench's 106.0 fJ at ff, 1.98 V and 125 C on the schematic (tests/test_leakage_energy.py)

At SAE 50 % the pull-up pair has no gate drive and the pass pair no drain voltage yet, so the pull-down pair carries nearly all of the offset sigma. The search judges the offset from an estimate, because a few fixed samples would let it keep a lucky draw, and scales it by the calibration of section 10.1. The tables' estimate takes the lag from a transient that starts with S and SB on their bitlines, so it reads a narrow pass pair's lag short. For the hand sizing it read 11.56 mV at ss_lv_cold against 11.89 mV of 500 samples (a ratio of 1.028), and for a sizing with a pass pair of 0.985 um 12.79 mV against 14.69 mV (1.149). The pairs' sensitivities read the lag from the bench itself, 1.40 mV per mV for the hand sizing and 1.54 mV per mV for the other, and they follow the 500 samples within 6 %. The ngspice stage therefore holds the sensitivity figure, at four offset benches a trial, and the estimate stage keeps the tables' estimate, which costs no simulation.

10.3 Trial netlists
-------------------

A trial's netlist is the extraction of its centre (or of the committed sizing in the estimate stage) with every transistor resized to the trial's sizes, so that the extracted wiring stands as the allowance for the trial's layout. Junction areas scale with the width, a resistor that ends on a drain or source scales inversely with its device's width, and every capacitor scales with the planned height of the block. For Mup and MupBar at 3.0 um and Mtop at 4.0 um, with the other devices of the hand sizing, the resized netlist and the netlist that Magic extracted from that sizing's own layout read within 1.1 % in delay, 1.7 % in energy and 1.5 % in the winning node's level at ss_lv_hot, sf_hv_hot and fs_hv_hot (sense bench, a probe outside CI). Within the trust region's factor of 1.5 the wiring is therefore that of a floorplan near the trial's own.

11 Not characterised
====================

The winning node reaches only 0.72 VDD to 0.81 VDD at the sensing time, against the project's own 0.9 VDD, and is recorded as out of reach with the present floorplan. The 30 samples of ``make offset-check`` miss their 11.7 mV bound at every corner (section 9). With the extracted wiring of the hand sizing raised by 15 % in capacitance and 20 % in resistance, a run outside signoff read 283 ps at ss_lv_hot and 150.6 fJ at fs_hv_hot. That wiring corner has not been run on the searched sizing, which reads 140.4 fJ with its extracted wiring. Kickback is not characterised yet. The aged delay is characterised at the end of the lifetime only, because the study's runs against stress time and supply are not made yet.
