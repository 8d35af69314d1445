* ----------------------------------------------------------------------------
* latch_sa_wired.spice    Latch with wiring written as Magic extracts it
* ----------------------------------------------------------------------------
* The committed sizes with Mtop and Mbottom in two fingers, a rail-shorted
* dummy, and nets split into pieces (NET__*) joined by resistors, for the
* search's allowance.

.subckt latch_sa BL BLB SAE SAEB OUT OUTB VDD VSS
XMpass S__pass SAE BL VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.18
XMpassBar SB SAE BLB VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.18
XMtop1 TOP SAEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XMtop2 TOP SAEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XMup S__up SB TOP__up VDD sky130_fd_pr__pfet_01v8 ad=0.171 pd=1.77 as=0.084 ps=0.88 w=0.6 l=0.2
XMupBar SB S TOP__upbar VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.2
XMdown S__down SB BOT VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.25
XMdownBar SB S BOT VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.25
XMbottom1 BOT SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMbottom2 BOT SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMoutP OUT SB VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.2
XMoutN OUT SB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMoutbP OUTB S VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.2
XMoutbN OUTB S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdummy VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
Rs_up S S__up 672
Rs_pass S S__pass 100
Rs_down S S__down 100
Rtop TOP__up TOP__upbar 1000
Rbody TOP TOP__n0 50
Cs S VSS 1.5f
Csb SB VSS 1.5f
.ends latch_sa
