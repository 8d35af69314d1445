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
