* cm_n112_w4l2 nmos mirror 1:1:2
.subckt cm_n112_w4l2 g da db s vss
* the row-end dummies are shorted devices, which lvs drops
XR g g s vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 m=4
XA da g s vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 m=4
XB db g s vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 m=8
.ends
