* workload.sp    latch_sa read cycles for the activity factors of aging

.include stimulus.sp

* ----------------------------------------------------------------------------
* Timing (s). Each cycle starts as the precharge turns on. The precharge is
* released after t_pc, the cell is on for the develop time and 1.3 ns more,
* and SAE is high for t_high from t_develop after the release.
* ----------------------------------------------------------------------------
.param t_pc      = 2.0n
.param t_develop = 150p
.param t_cell    = 1.3n
.param edge      = 50p
.param t_high    = 1.3n
.param t_period  = {t_pc + t_develop + t_high + edge}

* Data, set per workload: each bitline's cell is on in the cycles from its
* first, once every data_every cycles, and never when its on value is 0.
.param bl_on     = 1
.param bl_first  = 0
.param blb_on    = 0
.param blb_first = 0
.param data_every = 1

* ----------------------------------------------------------------------------
* Supplies, controls and the block
* ----------------------------------------------------------------------------
Vsupply  vdd 0 {vdd}
Vpre     pre_b 0 pulse(0 {vdd} {t_pc} {edge} {edge} {t_develop + t_high} {t_period})
Vsaen    sae_n 0 pulse({vdd} 0 {t_pc + t_develop} {edge} {edge} {t_high - edge} {t_period})
Vsaebn   saeb_n 0 pulse(0 {vdd} {t_pc + t_develop} {edge} {edge} {t_high - edge} {t_period})
Vcell    cell_bl 0 pulse(0 {bl_on} {t_pc + bl_first * t_period} 10p 10p {t_develop + t_cell}
+                        {data_every * t_period})
Vcellb   cell_blb 0 pulse(0 {blb_on} {t_pc + blb_first * t_period} 10p 10p {t_develop + t_cell}
+                         {data_every * t_period})
Vamp     amp 0 dc {dvbl * cbl / 200p}

Xbl      bl  pre_b amp cell_bl  vdd bitline
Xblb     blb pre_b amp cell_blb vdd bitline
Xsae     sae_n  sae  vdd 0 enable_driver
Xsaeb    saeb_n saeb vdd 0 enable_driver
Xdut     bl blb sae saeb out outb vdd 0 latch_sa
Cout     out 0 {cload}
Coutb    outb 0 {cload}

.ic v(bl)={vdd} v(blb)={vdd}
.end
