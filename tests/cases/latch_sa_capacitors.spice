* ----------------------------------------------------------------------------
* latch_sa_capacitors.spice    Capacitor-only latch_sa for the energy check
* ----------------------------------------------------------------------------
* Each enable pin loads 10 fF and 4 fF, the other pins are loaded but never
* draw net charge over a cycle, so the bench energy is VDD^2 (10f + 4f).

.subckt latch_sa BL BLB SAE SAEB OUT OUTB VDD VSS
Csae  SAE  VSS 10f
Csaeb SAEB VSS 4f
Cbl   BL   VSS 3f
Cblb  BLB  VSS 3f
Cvdd  VDD  VSS 20f
Rs    S    VSS 1meg
Rsb   SB   VSS 1meg
Rout  OUT  VSS 1meg
Routb OUTB VSS 1meg
.ends latch_sa
