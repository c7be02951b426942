* folder fold: the input ramped slowly over the three taps, crossings and gain at each
.param vt1=1.3 vt2=2.0 vt3=2.7 rtap=20k ibias=15u iref=20u cload=100f
* The supply rises from zero and the run skips the operating point, which can land on
* the same false solution.
Vdd vdd 0 dc {vdd} pwl(0 0 2u {vdd})
.include $ROOT/benches/folder_bias.inc

* A ramp of 10 mV/us stands in for .dc. At a few .dc points Newton leaves for a false
* solution in which a floating res_xhigh_po body sees tens of volts, where the kit's
* model turns its resistance negative. The ramp lags the ns time constants by nV.
Vin vin 0 dc 0.9 pwl(0 0.9 10u 0.9 230u 3.1)
Cp outp 0 {cload}
Cn outn 0 {cload}
xdut vdd vss vin vr1 vr2 vr3 outp outn ibias ip1 in1 ip2 in2 ip3 in3 folder

.control
tran 0.1u 230u 10u 0.1u uic
let vod = v(outp) - v(outn)

* Sign changes beyond a 1 uV dead band, counted between neighbours and across one or
* two samples inside the band, so that solver noise at a touch of zero adds none.
let n = length(vod)
let pos = vod gt 1e-6
let neg = vod lt -1e-6
let band = 1 - pos - neg
let strict = pos[0,n-2] * neg[1,n-1] + neg[0,n-2] * pos[1,n-1]
let across1 = band[1,n-2] * (pos[0,n-3] * neg[2,n-1] + neg[0,n-3] * pos[2,n-1])
let across2 = band[1,n-3] * band[2,n-2] * (pos[0,n-4] * neg[3,n-1] + neg[0,n-4] * pos[3,n-1])
let crossings = mean(strict) * (n - 1) + mean(across1) * (n - 2) + mean(across2) * (n - 3)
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
