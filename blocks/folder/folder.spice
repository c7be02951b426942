* folder fold-by-3 amplifier with split-source trim
.subckt folder vdd vss vin vr1 vr2 vr3 outp outn ibias ip1 in1 ip2 in2 ip3 in3

* bias diode and follower sinks
XBR ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=12 m=2
XBA outp ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=4
XBB outn ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=4

* pair 1, drains straight
XP1A fp vin ip1 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 m=4
XP1B fn vr1 in1 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 m=4
XRS1 ip1 in1 vss sky130_fd_pr__res_xhigh_po_5p73 l=4.9
XT1A ip1 ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=12 m=4
XT1B in1 ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=12 m=4

* pair 2, drains crossed and its trim inputs swapped so that one rule trims all three
XP2A fn vin in2 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 m=4
XP2B fp vr2 ip2 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 m=4
XRS2 in2 ip2 vss sky130_fd_pr__res_xhigh_po_5p73 l=4.9
XT2A in2 ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=12 m=4
XT2B ip2 ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=12 m=4

* pair 3, drains straight
XP3A fp vin ip3 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 m=4
XP3B fn vr3 in3 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 m=4
XRS3 ip3 in3 vss sky130_fd_pr__res_xhigh_po_5p73 l=4.9
XT3A ip3 ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=12 m=4
XT3B in3 ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=12 m=4

* cascodes with their gates on vdd, loads, followers
XCP op vdd fp vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 m=4
XCN on vdd fn vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 m=4
XLP vdd op vss sky130_fd_pr__res_xhigh_po_5p73 l=18.5
XLN vdd on vss sky130_fd_pr__res_xhigh_po_5p73 l=18.5
XFP vdd op outp vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 m=4
XFN vdd on outn vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 m=4
.ends
