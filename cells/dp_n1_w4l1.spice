* dp_n1_w4l1: NMOS differential pair, one row ABBA
* Written by hand from the cell's intent, not from its layout. Each half is 4 fingers
* (m=4) of w=4 l=1; the row-end dummies have gate, source and drain on s and are
* shorted devices, which LVS drops, so they are not listed here.
* Ports: da db drains, ga gb gates, s common source, vss body (the guard ring).
.subckt dp_n1_w4l1 da db ga gb s vss
XA da ga s vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=4
XB db gb s vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=4
.ends
