* sense.sp    latch_sa sensing delay, sensing voltage and energy

.include stimulus.sp

* ----------------------------------------------------------------------------
* Timing (s)
* ----------------------------------------------------------------------------
.param t_release = 1.0n
.param t_rise    = 1.15n
.param t_fall    = 2.45n
.param t_restore = 2.7n
.param t_end     = 4.8n
.param edge      = 50p

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
Vsupply  vdd 0 {vdd}
Vbench   vbench 0 {vdd}
Vpre     pre_b 0 pulse(0 {vdd} {t_release} {edge} {edge} {t_restore-t_release-edge} 10n)
Vsaen    sae_n 0 pulse({vdd} 0 {t_rise} {edge} {edge} {t_fall-t_rise-edge} 10n)
Vsaebn   saeb_n 0 pulse(0 {vdd} {t_rise} {edge} {edge} {t_fall-t_rise-edge} 10n)
Vcell    cell_on 0 pulse(0 1 {t_release} 10p 10p {t_fall-t_release} 10n)
Vamp_a   amp_a 0 dc 0
Vamp_b   amp_b 0 dc 0
Vzero    zero 0 dc 0

* parameters read by the control block
Vp_dvbl  p_dvbl 0 {dvbl}
Vp_cbl   p_cbl 0 {cbl}
Vp_rise  p_rise 0 {t_rise}
Vp_fall  p_fall 0 {t_fall}
Vp_end   p_end 0 {t_end}

* ----------------------------------------------------------------------------
* Polarity a: BL discharged, OUTB must rise
* ----------------------------------------------------------------------------
Xbl_a    bl_a  pre_b amp_a cell_on vbench bitline
Xblb_a   blb_a pre_b zero  cell_on vbench bitline
Xsae_a   sae_n  sae_a  vbench 0 enable_driver
Xsaeb_a  saeb_n saeb_a vbench 0 enable_driver
Vdd_a    vdd vdd_a 0
Vbl_a    bl_a bl_pin_a 0
Vblb_a   blb_a blb_pin_a 0
Vsae_a   sae_a sae_pin_a 0
Vsaeb_a  saeb_a saeb_pin_a 0
Xdut_a   bl_pin_a blb_pin_a sae_pin_a saeb_pin_a out_a outb_a vdd_a 0 latch_sa
Cout_a   out_a 0 {cload}
Coutb_a  outb_a 0 {cload}

* ----------------------------------------------------------------------------
* Polarity b: BLB discharged, OUT must rise
* ----------------------------------------------------------------------------
Xbl_b    bl_b  pre_b zero  cell_on vbench bitline
Xblb_b   blb_b pre_b amp_b cell_on vbench bitline
Xsae_b   sae_n  sae_b  vbench 0 enable_driver
Xsaeb_b  saeb_n saeb_b vbench 0 enable_driver
Vdd_b    vdd vdd_b 0
Vbl_b    bl_b bl_pin_b 0
Vblb_b   blb_b blb_pin_b 0
Vsae_b   sae_b sae_pin_b 0
Vsaeb_b  saeb_b saeb_pin_b 0
Xdut_b   bl_pin_b blb_pin_b sae_pin_b saeb_pin_b out_b outb_b vdd_b 0 latch_sa
Cout_b   out_b 0 {cload}
Coutb_b  outb_b 0 {cload}

.ic v(bl_a)={vdd} v(blb_a)={vdd} v(bl_b)={vdd} v(blb_b)={vdd}

.control
set noaskquit
let supply   = @vsupply[dc]
let dvbl     = @vp_dvbl[dc]
let cbl      = @vp_cbl[dc]
let t_rise   = @vp_rise[dc]
let t_fall   = @vp_fall[dc]
let t_end    = @vp_end[dc]
let half     = supply / 2
let window   = 1000e-12
let step     = 1e-12

