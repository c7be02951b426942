* folder trim isolation: each pair's trim over its full range, the move of every crossing
.param vt1=1.3 vt2=2.0 vt3=2.7 rtap=20k ibias=15u iref=20u cload=100f

* The supply rises from zero and the run skips the operating point, and a ramp of
* 10 mV/us stands in for .dc: both can land on a false solution in which a floating
* res_xhigh_po body sees tens of volts, where the kit's model turns its resistance
* negative. The ramp lags the ns time constants by nV.
Vdd vdd 0 dc {vdd} pwl(0 0 2u {vdd})
.include $ROOT/benches/folder_bias.inc

Vin vin 0 dc 0.9 pwl(0 0.9 10u 0.9 230u 3.1)
Cp outp 0 {cload}
Cn outn 0 {cload}
xdut vdd vss vin vr1 vr2 vr3 outp outn ibias ip1 in1 ip2 in2 ip3 in3 folder

* shifts of a few uV are read, so Newton must settle well below them
.option reltol=1e-6 vntol=1e-9 abstol=1e-14

.control
set worst = 0

* Crossings at code 128, printed only; a crossing not found reads as 1 kV. fold_count
* holds the crossings at code 128.
tran 0.1u 230u 10u 0.1u uic
let vod = v(outp) - v(outn)
let b1 = 1e3
let b2 = 1e3
let b3 = 1e3
meas tran b1 find v(vin) when vod=0 cross=1
meas tran b2 find v(vin) when vod=0 cross=2
meas tran b3 find v(vin) when vod=0 cross=3
echo "crossing1_v = $&b1"
echo "crossing2_v = $&b2"
echo "crossing3_v = $&b3"

foreach pair 1 2 3
  foreach side 1 2
    * side 1 all of the trim current into ip, side 2 all into in
    let ipv = 20e-6 * (2 - $side)
    let inv = 20e-6 * ($side - 1)
    alterparam ipv$pair = $&ipv
    alterparam inv$pair = $&inv
    reset
    tran 0.1u 230u 10u 0.1u uic
    let vod = v(outp) - v(outn)

    * A crossing not found reads as 3 kV at one end and 5 kV at the other, so that
    * its move fails the row even when it is missing at both ends.
    let c1 = 1e3 + 2e3 * $side
    let c2 = 1e3 + 2e3 * $side
    let c3 = 1e3 + 2e3 * $side
    meas tran c1 find v(vin) when vod=0 cross=1
    meas tran c2 find v(vin) when vod=0 cross=2
    meas tran c3 find v(vin) when vod=0 cross=3
    if $side = 1
      set first = $curplot
    end
  end
  alterparam ipv$pair = 10e-6
  alterparam inv$pair = 10e-6

  * each crossing's move between the two ends, each run a plot of its own
  let m1 = ({$first}.c1 - c1) * 1000
  let m2 = ({$first}.c2 - c2) * 1000
  let m3 = ({$first}.c3 - c3) * 1000
  foreach other 1 2 3
    let mo = m1
    if $other = 2
      let mo = m2
    end
    if $other = 3
      let mo = m3
    end
    if $other = $pair
      echo "own_range_mv_$pair = $&mo"
    else
      let m = abs(mo)
      echo "move_mv_$pair$other = $&m"
      if m > $worst
        set worst = $&m
      end
    end
  end
end
echo "other_shift_mv = $worst"
.endc
.end
