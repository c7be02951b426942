* res_w0p35l4 one res_xhigh_po unit, w 0.35 l 4, in a ptap ring
.subckt res_w0p35l4 a b vss
XR a b vss sky130_fd_pr__res_xhigh_po_0p35 l=4
.ends
