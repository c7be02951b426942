* resrow4_w5p73l8 four res_xhigh_po units w 5.73 l 8 side by side, in a ptap ring
.subckt resrow4_w5p73l8 a1 b1 a2 b2 a3 b3 a4 b4 vss
* the end dummies are shorted units, which lvs drops
XR1 a1 b1 vss sky130_fd_pr__res_xhigh_po_5p73 l=8
XR2 a2 b2 vss sky130_fd_pr__res_xhigh_po_5p73 l=8
XR3 a3 b3 vss sky130_fd_pr__res_xhigh_po_5p73 l=8
XR4 a4 b4 vss sky130_fd_pr__res_xhigh_po_5p73 l=8
.ends
