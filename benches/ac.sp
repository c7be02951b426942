* folder ac: differential gain from vin into 100 fF on each output, input at each tap
.param vt1=1.3 vt2=1.95 vt3=2.6 rtap=20k ibias=10u iref=20u cload=100f
.csparam vt1={vt1} vt2={vt2} vt3={vt3}
Vdd vdd 0 {vdd}
.include $ROOT/benches/folder_bias.inc

Vin vin 0 dc {vt1} ac 1

* Newton can leave for a false solution in which a floating res_xhigh_po body sees
* tens of volts, where the kit's model turns its resistance negative. Starting values
* at the split sources keep it on the true one.
.nodeset v(ip1)={vt1-1} v(in1)={vt1-1} v(ip2)={vt2-1} v(in2)={vt2-1} v(ip3)={vt3-1} v(in3)={vt3-1}
Cp outp 0 {cload}
Cn outn 0 {cload}
xdut vdd vss vin vr1 vr2 vr3 outp outn ibias ip1 in1 ip2 in2 ip3 in3 folder

.control
let least = 1e12
foreach tap 1 2 3
  if $tap = 1
    alter Vin dc = $&vt1
  end
  if $tap = 2
    alter Vin dc = $&vt2
  end
  if $tap = 3
    alter Vin dc = $&vt3
  end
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
