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

OUT and OUTB are both low while SAE is low. They are complementary only while SAE is high after sensing, and both return low when SAE falls, so a decision must be captured before SAE falls.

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

The devices are sized by hand calculation, trimmed by schematic and extracted runs of the benches. Widths and lengths are in um.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W
     - L
   * - Mpass, MpassBar
     - pfet_01v8
     - 1.50
     - 0.18
   * - Mtop
     - pfet_01v8
     - 1.00
     - 0.15
   * - Mup, MupBar
     - pfet_01v8
     - 0.60
     - 0.20
   * - Mdown, MdownBar
     - nfet_01v8
     - 2.50
     - 0.25
   * - Mbottom
     - nfet_01v8
     - 1.00
     - 0.15
   * - MoutP, MoutbP
     - pfet_01v8
     - 1.20
     - 0.20
   * - MoutN, MoutbN
     - nfet_01v8
     - 0.42
     - 0.15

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

The block measures 3.22 um by 13.21 um (42.54 um^2). Both stretch rows (40 um^2 and a width of 2.4 um) are missed, because the ring and its spacing take about 0.9 um of the width.

6 Characteristics
=================

The figures below were measured by ``signoff run signoff/latch_sa.toml`` on the netlist that Magic extracted from the layout with resistance and capacitance, at the 21 corners of the specification (tt at 1.80 V and 27 C, and tt, ss, ff, sf and fs at 1.62 V or 1.98 V and -40 C or 125 C). The run ended SIGNOFF OPEN, with DRC, LVS and extraction clean. Each figure is the worst over the corners named in the specification and over both data polarities.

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
     - 270.9 ps
     - ss_lv_hot
   * - 2
     - Offset sigma, 30 samples
     - <= 15 mV
     - 9.47 mV
     - ss_lv_cold
   * - 3
     - Sensing voltage at fresh delay + 100 ps
     - >= 0.7 VDD
     - 0.907 VDD
     - sf_lv_cold
   * - 4
     - Energy per sense at 1.98 V
     - <= 150 fJ
     - 145.9 fJ
     - fs_hv_hot
   * - 5
     - Idle leakage at ff and 125 C
     - <= 50 nA
     - 13.1 nA
     - ff_hv_hot

The project's own rows of the same run are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst
     - Corner
   * - Offset with mismatch off
     - <= 2 mV
     - 0.49 mV
     - tt_lv_hot
   * - Delay difference of the two polarities
     - <= 2 %
     - 0.23 %
     - ff_hv_hot
   * - Error of the trimmed bitline differential, worse polarity
     - <= 1 mV
     - 0.16 mV
     - ff_lv_hot
   * - Bitline differential left after 2.0 ns of precharge
     - <= 2 mV
     - 0.09 mV
     - sf_lv_cold
   * - Winning node at fresh delay + 100 ps
     - >= 0.9 VDD
     - 0.743 VDD, missed
     - sf_hv_hot

The offset of row 2 is the bitline differential v(BL) - v(BLB) at SAE 50 % at which the decision flips, the reference of the 100 mV condition, and OUT wins above it. That differential still ramps when the latch decides, so a static source in series with BL reads about 1.17 times its value at tt on the schematic, and a static offset sigma would read lower by that factor.

With 30 other mismatch samples (``signoff sim signoff/latch_sa.toml offset --seed 1 --samples 30``) the offset sigma read 7.7 mV to 8.9 mV over the 21 corners.

7 Delay estimate
================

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

The prediction check (``python -m lacsa.predict``) holds both figures to ngspice within 35 %. It runs as the command bench predict of signoff on the extracted netlist, with the fresh and the aged transients of the sense bench in one ngspice session, each stopped when SAE falls, and with every gate shifted by a source in series (30 mV on every PMOS, 15 mV on every NMOS). The figures below are from that bench in ``signoff run signoff/latch_sa.toml``, in the clean-clone CI run of commit 63e24ef, for the worse polarity.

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
     - 3.51
     - 2.5
   * - tt_lv_cold
     - 227.7
     - 212.9
     - 6.5
     - 4.84
     - 5.17
     - 6.7
   * - tt_lv_hot
     - 229.8
     - 210.1
     - 8.6
     - 3.81
     - 3.57
     - 6.3
   * - tt_hv_cold
     - 150.0
     - 137.5
     - 8.3
     - 3.04
     - 3.27
     - 7.4
   * - tt_hv_hot
     - 168.8
     - 152.5
     - 9.7
     - 2.68
     - 2.54
     - 5.0
   * - ss_lv_cold
     - 267.5
     - 256.5
     - 4.1
     - 5.06
     - 5.42
     - 7.1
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
     - 3.37
     - 9.1
   * - ss_hv_hot
     - 195.3
     - 180.4
     - 7.6
     - 2.68
     - 2.60
     - 3.0
   * - ff_lv_cold
     - 194.9
     - 181.5
     - 6.9
     - 4.64
     - 4.89
     - 5.4
   * - ff_lv_hot
     - 197.3
     - 178.6
     - 9.5
     - 3.79
     - 3.40
     - 10.3
   * - ff_hv_cold
     - 131.3
     - 118.7
     - 9.6
     - 3.00
     - 3.14
     - 4.6
   * - ff_hv_hot
     - 146.9
     - 131.1
     - 10.7
     - 2.67
     - 2.45
     - 8.3
   * - sf_lv_cold
     - 238.7
     - 215.8
     - 9.6
     - 5.57
     - 6.02
     - 8.1
   * - sf_lv_hot
     - 227.1
     - 203.2
     - 10.5
     - 4.05
     - 3.84
     - 5.3
   * - sf_hv_cold
     - 152.2
     - 135.6
     - 10.9
     - 3.30
     - 3.61
     - 9.6
   * - sf_hv_hot
     - 166.4
     - 147.9
     - 11.1
     - 2.79
     - 2.69
     - 3.5
   * - fs_lv_cold
     - 224.5
     - 218.0
     - 2.9
     - 4.44
     - 4.63
     - 4.3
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

The worst errors are 11.1 % for the fresh delay at sf_hv_hot and 10.3 % for the aged increase at ff_lv_hot. The estimate reads 3 % to 11 % short at every corner. Of the extracted wiring resistance it contains only the path from Mbottom to the NMOS pair. The faults predicted_delay_doubled and equation_4_doubled of the signoff configuration double the estimated delay and the terms of equation 4, and each must make the check fail.

8 Not characterised
===================

The aged sensing delay of row 6 and its conditions (rows 6a to 6c) are not measured, because the aging model and the aged bench are not built yet. The winning node reaches only 0.74 VDD to 0.82 VDD at the sensing time, against the project's own 0.9 VDD. With the extracted wiring raised by 15 % in capacitance and 20 % in resistance, a run outside signoff read 283 ps at ss_lv_hot and 150.6 fJ at fs_hv_hot, so row 4 has no margin for wiring above its extracted value. Kickback and a 500-sample offset run are not characterised yet.
