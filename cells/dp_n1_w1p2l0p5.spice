* dp_n1_w1p2l0p5 NMOS differential pair, one row ABBA
.subckt dp_n1_w1p2l0p5 da db ga gb s vss
* the row-end dummies are shorted devices, which lvs drops
XA da ga s vss sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=0.5 m=4
XB db gb s vss sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=0.5 m=4
.ends
