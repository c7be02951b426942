* folder fold: the input ramped slowly over the three taps, crossings and gain at each
.param vt1=1.3 vt2=1.95 vt3=2.6 rtap=20k ibias=10u iref=20u cload=100f
* The supply rises from zero and the run skips the operating point, which can land on
* the same false solution.
Vdd vdd 0 dc {vdd} pwl(0 0 2u {vdd})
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

* A ramp of 10 mV/us stands in for .dc. At a few .dc points Newton leaves for a false
* solution in which a floating res_xhigh_po body sees tens of volts, where the kit's
* model turns its resistance negative. The ramp lags the ns time constants by nV.
Vin vin 0 dc 0.9 pwl(0 0.9 10u 0.9 220u 3.0)
Cp outp 0 {cload}
Cn outn 0 {cload}
xdut vdd vss vin vr1 vr2 vr3 outp outn ibias ip1 in1 ip2 in2 ip3 in3 folder

.control
tran 0.1u 220u 10u 0.1u uic
let vod = v(outp) - v(outn)

* sign changes, a zero counting as positive
let n = length(vod)
let up = vod ge 0
let flips = abs(up[1,n-1] - up[0,n-2])
let crossings = mean(flips) * (n - 1)
echo "crossings = $&crossings"

* gain at each crossing, dvod/dvin over the ramp
let slope = deriv(vod) / 10e3
meas tran x1 find v(vin) when vod=0 cross=1
meas tran x2 find v(vin) when vod=0 cross=2
meas tran x3 find v(vin) when vod=0 cross=3
meas tran gain1 find slope when vod=0 cross=1
meas tran gain2 find slope when vod=0 cross=2
meas tran gain3 find slope when vod=0 cross=3
let swing = (vecmax(vod) - vecmin(vod)) / 2
echo "swing_v = $&swing"
.endc
.end
