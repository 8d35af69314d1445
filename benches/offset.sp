* offset.sp    latch_sa input offset of one mismatch sample, by a bracketed flip search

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
let supply      = @vsupply[dc]
let dvbl        = @vp_dvbl[dc]
let cbl         = @vp_cbl[dc]
let half        = supply / 2
let high        = 0.75 * supply
let low         = 0.25 * supply
let linear      = 0.45 * supply
let amp_nominal = dvbl * cbl / 200e-12
set supply      = "$&supply"
set dvbl        = "$&dvbl"
set half        = "$&half"
set high        = "$&high"
set low         = "$&low"
set linear      = "$&linear"
set amp_nominal = "$&amp_nominal"

* A decision needs no finer step than 5 ps, which takes half the time of
* 2 ps. Over the 630 samples of a signoff run, 20 moved by one bisection
* step (0.2 mV) against 2 ps, and the sigma of no corner by more than 0.02 mV.
set tmax       = 5e-12
set stop       = 2.25e-9
set window     = 1000e-12
set resolution = 0.2e-3
set proxy_tau  = 150e-12
* The middle halves the bracket at least every third run, and a bracket of
* VDD/2 + dvbl (1.09 V at most) needs 13 halvings to close to 0.2 mV, so
* with the runs before the search the count ends at 3 + 3 * 13 = 42 runs.
set most_runs  = 45

* The latch's nets S and SB (latch_sa's topology) are read at these times
* after SAE 50 %.
set node_s     = xdut.s
set node_sb    = xdut.sb
set reads      = ( 50e-12 75e-12 100e-12 150e-12 200e-12 300e-12 400e-12 550e-12 700e-12 )
set read_count = 9

* The decision is read 1000 ps after SAE 50 %. A run ends earlier once one
* output is above 3/4 VDD and the other below 1/4 VDD, because the latch
* can't turn back from there.
stop when v(out) > $high when v(outb) < $low
stop when v(outb) > $high when v(out) < $low

