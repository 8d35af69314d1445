* history.sp    latch_sa read of opposite data after a minimum precharge

.include stimulus.sp

* ----------------------------------------------------------------------------
* Timing (s). The precharge is on for t_pc after SAE falls, and the second
* read starts as it is released, the way an array running at its shortest
* cycle would drive the block.
* ----------------------------------------------------------------------------
.param t_pc       = 2.0n
.param t_release  = 1.0n
.param t_develop  = 150p
.param t_sense    = 900p
.param edge       = 50p
.param t_rise_1   = {t_release + t_develop}
.param t_fall_1   = {t_rise_1 + t_sense}
.param t_release2 = {t_fall_1 + edge + t_pc}
.param t_rise_2   = {t_release2 + t_develop}
.param t_fall_2   = {t_rise_2 + t_sense}
.param t_stop     = {t_fall_2 + 200p}

* ----------------------------------------------------------------------------
* Supplies, controls and the block
* ----------------------------------------------------------------------------
Vsupply  vdd 0 {vdd}
Vpre     pre_b 0 pwl(0 {vdd} {t_fall_1+edge} {vdd} {t_fall_1+2*edge} 0
+                    {t_release2-edge} 0 {t_release2} {vdd})
Vsaen    sae_n 0 pwl(0 {vdd} {t_rise_1} {vdd} {t_rise_1+edge} 0 {t_fall_1} 0 {t_fall_1+edge} {vdd}
+                    {t_rise_2} {vdd} {t_rise_2+edge} 0 {t_fall_2} 0 {t_fall_2+edge} {vdd})
Vsaebn   saeb_n 0 pwl(0 0 {t_rise_1} 0 {t_rise_1+edge} {vdd} {t_fall_1} {vdd} {t_fall_1+edge} 0
+                     {t_rise_2} 0 {t_rise_2+edge} {vdd} {t_fall_2} {vdd} {t_fall_2+edge} 0)
Vcell_1  cell_1 0 pwl(0 0 {t_release} 0 {t_release+10p} 1 {t_fall_1} 1 {t_fall_1+10p} 0)
Vcell_2  cell_2 0 pwl(0 0 {t_release2} 0 {t_release2+10p} 1 {t_fall_2} 1 {t_fall_2+10p} 0)
Vamp     amp 0 dc {dvbl*cbl/200p}
Vp_rel2  p_release2 0 {t_release2}
Vp_pc    p_pc 0 {t_pc}

* the first read discharges BL, the second BLB
Xbl      bl  pre_b amp cell_1 vdd bitline
Xblb     blb pre_b amp cell_2 vdd bitline
Xsae     sae_n  sae  vdd 0 enable_driver
Xsaeb    saeb_n saeb vdd 0 enable_driver
Xdut     bl blb sae saeb out outb vdd 0 latch_sa
Cout     out 0 {cload}
Coutb    outb 0 {cload}

.ic v(bl)={vdd} v(blb)={vdd}
.tran 2p {t_stop}

.control
set noaskquit
run
let supply   = v(vdd)[0]
let half     = supply / 2
let release2 = v(p_release2)[0]
meas tran t50_1 when v(sae)=$&half rise=1
meas tran t50_2 when v(sae)=$&half rise=2

* bitline differential left by the first read as the second starts
let residual = v(bl) - v(blb)
meas tran residual_v find residual at=$&release2

* both decisions, 1 when right
let sep = v(out) - v(outb)
let t_decide_1 = t50_1 + 800e-12
let t_decide_2 = t50_2 + 800e-12
meas tran first find sep at=$&t_decide_1
meas tran second find sep at=$&t_decide_2
let history_mv = 1e3 * abs(residual_v)
let reads_right = (first lt 0) & (second gt 0)
let precharge_ps = 1e12 * v(p_pc)[0]
print history_mv reads_right precharge_ps
.endc
.end
