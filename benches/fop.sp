* folder operating point with the input at the middle tap
.param vt1=1.3 vt2=2.0 vt3=2.7 rtap=20k ibias=15u iref=20u cload=100f
Vdd vdd 0 {vdd}
.include $ROOT/benches/folder_bias.inc

Vin vin 0 dc {vt2}
* the starting values of the ac bench, the input at the middle tap
.nodeset v(ip1)={vt2-1.1} v(in1)={vt2-1.1} v(ip2)={vt2-1.1} v(in2)={vt2-1.1} v(ip3)={vt3-1.1} v(in3)={vt3-1.1}
Cp outp 0 {cload}
Cn outn 0 {cload}
xdut vdd vss vin vr1 vr2 vr3 outp outn ibias ip1 in1 ip2 in2 ip3 in3 folder

.control
op
* the folder's own current: the supply less the trim currents that the DAC will carry
let idd = (-i(Vdd) - 6 * 10e-6) * 1e6
echo "idd_ua = $&idd"
let vbias = v(ibias)
echo "ibias_v = $&vbias"
let lowest = v(ip1)
echo "source1_v = $&lowest"
let outcm = (v(outp) + v(outn)) / 2
echo "out_cm_v = $&outcm"
.endc
.end
