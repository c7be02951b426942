* r2r4_w1p41l4 4-bit inverse R-2R divider of res_xhigh_po units w 1.41 l 4, in a ptap ring
.subckt r2r4_w1p41l4 n1 b1 b2 b3 b4 bt vss
* series units between the nodes
XS1 n1 n2 vss sky130_fd_pr__res_xhigh_po_1p41 l=4
XS2 n3 n2 vss sky130_fd_pr__res_xhigh_po_1p41 l=4
XS3 n3 n4 vss sky130_fd_pr__res_xhigh_po_1p41 l=4
* each 2R branch as two units in series, from its node to its end
XN1 n1 mid1 vss sky130_fd_pr__res_xhigh_po_1p41 l=4
XE1 b1 mid1 vss sky130_fd_pr__res_xhigh_po_1p41 l=4
XN2 mid2 n2 vss sky130_fd_pr__res_xhigh_po_1p41 l=4
XE2 mid2 b2 vss sky130_fd_pr__res_xhigh_po_1p41 l=4
XN3 n3 mid3 vss sky130_fd_pr__res_xhigh_po_1p41 l=4
XE3 b3 mid3 vss sky130_fd_pr__res_xhigh_po_1p41 l=4
XN4 mid4 n4 vss sky130_fd_pr__res_xhigh_po_1p41 l=4
XE4 mid4 b4 vss sky130_fd_pr__res_xhigh_po_1p41 l=4
XNT midt n4 vss sky130_fd_pr__res_xhigh_po_1p41 l=4
XET midt bt vss sky130_fd_pr__res_xhigh_po_1p41 l=4
* the end dummies are shorted units, which lvs drops
.ends
