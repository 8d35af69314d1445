* ----------------------------------------------------------------------------
* run.sp    Stand-in for one run of the offset bench, from a recorded curve
* ----------------------------------------------------------------------------
* Takes the place of the bench's one-run section. Each recorded column at
* $target is the curve through its points: curve_base plus, for each point,
* curve_weight times the distance of $target above curve_x. The columns are
* the output separation, the time saved by an early end, the proxy and the
* node differential at each read, and the decision is the separation's sign.
  * ngspice in batch mode fails a deck that runs no analysis
  if $phase = 0
    op
    set t50       = 0
    set gain      = 1
    set decide_at = 1e-9
    set run_stop  = 1e-9
    set target    = $curve_start
  end
  let hinge  = $target - curve_x
  let hinge  = hinge * (hinge gt 0)
  let points = length(curve_x)
  let column = vector(length(curve_base))
  let index  = 0
  while index lt length(curve_base)
    let weight        = curve_weight[index * points, index * points + points - 1]
    let column[index] = curve_base[index] + mean(weight * hinge) * points
    let index         = index + 1
  end
  let sep      = column[0]
  let ended    = $decide_at - column[1]
  let decision = sep gt 0
  let proxy    = column[2]
  let nodes    = column[3, 2 + $read_count]
  set decision = "$&decision"
  set ended    = "$&ended"
  set sep      = "$&sep"
  set proxy    = "$&proxy"
  set nodes    = ( $&nodes )
