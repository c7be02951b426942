* dp_p2_w2l1 PMOS differential pair, two rows in common centroid
.subckt dp_p2_w2l1 da db ga gb s vdd
* the row-end dummies are shorted devices, which lvs drops
XA da ga s vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=4
XB db gb s vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=4
.ends
