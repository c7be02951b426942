* cm_n12_w2l1 nmos mirror 1:2
.subckt cm_n12_w2l1 g da s vss
* the row-end dummies are shorted devices, which lvs drops
XR g g s vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=2
XA da g s vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=4
.ends
