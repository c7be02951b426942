* dp_p1_w2l0p5 PMOS differential pair, one row ABBA
.subckt dp_p1_w2l0p5 da db ga gb s vdd
* the row-end dummies are shorted devices, which lvs drops
XA da ga s vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 m=4
XB db gb s vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 m=4
.ends
