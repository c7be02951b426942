* cm_p11_w2l1 pmos mirror 1:1
.subckt cm_p11_w2l1 g da s vdd
* the row-end dummies are shorted devices, which lvs drops
XR g g s vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=4
XA da g s vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=4
.ends