* cell current for the nominal timing, then trimmed so that the differential
* is dvbl when SAE crosses 50 %
let amp_nominal = dvbl * cbl / 200e-12
alter vamp_a dc = $&amp_nominal
alter vamp_b dc = $&amp_nominal
tran 2p 1.4n
meas tran t50_a when v(sae_a)=$&half rise=1
meas tran t50_b when v(sae_b)=$&half rise=1
let diff_a = v(blb_a) - v(bl_a)
let diff_b = v(bl_b) - v(blb_b)
meas tran dv_a find diff_a at=$&t50_a
meas tran dv_b find diff_b at=$&t50_b
let amp_a = amp_nominal * dvbl / dv_a
let amp_b = amp_nominal * dvbl / dv_b
alter vamp_a dc = $&amp_a
alter vamp_b dc = $&amp_b
destroy all

* measured cycle
tran 1p $&t_end
meas tran t50_a when v(sae_a)=$&half rise=1
meas tran t50_b when v(sae_b)=$&half rise=1
let diff_a = v(blb_a) - v(bl_a)
let diff_b = v(bl_b) - v(blb_b)
meas tran dvbl_a find diff_a at=$&t50_a
meas tran dvbl_b find diff_b at=$&t50_b

* delay on the output that the data must switch, or the window
let stop_a = t50_a + window
let stop_b = t50_b + window
let cross_a = 0
let cross_b = 0
meas tran cross_a when v(outb_a)=$&half rise=1 from=$&t50_a to=$&stop_a
meas tran cross_b when v(out_b)=$&half rise=1 from=$&t50_b to=$&stop_b
let delay_a = window
let delay_b = window
if cross_a > 0
  let delay_a = cross_a - t50_a
end
if cross_b > 0
  let delay_b = cross_b - t50_b
end

* sensing voltage and restoration at fresh delay + 100 ps
let ts_a = t50_a + delay_a + 100e-12
let ts_b = t50_b + delay_b + 100e-12
let sep_a = v(outb_a) - v(out_a)
let sep_b = v(out_b) - v(outb_b)
meas tran vs_a find sep_a at=$&ts_a
meas tran vs_b find sep_b at=$&ts_b
meas tran win_a find v(xdut_a.sb) at=$&ts_a
meas tran win_b find v(xdut_b.s) at=$&ts_b

* energy: supply and bitline charge over the cycle, enable pins on rising edges
let t_from  = t_rise - 100e-12
let rise_to = t_rise + 400e-12
let fall_to = t_fall + 400e-12
meas tran qdd_a integ i(vdd_a) from=$&t_from to=$&t_end
meas tran qdd_b integ i(vdd_b) from=$&t_from to=$&t_end
meas tran qbl_a integ i(vbl_a) from=$&t_from to=$&t_end
meas tran qbl_b integ i(vbl_b) from=$&t_from to=$&t_end
meas tran qblb_a integ i(vblb_a) from=$&t_from to=$&t_end
meas tran qblb_b integ i(vblb_b) from=$&t_from to=$&t_end
meas tran qsae_a integ i(vsae_a) from=$&t_from to=$&rise_to
meas tran qsae_b integ i(vsae_b) from=$&t_from to=$&rise_to
meas tran qsaeb_a integ i(vsaeb_a) from=$&t_fall to=$&fall_to
meas tran qsaeb_b integ i(vsaeb_b) from=$&t_fall to=$&fall_to
let e_a = supply * (qdd_a + qbl_a + qblb_a + qsae_a + qsaeb_a)
let e_b = supply * (qdd_b + qbl_b + qblb_b + qsae_b + qsaeb_b)

* figures, the worse polarity each
let delay_ps       = 1e12 * max(delay_a, delay_b)
let vsense_ratio   = min(vs_a, vs_b) / supply
let restore_ratio  = min(win_a, win_b) / supply
let energy_fj      = 1e15 * max(e_a, e_b)
let dvbl_mv        = 1e3 * min(dvbl_a, dvbl_b)
let dvbl_error_mv  = 1e3 * max(abs(dvbl_a - dvbl), abs(dvbl_b - dvbl))
let delay_skew_pct = 100 * abs(delay_a - delay_b) / min(delay_a, delay_b)
print delay_ps vsense_ratio restore_ratio energy_fj dvbl_mv dvbl_error_mv delay_skew_pct
print delay_a delay_b vs_a vs_b win_a win_b e_a e_b
.endc
.end
