* ----------------------------------------------------------------------------
* stimulus.sp    Common stimulus of the latch_sa benches
* ----------------------------------------------------------------------------

* enable driver, one per enable pin
.subckt enable_driver in out vdd vss
XP out in vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XN out in vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
.ends enable_driver

* bitline with precharge and cell current
* The cell current is amp (in A per V of the node amp) while cell_on is at
* 1 V, so a control block can change it with alter and no reset.
.subckt bitline bl pre_b amp cell_on vdd
XP bl pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
Cbl bl 0 {cbl}
Bcell bl 0 i = v(amp) * v(cell_on)
.ends bitline
