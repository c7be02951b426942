* r2r8_w5p73l42 8-bit inverse R-2R divider of res_xhigh_po units w 5.73 l 42, in a ptap ring
.subckt r2r8_w5p73l42 n1 b1 b2 b3 b4 b5 b6 b7 b8 bt vss
* series units between the nodes
XS1 n1 n2 vss sky130_fd_pr__res_xhigh_po_5p73 l=42
XS2 n3 n2 vss sky130_fd_pr__res_xhigh_po_5p73 l=42
XS3 n3 n4 vss sky130_fd_pr__res_xhigh_po_5p73 l=42
XS4 n5 n4 vss sky130_fd_pr__res_xhigh_po_5p73 l=42
XS5 n5 n6 vss sky130_fd_pr__res_xhigh_po_5p73 l=42
XS6 n7 n6 vss sky130_fd_pr__res_xhigh_po_5p73 l=42
XS7 n7 n8 vss sky130_fd_pr__res_xhigh_po_5p73 l=42
* each 2R branch as two units in series, from its node to its end
XN1 n1 mid1 vss sky130_fd_pr__res_xhigh_po_5p73 l=42
XE1 b1 mid1 vss sky130_fd_pr__res_xhigh_po_5p73 l=42
XN2 mid2 n2 vss sky130_fd_pr__res_xhigh_po_5p73 l=42
XE2 mid2 b2 vss sky130_fd_pr__res_xhigh_po_5p73 l=42
XN3 n3 mid3 vss sky130_fd_pr__res_xhigh_po_5p73 l=42
XE3 b3 mid3 vss sky130_fd_pr__res_xhigh_po_5p73 l=42
XN4 mid4 n4 vss sky130_fd_pr__res_xhigh_po_5p73 l=42
XE4 mid4 b4 vss sky130_fd_pr__res_xhigh_po_5p73 l=42
XN5 n5 mid5 vss sky130_fd_pr__res_xhigh_po_5p73 l=42
XE5 b5 mid5 vss sky130_fd_pr__res_xhigh_po_5p73 l=42
XN6 mid6 n6 vss sky130_fd_pr__res_xhigh_po_5p73 l=42
XE6 mid6 b6 vss sky130_fd_pr__res_xhigh_po_5p73 l=42
XN7 n7 mid7 vss sky130_fd_pr__res_xhigh_po_5p73 l=42
XE7 b7 mid7 vss sky130_fd_pr__res_xhigh_po_5p73 l=42
XN8 mid8 n8 vss sky130_fd_pr__res_xhigh_po_5p73 l=42
XE8 mid8 b8 vss sky130_fd_pr__res_xhigh_po_5p73 l=42
XNT midt n8 vss sky130_fd_pr__res_xhigh_po_5p73 l=42
XET midt bt vss sky130_fd_pr__res_xhigh_po_5p73 l=42
* the end dummies are shorted units, which lvs drops
.ends
