* res_w5p73l8 one res_xhigh_po unit, w 5.73 l 8 (the reference ladder's unit), in a ptap ring
.subckt res_w5p73l8 a b vss
XR a b vss sky130_fd_pr__res_xhigh_po_5p73 l=8
.ends
