* ----------------------------------------------------------------------------
* latch_sa_offset.spice    latch_sa with a DC source in series with BL
* ----------------------------------------------------------------------------
* The committed latch behind Vinject, positive at the BL pin, so the latch
* sees v(BL) - injected_offset (V).

.param injected_offset = 0

.subckt latch_sa BL BLB SAE SAEB OUT OUTB VDD VSS
Vinject BL BL_latch {injected_offset}
Xlatch  BL_latch BLB SAE SAEB OUT OUTB VDD VSS latch_sa_right
.ends latch_sa
