* dp_n2_w4l1 NMOS differential pair, two rows in common centroid
.subckt dp_n2_w4l1 da db ga gb s vss
* the row-end dummies are shorted devices, which lvs drops
XA da ga s vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=4
XB db gb s vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=4
.ends
