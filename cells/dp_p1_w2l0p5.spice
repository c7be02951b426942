* dp_p1_w2l0p5: PMOS differential pair, one row ABBA
* Written by hand from the cell's intent, not from its layout. Each half is 4 fingers
* (m=4) of w=2 l=0.5; the row-end dummies have gate, source and drain on s and are
* shorted devices, which LVS drops, so they are not listed here.
* Ports: da db drains, ga gb gates, s common source, vdd body (the guard ring).
.subckt dp_p1_w2l0p5 da db ga gb s vdd
XA da ga s vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 m=4
XB db gb s vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 m=4
.ends
