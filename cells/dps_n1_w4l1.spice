* dps_n1_w4l1 NMOS differential pair with split sources, one row ABBA
.subckt dps_n1_w4l1 da db ga gb sa sb vss
* the strip-end dummies are shorted devices, which lvs drops
XA da ga sa vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=4
XB db gb sb vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=4
.ends
