* ----------------------------------------------------------------------------
* latch_sa_stuck.spice    latch_sa whose OUT never rises
* ----------------------------------------------------------------------------
* The committed latch with OUT held at VSS, so the decision never flips.

.subckt latch_sa BL BLB SAE SAEB OUT OUTB VDD VSS
Xlatch BL BLB SAE SAEB unused OUTB VDD VSS latch_sa_right
Rhold OUT VSS 1k
.ends latch_sa