* Each run gives
*   decision  1 when OUT wins, from the output separation at the decision
*             time, or at the end of a run that ended early
*   nodes     v(S) - v(SB) at each read, or VDD with the decision's sign
*             after a run's end
*   proxy     the output separation at the decision time over VDD/2, held
*             within 1, or exp(time saved / proxy_tau) when the run ended
*             early, with the decision's sign
* The flip is bracketed by decisions alone: lo is the run nearest above
* that OUT lost, hi the run nearest below that OUT won, and lo_prev and
* hi_prev the ones they replaced. Nodes and proxy only place the next run.
*
* phase 0  the nominal run, which also measures the gain and decision time
* phase 1  +dvbl, the other end of the first bracket
* phase 2  -VDD/2 or +VDD/2, once, when both ends decide alike
* phase 3  the search. Runs that ended later, and then those with the
*          smaller output separation, lie nearer the flip. The next run
*          takes the secant through the two nearest runs' node
*          differentials at the latest read where both are below 0.45 VDD
*          and differ. Where that falls outside the bracket, the secant
*          through lo and hi; where that does too, regula falsi on the
*          proxy of lo and hi; and the middle (bisection) when none lies
*          inside or the bracket has not halved in two runs. It lies at
*          least half the resolution inside the bracket.
*
* The differential is set by altering the cell current, never by alterparam
* and reset, so the sample's mismatch draw stays the same in every run.
set phase   = 0
set runs    = 0
set found   = 0
set step    = nominal
set have_lo = 0
set have_hi = 0
set have_lp = 0
set have_hp = 0
set x_lo    = 0
set x_hi    = 0
set x_lp    = 0
set x_hp    = 0
set width_1 = 10
set width_2 = 10
while $runs < $most_runs

  * one run
  if $phase = 0
    alter vamp_bl dc = $amp_nominal
    alter vamp_blb dc = 0
    set run_stop = $stop
  else
    let amp_bl  = $target lt 0 ? -($target) / $gain : 0
    let amp_blb = $target gt 0 ? ($target) / $gain : 0
    alter vamp_bl dc = $&amp_bl
    alter vamp_blb dc = $&amp_blb
  end
  destroy all
  tran 2p $run_stop 0 $tmax

  * A stop condition met at a run's last point is left pending, and ends
  * the next run at its start, so a run of one point is made again.
  if length(time) lt 3
    destroy all
    tran 2p $run_stop 0 $tmax
    if length(time) lt 3
      echo Error: run $runs ended at its start twice
      quit 1
    end
  end
  if $phase = 0
    meas tran t50 when v(sae)=$half rise=1
    let diff      = v(blb) - v(bl)
    meas tran dv_nominal find diff at=$&t50
    let gain      = dv_nominal / $amp_nominal
    let decide_at = t50 + $window
    let run_stop  = decide_at + $tmax
    let target    = -dv_nominal
    set t50       = "$&t50"
    set gain      = "$&gain"
    set decide_at = "$&decide_at"
    set run_stop  = "$&run_stop"
    set target    = "$&target"

    * let leaves seen at 0 when a node is not in the netlist
    let seen = 0
    let seen = length(v($node_s)) * length(v($node_sb))
    if seen = 0
      echo Error: the netlist has no node $node_s or $node_sb, which place the runs of the search
      quit 1
    end
  end
  let last  = length(time) - 1
  let ended = time[last]
  if ended lt $decide_at
    let sep   = v(out)[last] - v(outb)[last]
    let proxy = exp(($decide_at - ended) / $proxy_tau)
  else
    meas tran out_at find v(out) at=$decide_at
    meas tran outb_at find v(outb) at=$decide_at
    let sep   = out_at - outb_at
    let proxy = abs(sep) / $half
    let proxy = proxy gt 1 ? 1 : proxy
  end
  let decision = sep gt 0
  let proxy    = decision ? proxy : -proxy
  let node     = v($node_s) - v($node_sb)
  let nodes    = vector($read_count)
  let index    = 0
  foreach read $reads
    let at = $t50 + $read
    if at lt ended
      meas tran node_at find node at=$&at
      let nodes[index] = node_at
    else
      let nodes[index] = decision ? $supply : -$supply
    end
    let index = index + 1
  end
  set decision = "$&decision"
  set ended    = "$&ended"
  set sep      = "$&sep"
  set proxy    = "$&proxy"
  set nodes    = ( $&nodes )

  * the bracket
  let runs = $runs + 1
  set runs = "$&runs"
  echo run $runs phase $phase step $step target $target V decision $decision proxy $proxy
  let key = $ended - abs($sep) * 1e-12
  set key = "$&key"
  if $decision = 1
    let nearer = $have_hi = 0 ? 1 : ($target) lt ($x_hi)
    let prev   = $have_hp = 0 ? 1 : ($target) lt ($x_hp)
    if nearer
      if $have_hi = 1
        set x_hp    = $x_hi
        set k_hp    = $k_hi
        set n_hp    = ( $n_hi )
        set have_hp = 1
      end
      set x_hi    = $target
      set k_hi    = $key
      set p_hi    = $proxy
      set n_hi    = ( $nodes )
      set have_hi = 1
    else
      if prev
        set x_hp    = $target
        set k_hp    = $key
        set n_hp    = ( $nodes )
        set have_hp = 1
      end
    end
  else
    let nearer = $have_lo = 0 ? 1 : ($target) gt ($x_lo)
    let prev   = $have_lp = 0 ? 1 : ($target) gt ($x_lp)
    if nearer
      if $have_lo = 1
        set x_lp    = $x_lo
        set k_lp    = $k_lo
        set n_lp    = ( $n_lo )
        set have_lp = 1
      end
      set x_lo    = $target
      set k_lo    = $key
      set p_lo    = $proxy
      set n_lo    = ( $nodes )
      set have_lo = 1
    else
      if prev
        set x_lp    = $target
        set k_lp    = $key
        set n_lp    = ( $nodes )
        set have_lp = 1
      end
    end
  end
  let bracketed = $have_lo + $have_hi = 2
  if $phase = 2
    if bracketed = 0
      echo Error: the decision never flips between -VDD/2 and +VDD/2, so the latch is broken
      quit 1
    end
    set phase = 3
  end

  * OUT wins above the flip, so when OUT wins at both ends the flip lies
  * below both, and when it loses at both, above.
  if $phase = 1
    if bracketed
      set phase = 3
    else
      let target = $have_hi ? -$half : $half
      set target = "$&target"
      set step   = widened
      set phase  = 2
    end
  end
  if $phase = 0
    set target = $dvbl
    set step   = end
    set phase  = 1
  end

  * the next run of the search
  if $phase = 3
    let width = ($x_hi) - ($x_lo)
    if width le $resolution
      set found = 1
      break
    end
    let lowest  = ($x_lo) + $resolution / 2
    let highest = ($x_hi) - $resolution / 2
    let middle  = (($x_lo) + ($x_hi)) / 2
    let next    = middle
    set step    = middle

    * the runs, in the order lo, hi, lo_prev, hi_prev; one that is not
    * there yet never counts as nearest
    if $have_lp = 0
      set x_lp = $x_lo
      set k_lp = -1
      set n_lp = ( $n_lo )
    end
    if $have_hp = 0
      set x_hp = $x_hi
      set k_hp = -1
      set n_hp = ( $n_hi )
    end
    * compose would read a minus sign between two values as a subtraction
    let xs    = vector(4)
    let keys  = vector(4)
    let ns    = vector(4 * $read_count)
    let index = 0
    foreach value $x_lo $x_hi $x_lp $x_hp
      let xs[index] = $value
      let index = index + 1
    end
    let index = 0
    foreach value $k_lo $k_hi $k_lp $k_hp
      let keys[index] = $value
      let index = index + 1
    end
    let index = 0
    foreach value $n_lo $n_hi $n_lp $n_hp
      let ns[index] = $value
      let index = index + 1
    end
    let first = 0
    let k     = 1
    while k lt 4
      if keys[k] gt keys[first]
        let first = k
      end
      let k = k + 1
    end
    let second = first eq 0 ? 1 : 0
    let k      = 0
    while k lt 4
      if k ne first
        if keys[k] gt keys[second]
          let second = k
        end
      end
      let k = k + 1
    end

    * the secant through the two nearest runs, then through lo and hi
    let placed  = 0
    let attempt = 0
    while attempt lt 2
      if attempt = 1
        let first  = 0
        let second = 1
      end
      let read = $read_count - 1
      while read ge 0
        let m1 = ns[first * $read_count + read]
        let m2 = ns[second * $read_count + read]
        if abs(m1) lt $linear and abs(m2) lt $linear and m1 ne m2
          let secant = xs[first] - m1 * (xs[second] - xs[first]) / (m2 - m1)
          if secant gt ($x_lo) and secant lt ($x_hi)
            let next   = secant
            let placed = 1
          end
          break
        end
        let read = read - 1
      end
      if placed
        break
      end
      let attempt = attempt + 1
    end
    if placed
      set step = secant
    else
      let falsi = ($x_lo) - ($p_lo) * (($x_hi) - ($x_lo)) / (($p_hi) - ($p_lo))
      if falsi gt ($x_lo) and falsi lt ($x_hi)
        let next = falsi
        set step = falsi
      end
    end
    if width gt ($width_2 / 2)
      let next = middle
      set step = middle
    end
    let next = next lt lowest ? lowest : next
    let next = next gt highest ? highest : next
    set target  = "$&next"
    set width_2 = $width_1
    set width_1 = "$&width"
  end
end
if $found = 0
  echo Error: the flip was not bracketed within $resolution V in $most_runs runs
  quit 1
end

* offset_mv is v(BL) - v(BLB) at SAE 50 % where the decision flips, and OUT
* wins above it. A DC source in series with BL, positive at the BL pin and
* negative at the latch, reads with its own sign, and about 1.17 times its
* value at tt because the latch decides before SAE 50 % on a differential
* that is still growing.
let offset_mv     = 1e3 * (($x_lo) + ($x_hi)) / 2
let systematic_mv = abs(offset_mv)
let transients    = $runs
print offset_mv systematic_mv transients
.endc
.end
