* folder calibration cost probe: rtl/cal_probe through d_cosim, CPU time and time points of the transient
.param vt1=1.3 vt2=2.0 vt3=2.7 rtap=20k ibias=15u iref=20u cload=100f
.param os1=4m os2=-7m os3=10m
* A decision comes 2.5 us after the tap switch that precedes it. The switch kicks the
* tail bias node, and in runs at a 5 us period the outputs came within 0.1 LSB of their
* final value in that time. tstart is a whole number of clock periods.
.param tstart=10u tclk=2.5u
.csparam tstart={tstart} tclk={tclk}

* The supply rises from zero and the run skips the operating point, which can land on
* a false solution in which a floating res_xhigh_po body sees tens of volts.
Vdd vdd 0 dc {vdd} pwl(0 0 2u {vdd})
Vss vss 0 0
* currents that follow the supply, as in benches/folder_bias.inc
Bib vdd ibias I = {ibias} * min(max(v(vdd) / {vdd}, 0), 1)

* taps through the ladder's tap resistance
Vt1 t1 0 {vt1}
Vt2 t2 0 {vt2}
Vt3 t3 0 {vt3}
Rt1 t1 vr1 {rtap}
Rt2 t2 vr2 {rtap}
Rt3 t3 vr3 {rtap}

* calibration voltages, each tap plus an offset that stands in for its pair's mismatch
Vc1 c1 0 {vt1+os1}
Vc2 c2 0 {vt2+os2}
Vc3 c3 0 {vt3+os3}

Cp outp 0 {cload}
Cn outn 0 {cload}
xdut vdd vss vin vr1 vr2 vr3 outp outn ibias ip1 in1 ip2 in2 ip3 in3 folder

* A digital clock sets no analog breakpoint at its edges, where a pulse source cost
* about 25 more time points a period. Its rising edges fall on whole periods, the first
* decision on tstart.
Vcontrol control 0 1
aclock control clk clock
.model clock d_osc cntl_array=[0 2] freq_array=[{1/tclk} {1/tclk}] init_phase=180
* A breakpoint at each rising edge restarts the integration with a short step. Without
* it the step before a decision's tap switch can be a microsecond long, and Newton
* can leave for a false solution in which a split source sits below ground.
Vmark mark 0 pwl(0 0 {tclk-1n} 1 {tclk} 0) r=0

Vrst rsta 0 pwl(0 1 {tstart-tclk/2} 1 {tstart-tclk/2+1n} 0)
areset [rsta] [rst] tobit
.model tobit adc_bridge in_low=0.5 in_high=0.5

* the stand-in, its codes MSB first
aprobe [clk rst cmp]
+ [a7 a6 a5 a4 a3 a2 a1 a0 b7 b6 b5 b4 b3 b2 b1 b0 d7 d6 d5 d4 d3 d2 d1 d0 s1 s0 done]
+ probe
.model probe d_cosim simulation="$ROOT/build/rtl/cal_probe.so"

* bits to volts, 0 and 1 V
aback [a7 a6 a5 a4 a3 a2 a1 a0 b7 b6 b5 b4 b3 b2 b1 b0 d7 d6 d5 d4 d3 d2 d1 d0 s1 s0]
+ [va7 va6 va5 va4 va3 va2 va1 va0 vb7 vb6 vb5 vb4 vb3 vb2 vb1 vb0
+  vd7 vd6 vd5 vd4 vd3 vd2 vd1 vd0 vs1 vs0] tovolts
.model tovolts dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n

* done rises slower than the codes, so the run stops on whole codes
adone [done] [vdone] slow
.model slow dac_bridge out_low=0 out_high=1 t_rise=10n t_fall=10n

* codes
Bcode1 code1 0 v=128*v(va7)+64*v(va6)+32*v(va5)+16*v(va4)+8*v(va3)+4*v(va2)+2*v(va1)+v(va0)
Bcode2 code2 0 v=128*v(vb7)+64*v(vb6)+32*v(vb5)+16*v(vb4)+8*v(vb3)+4*v(vb2)+2*v(vb1)+v(vb0)
Bcode3 code3 0 v=128*v(vd7)+64*v(vd6)+32*v(vd5)+16*v(vd4)+8*v(vd3)+4*v(vd2)+2*v(vd1)+v(vd0)

