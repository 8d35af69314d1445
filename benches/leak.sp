* leak.sp    latch_sa idle leakage in its two static states

* ----------------------------------------------------------------------------
* Idle: SAE low, both bitlines at VDD
* ----------------------------------------------------------------------------
Vdd_i    vdd_i  0 {vdd}
Vbl_i    bl_i   0 {vdd}
Vblb_i   blb_i  0 {vdd}
Vsae_i   sae_i  0 0
Vsaeb_i  saeb_i 0 {vdd}
Xidle    bl_i blb_i sae_i saeb_i out_i outb_i vdd_i 0 latch_sa
Cout_i   out_i 0 {cload}
Coutb_i  outb_i 0 {cload}

* ----------------------------------------------------------------------------
* Holding a 0: SAE high, S low
* ----------------------------------------------------------------------------
Vdd_0    vdd_0  0 {vdd}
Vbl_0    bl_0   0 {vdd}
Vblb_0   blb_0  0 {vdd}
Vsae_0   sae_0  0 {vdd}
Vsaeb_0  saeb_0 0 0
Xhold0   bl_0 blb_0 sae_0 saeb_0 out_0 outb_0 vdd_0 0 latch_sa
Cout_0   out_0 0 {cload}
Coutb_0  outb_0 0 {cload}

* ----------------------------------------------------------------------------
* Holding a 1: SAE high, SB low
* ----------------------------------------------------------------------------
Vdd_1    vdd_1  0 {vdd}
Vbl_1    bl_1   0 {vdd}
Vblb_1   blb_1  0 {vdd}
Vsae_1   sae_1  0 {vdd}
Vsaeb_1  saeb_1 0 0
Xhold1   bl_1 blb_1 sae_1 saeb_1 out_1 outb_1 vdd_1 0 latch_sa
Cout_1   out_1 0 {cload}
Coutb_1  outb_1 0 {cload}

* An operating point at SAE high with equal bitlines finds the metastable
* point of the latch, so each held decision is set by nodeset.
.nodeset v(xhold0.s)=0 v(xhold0.sb)={vdd} v(xhold0.top)={vdd} v(xhold0.bot)=0
.nodeset v(xhold1.s)={vdd} v(xhold1.sb)=0 v(xhold1.top)={vdd} v(xhold1.bot)=0

.control
set noaskquit
op
let supply = v(vdd_i)

* current into the block from every pin but VSS
let idle  = abs(i(vdd_i)) + abs(i(vbl_i)) + abs(i(vblb_i)) + abs(i(vsae_i)) + abs(i(vsaeb_i))
let hold0 = abs(i(vdd_0)) + abs(i(vbl_0)) + abs(i(vblb_0)) + abs(i(vsae_0)) + abs(i(vsaeb_0))
let hold1 = abs(i(vdd_1)) + abs(i(vbl_1)) + abs(i(vblb_1)) + abs(i(vsae_1)) + abs(i(vsaeb_1))

* held states must be decided: S and SB within 10 % of the rails
let decided0 = v(xhold0.s) lt 0.1 * supply & v(xhold0.sb) gt 0.9 * supply
let decided1 = v(xhold1.sb) lt 0.1 * supply & v(xhold1.s) gt 0.9 * supply
let held_decided = decided0 & decided1
if held_decided = 0
  echo Error: a held state is not a decided state, so its leakage is not the idle leakage
  quit 1
end

let idle_na  = 1e9 * max(idle, max(hold0, hold1))
let idle_state_na  = 1e9 * idle
let hold0_na = 1e9 * hold0
let hold1_na = 1e9 * hold1
print idle_na idle_state_na hold0_na hold1_na held_decided
.endc
.end
