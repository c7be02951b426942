* folder small-signal values at the first tap, for the hand calculation of gain and bandwidth (schematic only: it reads devices by name)
.param vt1=1.3 vt2=2.0 vt3=2.7 rtap=20k ibias=15u iref=20u cload=100f
Vdd vdd 0 {vdd}
.include $ROOT/benches/folder_bias.inc

Vin vin 0 dc {vt1}
* the starting values of the ac bench, the input at the first tap
.nodeset v(ip1)={vt1-1.1} v(in1)={vt1-1.1} v(ip2)={vt2-1.1} v(in2)={vt2-1.1} v(ip3)={vt3-1.1} v(in3)={vt3-1.1}
Cp outp 0 {cload}
Cn outn 0 {cload}
xdut vdd vss vin vr1 vr2 vr3 outp outn ibias ip1 in1 ip2 in2 ip3 in3 folder

.control
op

* pair
let gm_pair = @m.xdut.xp1a.msky130_fd_pr__nfet_g5v0d10v5[gm] * 1e6
echo "gm_us_pair = $&gm_pair"
let gmbs_pair = @m.xdut.xp1a.msky130_fd_pr__nfet_g5v0d10v5[gmbs] * 1e6
echo "gmbs_us_pair = $&gmbs_pair"
let id_pair = @m.xdut.xp1a.msky130_fd_pr__nfet_g5v0d10v5[id] * 1e6
echo "id_ua_pair = $&id_pair"
let cgg_pair = @m.xdut.xp1a.msky130_fd_pr__nfet_g5v0d10v5[cgg] * 1e15
echo "cgg_ff_pair = $&cgg_pair"
let cgs_pair = -@m.xdut.xp1a.msky130_fd_pr__nfet_g5v0d10v5[cgs] * 1e15
echo "cgs_ff_pair = $&cgs_pair"
let cgdo_pair = @m.xdut.xp1a.msky130_fd_pr__nfet_g5v0d10v5[cgdo] * 1e15
echo "cgdo_ff_pair = $&cgdo_pair"

* cascode
let gm_cascode = @m.xdut.xcp.msky130_fd_pr__nfet_g5v0d10v5[gm] * 1e6
echo "gm_us_cascode = $&gm_cascode"
let gmbs_cascode = @m.xdut.xcp.msky130_fd_pr__nfet_g5v0d10v5[gmbs] * 1e6
echo "gmbs_us_cascode = $&gmbs_cascode"
let id_cascode = @m.xdut.xcp.msky130_fd_pr__nfet_g5v0d10v5[id] * 1e6
echo "id_ua_cascode = $&id_cascode"
let cgg_cascode = @m.xdut.xcp.msky130_fd_pr__nfet_g5v0d10v5[cgg] * 1e15
echo "cgg_ff_cascode = $&cgg_cascode"
let cgs_cascode = -@m.xdut.xcp.msky130_fd_pr__nfet_g5v0d10v5[cgs] * 1e15
echo "cgs_ff_cascode = $&cgs_cascode"
let cgdo_cascode = @m.xdut.xcp.msky130_fd_pr__nfet_g5v0d10v5[cgdo] * 1e15
echo "cgdo_ff_cascode = $&cgdo_cascode"

* follower
let gm_follower = @m.xdut.xfp.msky130_fd_pr__nfet_g5v0d10v5[gm] * 1e6
echo "gm_us_follower = $&gm_follower"
let gmbs_follower = @m.xdut.xfp.msky130_fd_pr__nfet_g5v0d10v5[gmbs] * 1e6
echo "gmbs_us_follower = $&gmbs_follower"
let id_follower = @m.xdut.xfp.msky130_fd_pr__nfet_g5v0d10v5[id] * 1e6
echo "id_ua_follower = $&id_follower"
let cgg_follower = @m.xdut.xfp.msky130_fd_pr__nfet_g5v0d10v5[cgg] * 1e15
echo "cgg_ff_follower = $&cgg_follower"
let cgs_follower = -@m.xdut.xfp.msky130_fd_pr__nfet_g5v0d10v5[cgs] * 1e15
echo "cgs_ff_follower = $&cgs_follower"
let cgdo_follower = @m.xdut.xfp.msky130_fd_pr__nfet_g5v0d10v5[cgdo] * 1e15
echo "cgdo_ff_follower = $&cgdo_follower"

* load resistance from the cascode's current
let rload = (v(vdd) - v(xdut.op)) / @m.xdut.xcp.msky130_fd_pr__nfet_g5v0d10v5[id] / 1000
echo "rload_kohm = $&rload"
.endc
.end
