# Calibration cost

The calibration bench runs the front end and the calibration logic in one ngspice
transient, and its cost a run is held by a count of transient time points. The probe
measures that cost on the folder: a stand-in for the calibration logic runs through
d_cosim for as many decisions as a real calibration takes, and the deck prints the CPU
time and the time points of the transient. This page gives the probe, its figures and
the point count that they set as the cap of the calibration bench.

## The stand-in

rtl/cal_probe.v is a stand-in for rtl/cal_fsm.v, which is not written yet. It takes
the decisions of a calibration without its filter and counter.

| port | direction | width | meaning |
|---|---|---|---|
| clk | in | 1 | one decision at each rising edge |
| rst | in | 1 | synchronous reset to codes 128 and select 0 |
| cmp | in | 1 | the comparator, 1 when outp is above outn |
| code1, code2, code3 | out | 8 | the trim codes of pairs 1, 2 and 3 |
| sel | out | 2 | the input select, 0, 1 and 2 for taps 1, 2 and 3 |
| done | out | 1 | 1 once the search has ended |

A round takes one decision for each pair in turn, with the select on that pair's tap.
A decision reads the comparator on the state that the previous edge set up, subtracts
the step from the pair's code when the comparator reads 1 and adds it when it reads 0.
The step is 64 in round 1 and halves each round down to 1, where it stays. The code
saturates at 0 and 255 and never wraps. The bench's clock period is therefore the
settle time of each decision.

After 20 rounds the stand-in searches pair 1's crossing in code (the parameter SEARCH
names the pair). The coarse search starts at code 0 and steps up by 8 until the
comparator reads 1. The fine search then steps down by 1 until it reads 0, and that
code is the search's result. A comparator that still reads 0 at code 255, or reads 1
at code 0, ends the search at that end of the range. The stand-in then puts the
latched codes back on the bus and raises done.

`make rtl` builds build/rtl/cal_probe.so with ngspice's vlnggen
(`ngspice -b vlnggen ../../rtl/cal_probe.v` in build/rtl). vlnggen hands Verilator
`--CFLAGS -fpic` and the include folder of its shim, builds with `--cc --build --exe`,
and links the library with `g++ --shared -pthread`. Verilator's makefile compiles at
`-Os` with no -march or -mtune flag. vlnggen exits 0 when Verilator fails, so the
make rule removes the old library first and fails when none was written.

`make test-rtl` runs the stand-in's Icarus Verilog bench, tests/rtl/cal_probe_tb.v,
and `make test` calls it. The bench drives the comparator from a target code for each
pair and checks the select order, the step sequence on the selected pair alone, the
codes at 255 plus 1 and 0 minus 1, the search's sequence and both ends of its range,
the latched codes at done and a reset in mid-run.

## The bench

benches/calprobe.sp holds the folder (`cell = "folder"`) as the ac and fold benches
feed it: taps of 1.3, 2.0 and 2.7 V through 20 kOhm, 15 uA into ibias, 100 fF on each
output and a supply that rises from zero with `uic`. The bias and trim currents follow
the supply. The bench's own elements are ideal.

| element | in the bench |
|---|---|
| calibration voltages | each tap plus 4, -7 and 10 mV, offsets that stand in for the pairs' mismatch |
| input switches | three switches of 100 ohm from the calibration voltages to vin, driven by the select |
| trim DACs | code/256 of 20 uA into ip_i and the rest into in_i, from the code bits through dac_bridge |
| comparator | adc_bridge on outp - outn |
| clock | d_osc, one period of 2.5 us, reset held until the first decision at 10 us |
| marker | a breakpoint at each rising edge |

Each tap switch kicks the tail bias node of the folder, and the outputs settle over
microseconds. The period of 2.5 us was read from the outputs' waveforms in runs at a
5 us period. At 5 us the nominal run and mismatch samples 1 and 2 end on the same codes
and search results as at 2.5 us
(`signoff sim signoff/frontend.toml calprobe --schematic --corner tt --at tclk=5u`,
and with `--samples 2`). The deck integrates with Gear, since the trapezoidal rule
rings after each switch at the size of a decision. The breakpoint at each edge starts
each decision with a short step. Without it a mismatch sample at a 500 ns period left
for a false solution with a split source below ground.

The run stops when done rises. The deck prints these figures.

