* dp_p1_w4l1 PMOS differential pair, one row ABBA
.subckt dp_p1_w4l1 da db ga gb s vdd
* the row-end dummies are shorted devices, which lvs drops
XA da ga s vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 m=4
XB db gb s vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 m=4
.ends