* ideal trim DACs: code/256 of Iref into ip, the rest into in
Bp1 vdd ip1 i={iref}*v(code1)/256 * min(max(v(vdd) / {vdd}, 0), 1)
Bn1 vdd in1 i={iref}*(1-v(code1)/256) * min(max(v(vdd) / {vdd}, 0), 1)
Bp2 vdd ip2 i={iref}*v(code2)/256 * min(max(v(vdd) / {vdd}, 0), 1)
Bn2 vdd in2 i={iref}*(1-v(code2)/256) * min(max(v(vdd) / {vdd}, 0), 1)
Bp3 vdd ip3 i={iref}*v(code3)/256 * min(max(v(vdd) / {vdd}, 0), 1)
Bn3 vdd in3 i={iref}*(1-v(code3)/256) * min(max(v(vdd) / {vdd}, 0), 1)

* input switches, select 0 1 2 for taps 1 2 3
Be1 e1 0 v=(1-v(vs1))*(1-v(vs0))
Be2 e2 0 v=(1-v(vs1))*v(vs0)
Be3 e3 0 v=v(vs1)*(1-v(vs0))
S1 c1 vin e1 0 tap
S2 c2 vin e2 0 tap
S3 c3 vin e3 0 tap
.model tap sw vt=0.5 vh=0.1 ron=100 roff=1e12

* ideal comparator, 1 when outp is above outn
acmp [%vd(outp outn)] [cmp] compare
.model compare adc_bridge in_low=0 in_high=0

* The trapezoidal rule rings after each tap switch at the size of a decision, about
* 0.1 mV at the outputs, and the codes then end elsewhere: Gear does not ring.
.option method=gear

.control
* the run stops when done rises, the longest search taking 41 decisions
stop when v(vdone) > 0.9
let tstop = tstart + 102 * tclk
tran $&tclk $&tstop 0 $&tclk uic

* A run in which done never rose, as when d_cosim cannot load the stand-in, fails this
* measure and prints no figure, and so does a run on a false solution.
meas tran tdone when v(vdone)=0.5 rise=1
let last = length(time) - 1
let lowest = vecmin(v(ip1))
foreach node ip2 in1 in2 ip3 in3
  if vecmin(v($node)) < lowest
    let lowest = vecmin(v($node))
  end
end
if lowest < 0
  echo "Error: a split source fell to $&lowest V, a false solution"
end
if v(vdone)[last] > 0.9 and lowest >= 0
  echo "lowest_source_v = $&lowest"

  * CPU time and accepted points of the transient alone, read back from rusage
  rusage trantime > rusage.txt
  rusage accept >> rusage.txt
  let cpu = -1
  let points = -1
  fopen fh rusage.txt
  while 1
    fread line $fh length
    if $length < 0
      break
    end
    strstr at "$line" "= "
    if $at < 0
      continue
    end
    let at = $at + 2
    strslice value "$line" $&at 30
    * the deck's own words are read in lower case, so only lower-case words are sought
    strstr analysis "$line" "analysis time"
    if $analysis >= 0
      let cpu = $value
    end
    strstr accepted "$line" "timepoints"
    if $accepted >= 0
      let points = $value
    end
  end
  fclose $fh
  echo "cpu_s = $&cpu"
  echo "points = $&points"
  let perpoint = cpu / points
  echo "s_per_point = $&perpoint"

  * the second reading of the points: the rows that wrdata writes
  wrdata calprobe.dat v(outp)
  let rows = 0
  fopen fh calprobe.dat
  while 1
    fread line $fh length
    if $length < 0
      break
    end
    let rows = rows + 1
  end
  fclose $fh
  echo "rows = $&rows"

  * decisions, and the stored points of each part of the run
  let decisions = floor((tdone - tstart) / tclk + 0.5) + 1
  echo "decisions = $&decisions"
  let tcal = tstart + 60 * tclk
  let before = time le tstart
  let during = (time gt tstart) * (time le tcal)
  let startup_points = mean(before) * length(time)
  let cal_points = mean(during) * length(time)
  let search_points = length(time) - startup_points - cal_points
  echo "startup_points = $&startup_points"
  echo "cal_points = $&cal_points"
  echo "search_points = $&search_points"

  * latched codes, and the crossing that the search found on pair 1
  * (a vector named code1 would hide the node code1)
  let latched1 = v(code1)[last]
  let latched2 = v(code2)[last]
  let latched3 = v(code3)[last]
  echo "code1 = $&latched1"
  echo "code2 = $&latched2"
  echo "code3 = $&latched3"
  let tsearch = tdone - tclk / 2
  meas tran search1 find v(code1) at=$&tsearch
end
.endc
.end
