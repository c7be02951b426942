* folder bench supplies: bias current, taps through the ladder's tap resistance, trim
* currents at code 128
.param ipv1={iref/2} inv1={iref/2} ipv2={iref/2} inv2={iref/2} ipv3={iref/2} inv3={iref/2}
Vss vss 0 0

* The currents follow the supply as the DAC's and the bias source's would. Constant
* currents into a folder without supply charge its split sources to hundreds of volts.
Bib vdd ibias I = {ibias} * min(max(v(vdd) / {vdd}, 0), 1)
Bp1 vdd ip1 I = {ipv1} * min(max(v(vdd) / {vdd}, 0), 1)
Bn1 vdd in1 I = {inv1} * min(max(v(vdd) / {vdd}, 0), 1)
Bp2 vdd ip2 I = {ipv2} * min(max(v(vdd) / {vdd}, 0), 1)
Bn2 vdd in2 I = {inv2} * min(max(v(vdd) / {vdd}, 0), 1)
Bp3 vdd ip3 I = {ipv3} * min(max(v(vdd) / {vdd}, 0), 1)
Bn3 vdd in3 I = {inv3} * min(max(v(vdd) / {vdd}, 0), 1)

* taps through the ladder's tap resistance
Vt1 t1 0 {vt1}
Vt2 t2 0 {vt2}
Vt3 t3 0 {vt3}
Rt1 t1 vr1 {rtap}
Rt2 t2 vr2 {rtap}
Rt3 t3 vr3 {rtap}
