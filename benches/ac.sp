* folder ac: differential gain from vin into 100 fF on each output, input at each tap
.param vt1=1.3 vt2=2.0 vt3=2.7 rtap=20k ibias=15u iref=20u cload=100f
.csparam vt1={vt1} vt2={vt2} vt3={vt3}
Vdd vdd 0 {vdd}
.include $ROOT/benches/folder_bias.inc

.param vin0={vt1}
Vin vin 0 dc {vin0} ac 1

* Newton can settle on a false point with every node near -0.5 V, or in which a
* floating res_xhigh_po body sees tens of volts, where the kit's model turns its
* resistance negative. Starting values at the split sources, one Vgs below the higher
* of the input and the pair's tap, keep it on the true one.
.nodeset v(ip1)={max(vin0,vt1)-1.1} v(in1)={max(vin0,vt1)-1.1} v(ip2)={max(vin0,vt2)-1.1}
+ v(in2)={max(vin0,vt2)-1.1} v(ip3)={max(vin0,vt3)-1.1} v(in3)={max(vin0,vt3)-1.1}
Cp outp 0 {cload}
Cn outn 0 {cload}
xdut vdd vss vin vr1 vr2 vr3 outp outn ibias ip1 in1 ip2 in2 ip3 in3 folder

.control
let least = 1e12
foreach tap 1 2 3
  if $tap = 1
    alterparam vin0 = $&vt1
  end
  if $tap = 2
    alterparam vin0 = $&vt2
  end
  if $tap = 3
    alterparam vin0 = $&vt3
  end
  reset
  ac dec 40 1e5 1e10
  let gain = abs(v(outp) - v(outn))
  let g0 = gain[0]
  let norm = gain / g0

  * no -3 dB point below 10 GHz reads as 0, which fails the row
  let f3db = 0
  meas ac f3db when norm = 0.70710678 fall=1
  let fm = f3db / 1e6
  echo "gain_tap$tap = $&g0"
  echo "f3db_mhz_tap$tap = $&fm"
  if fm < least
    let least = fm
  end
end
echo "f3db_mhz = $&least"
.endc
.end
