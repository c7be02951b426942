* dps_p2_w4l1 PMOS differential pair with split sources, two rows in common centroid
.subckt dps_p2_w4l1 da db ga gb sa sb vdd
* the strip-end dummies are shorted devices, which lvs drops
XA da ga sa vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 m=4
XB db gb sb vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 m=4
.ends
