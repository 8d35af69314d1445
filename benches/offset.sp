* offset.sp    latch_sa input offset of one mismatch sample, by bisection

.include stimulus.sp

* ----------------------------------------------------------------------------
* Timing (s)
* ----------------------------------------------------------------------------
.param t_release = 1.0n
.param t_rise    = 1.15n
.param t_fall    = 2.45n
.param edge      = 50p

* ----------------------------------------------------------------------------
* Supplies, controls and the block
* ----------------------------------------------------------------------------
Vsupply  vdd 0 {vdd}
Vpre     pre_b 0 pulse(0 {vdd} {t_release} {edge} {edge} 10n 20n)
Vsaen    sae_n 0 pulse({vdd} 0 {t_rise} {edge} {edge} {t_fall-t_rise-edge} 10n)
Vsaebn   saeb_n 0 pulse(0 {vdd} {t_rise} {edge} {edge} {t_fall-t_rise-edge} 10n)
Vcell    cell_on 0 pulse(0 1 {t_release} 10p 10p 10n 20n)
Vamp_bl  amp_bl 0 dc 0
Vamp_blb amp_blb 0 dc 0
Vp_dvbl  p_dvbl 0 {dvbl}
Vp_cbl   p_cbl 0 {cbl}

Xbl      bl  pre_b amp_bl  cell_on vdd bitline
Xblb     blb pre_b amp_blb cell_on vdd bitline
Xsae     sae_n  sae  vdd 0 enable_driver
Xsaeb    saeb_n saeb vdd 0 enable_driver
Xdut     bl blb sae saeb out outb vdd 0 latch_sa
Cout     out 0 {cload}
Coutb    outb 0 {cload}

.ic v(bl)={vdd} v(blb)={vdd}

.control
set noaskquit

* State between transients is kept in shell variables, because every
* vector of a plot is lost with destroy all.
let supply  = @vsupply[dc]
let dvbl    = @vp_dvbl[dc]
let cbl     = @vp_cbl[dc]
let half    = supply / 2
let stop    = 2.25e-9
set stop    = "$&stop"

* A decision needs no finer step than 5 ps, which takes half the time of
* 2 ps. Over the 630 samples of a signoff run, 20 moved by one bisection
* step (0.2 mV) against 2 ps, and the sigma of no corner by more than 0.02 mV.
set tmax    = 5p
set half    = "$&half"

* The differential is set by altering the cell current, never by alterparam
* and reset, so the sample's mismatch draw stays the same at every step.

* volts of differential per ampere of cell current at SAE 50 %
let amp_nominal = dvbl * cbl / 200e-12
alter vamp_bl dc = $&amp_nominal
alter vamp_blb dc = 0
tran 2p $stop 0 $tmax
meas tran t50 when v(sae)=$half rise=1
let diff = v(blb) - v(bl)
meas tran dv_nominal find diff at=$&t50
let gain = dv_nominal / amp_nominal
let decide_at = t50 + 1000e-12
set gain = "$&gain"
set decide_at = "$&decide_at"
let low  = -dvbl
let high = dvbl
set low  = "$&low"
set high = "$&high"

* decisions at both ends, widened once to VDD/2; 1 when OUT wins
set decision_low  = 0
set decision_high = 0
set widen = 1
repeat 2
  if $widen = 1
    let target  = $low
    let amp_bl  = target lt 0 ? -target / $gain : 0
    let amp_blb = target gt 0 ? target / $gain : 0
    alter vamp_bl dc = $&amp_bl
    alter vamp_blb dc = $&amp_blb
    destroy all
    tran 2p $stop 0 $tmax
    meas tran sep find v(out) at=$decide_at
    meas tran sepb find v(outb) at=$decide_at
    let decision = sep gt sepb
    set decision_low = "$&decision"
    let target  = $high
    let amp_bl  = target lt 0 ? -target / $gain : 0
    let amp_blb = target gt 0 ? target / $gain : 0
    alter vamp_bl dc = $&amp_bl
    alter vamp_blb dc = $&amp_blb
    destroy all
    tran 2p $stop 0 $tmax
    meas tran sep find v(out) at=$decide_at
    meas tran sepb find v(outb) at=$decide_at
    let decision = sep gt sepb
    set decision_high = "$&decision"
    if $decision_low = $decision_high
      let low  = -$half
      let high = $half
      set low  = "$&low"
      set high = "$&high"
    else
      set widen = 0
    end
  end
end
if $widen = 1
  echo Error: the decision never flips between -VDD/2 and +VDD/2, so the latch is broken
  quit 1
end

* bisection, 10 steps
repeat 10
  let target  = ($low + $high) / 2
  let amp_bl  = target lt 0 ? -target / $gain : 0
  let amp_blb = target gt 0 ? target / $gain : 0
  alter vamp_bl dc = $&amp_bl
  alter vamp_blb dc = $&amp_blb
  set target = "$&target"
  destroy all
  tran 2p $stop 0 $tmax
  meas tran sep find v(out) at=$decide_at
  meas tran sepb find v(outb) at=$decide_at
  let decision = sep gt sepb
  if decision = $decision_low
    set low = "$target"
  else
    set high = "$target"
  end
end

* offset_mv is v(BL) - v(BLB) at SAE 50 % where the decision flips, and OUT
* wins above it. A DC source in series with BL, positive at the BL pin and
* negative at the latch, reads with its own sign, and about 1.17 times its
* value at tt because the latch decides before SAE 50 % on a differential
* that is still growing.
let offset_mv     = 1e3 * ($low + $high) / 2
let systematic_mv = abs(offset_mv)
print offset_mv systematic_mv
.endc
.end