| figure | meaning |
|---|---|
| cpu_s | CPU seconds of the transient, as ngspice's `rusage trantime` reports it |
| points | accepted time points of the transient, as `rusage accept` reports it |
| s_per_point | cpu_s / points |
| rows | rows that `wrdata` writes, the second reading of points |
| decisions | decisions taken until done |
| startup_points | stored points up to the first decision |
| cal_points | stored points over the 60 calibration decisions |
| search_points | stored points of the search |
| code1, code2, code3 | the latched codes |
| search1 | the search's result on pair 1 |
| lowest_source_v | the lowest voltage of the six split sources |

A run in which done never rises, as when d_cosim cannot load the library, fails its
measure of done and prints no figure. A run in which a split source falls below
ground is on a false solution, and it prints an error and no figure.

## Figures

All figures are at tt, on the 8-core development machine, with signoff's one thread a
run. The first two rows were run on the folder of commit 16bcfe0 (taps 1.3, 1.95 and
2.6 V, 10 uA of ibias), the last two on the folder of commit 4b0b90e, whose extracted
netlist holds its layout's wiring capacitance.

| run | command | cpu_s | points | s_per_point |
|---|---|---|---|---|
| schematic, five runs | `signoff sim signoff/frontend.toml calprobe --schematic --corner tt -j 3` | 3.35 to 4.18 s | 4,545 | 0.74 to 0.92 ms |
| schematic, six mismatch samples | the same with `--samples 6` | 3.60 to 4.82 s | 4,310 to 4,811 | 0.82 to 1.07 ms |
| schematic, one run | `signoff sim signoff/frontend.toml calprobe --schematic --corner tt` | 3.27 s | 4,671 | 0.70 ms |
| extracted, three runs | `signoff sim signoff/frontend.toml calprobe --corner tt` | 7.33 to 10.80 s | 4,681 | 1.57 to 2.31 ms |

The extracted folder costs about 2.6 times its schematic a point. Both end on codes
148, 166 and 188.

Points are the same in every run of one netlist and one seed, while CPU seconds vary
by a quarter between runs on the shared machine. In every run rows is points less one:
the start at t = 0 under `uic` counts as accepted but is not stored.

| part of the nominal run | stored points | decisions | points a decision |
|---|---|---|---|
| startup | 161 | | |
| calibration, a tap switch at every decision | 3,819 | 60 | 63.7 |
| search, a code step at every decision | 564 | 24 | 23.5 |

Over the six samples cal_points spans 3,800 to 3,821 and search_points 348 to 828,
for searches of 15 to 35 decisions.

Loading the kit's models and the netlist costs at most 0.7 s of CPU. It was measured
on the nominal run's deck with its stop time set to 10 ns, in its run folder:
`sed 's/let tstop = tstart + 102 \* tclk/let tstop = 10n/' run.sp > load.sp` and
`HOME=../../../spice /usr/bin/time -f %U ngspice -b load.sp`, three times.

## The cap of the calibration bench

Section 7 of the architecture gives the calibration rows 20 minutes on 2 cores for
125 runs, which is 2,400 CPU seconds, or 19.2 s a run. A run costs the load plus its
points times the seconds a point of the netlist it holds. The calibration bench holds
the frontend, which is not built. The design review's probe gives a frontend-sized
netlist 14 ms a point, against the extracted folder's median of 1.80 ms.

| case | arithmetic | result |
|---|---|---|
| most points the budget allows | (19.2 s - 0.7 s) / 14 ms | 1,321 points |
| the plan's first count | 0.7 s + 1,500 x 14 ms | 21.7 s a run, over the budget |
| the cap, 750 points | 0.7 s + 750 x 14 ms | 11.2 s a run |
| 125 runs at the cap on 2 cores | 125 x 11.2 s / 2 | 700 s, 11.7 min |

The cap is 750 transient time points a run. It holds the calibration rows 8.3 minutes
under their 20 minutes on 2 cores, and so closes the 2-core gap of section 7.

The probe's calibration part does not fit that cap. Startup and 60 decisions take
3,980 points (the search is left out, since the calibration bench finds the crossings
by .dc). At 14 ms a point that is 56.4 s a run, or 58.8 minutes for 125 runs on 2
cores. Within 750 points the 60 decisions can take at most 9.8 points each after a
startup like the probe's. The tap switch makes a calibration decision cost nearly three
times a code step, so the calibration bench needs fewer switched states or a cheaper
switch. At 3,980 points a run the budget holds if the frontend costs at most
4.6 ms a point, which the first run on the extracted frontend will show. The extracted
folder alone costs 1.80 ms a point.
