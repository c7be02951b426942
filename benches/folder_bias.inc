* folder bench supplies: bias current, taps through the ladder's tap resistance, trim
* currents at code 128
Vss vss 0 0
Iib vdd ibias {ibias}

* taps through the ladder's tap resistance
Vt1 t1 0 {vt1}
Vt2 t2 0 {vt2}
Vt3 t3 0 {vt3}
Rt1 t1 vr1 {rtap}
Rt2 t2 vr2 {rtap}
Rt3 t3 vr3 {rtap}

* trim currents at code 128
Ip1 vdd ip1 {iref/2}
In1 vdd in1 {iref/2}
Ip2 vdd ip2 {iref/2}
In2 vdd in2 {iref/2}
Ip3 vdd ip3 {iref/2}
In3 vdd in3 {iref/2}
