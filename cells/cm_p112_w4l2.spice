* cm_p112_w4l2 pmos mirror 1:1:2
.subckt cm_p112_w4l2 g da db s vdd
* the row-end dummies are shorted devices, which lvs drops
XR g g s vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 m=4
XA da g s vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 m=4
XB db g s vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 m=8
.ends
