# Build time

`make` draws every cell from its script, one Magic run a cell. The figures below were
measured on 2026-12-19 on the 8-core development machine, in a fresh clone of main at
commit 0d15fe8. build/ was removed before each run, and each run was timed with
`/usr/bin/time -f %e`.

| command | cells | wall time |
|---|---|---|
| `rm -rf build; make` | 14 | 14.7 s |
| `rm -rf build; make -j2` | 14 | 7.6 s |
| `rm -rf build; make -j8` | 14 | 2.6 s |

At commit 87c7919, with nineteen cells, the folder and build/rtl/cal_probe.so, the same
measure read 40.2 s for `rm -rf build; make` and 12.2 s for `make -j8`, one run each on
the shared machine while another worker ran simulations.

This release's bound is 3 minutes for `make` from a clean clone.

`make blocks` draws the folder and its seven primitive cells in one Magic run. At commit
6972e2c on the shared 8-core machine it took 5.2 to 5.7 s in three runs, with
build/gds/folder.gds and build/mag/folder*.mag removed before each, and
`rm -rf build; make -j3` took 12.3 s for the seventeen cells and the folder.

## CI

`.ci/run` in a fresh clone of main at commit 330e0bb, with HOME empty and CI=true, on
the shared machine (`make -j8 test`, nproc 8), took 922 s for make-test. Of that,
`signoff run signoff/frontend.toml` took 676 s: drc 33 s, lvs 12 s, pex 11 s, spec
447 s and faults 228 s.

The bound is 60 minutes on two cores. `.ci/run` in a fresh clone of main, with HOME
empty and CI=true, under `taskset -c 0,1` on the 8-core machine, one run at each commit:

| commit | netlist of the trim DAC | make-test | signoff | spec | faults | whole run |
|---|---|---|---|---|---|---|
| fb16305 | signoff's, one instance a finger | 3968 s | 3598 s | 2971 s | 627 s | 66 min 12 s |
| a2a1a6f | merged | 1755 s | 1333 s | 1096 s | 235 s | 29 min 16 s |

In both runs the library tests took about 3 minutes and the rule tests 2.5 minutes.
Magic's capacitor values differ in their last digit from one extraction to the next,
so trim_dnl's samples in the second run differ from those of the merged run below by
up to 0.010 LSB.

The trim DAC's share was measured with `signoff sim` on its own, `-j 2`, during this
work: the two corner runs on the trim DAC of commit c3f6956 (boosters of w 16 on 1 uA,
the benches not yet committed) and the Monte Carlo at commit ef8ba97.

| run | simulations | wall time |
|---|---|---|
| `signoff sim signoff/frontend.toml trim --corner tt,ss,ff,sf,fs --samples 0 -j 2` | 5, with the extraction | 2 min 12 s |
| `signoff sim signoff/frontend.toml trimfe --corner tt,ss,ff,sf,fs --samples 0 -j 2` | 5 | 3 min 21 s |
| `signoff sim signoff/frontend.toml trim --corner tt --samples 40 -j 2` | 41 | about 17 min, with `make test-lib` running beside it |

The trim bench takes 15 to 50 s a run, since it steps 256 codes in a transient of
2.61 ms where .dc leaves for false solutions (review row P4). The Monte Carlo is the
largest part of the spec check.

## Merged extraction of the trim DAC

Magic's extraction, which signoff makes by default, writes one instance a finger: 307
instances in the trim DAC for 66 devices of the schematic, each a copy of the kit's
binned model. `make merged` writes the project's own netlist with parallel fingers
merged (doc/library.md, Merged extraction), 83 instances with m and mult, and the
trim DAC's `extracted` key makes signoff simulate it. The folder and the bandgap stay
on signoff's extraction. Both netlists carry the same wiring capacitance within 0.7 %:
3872 fF in the merged netlist and 3845 fF in Magic's, as signoff's pex check reads them.

One run of each bench at tt, each netlist on a core of its own of the 8-core machine,
with ngspice's `rusage` added to the decks. The decks of one instance a finger are those
of the CI run at commit fb16305. The merged trimfe deck is that of the run at commit
a2a1a6f below, and the merged trim deck that of a run at commit 4a30bb1, whose netlist
held the same instances with its capacitors in Magic's order. The trimfe bench holds the
folder, on Magic's extraction in both cases, and three trim DACs.

| bench | netlist | instances in the cells | load and set-up | simulation | points | a point |
|---|---|---|---|---|---|---|
| trim | one instance a finger | 307 | 3.6 s | 57.9 s | 7,473 | 7.75 ms |
| trim | merged | 83 | 1.1 s | 22.1 s | 7,334 | 3.02 ms |
| trimfe | one instance a finger | 426 | 26.9 s | 79.4 s | 1,834 | 43.3 ms |
| trimfe | merged | 202 | 3.5 s | 29.6 s | 1,889 | 15.6 ms |

The figures on the two netlists, each corner's merged figure less the figure of one
instance a finger, from `signoff sim signoff/frontend.toml trim --corner
tt,ss,ff,sf,fs --samples 0 -j 3` and the same for trimfe at commit a2a1a6f, against
the CI run at commit fb16305:

| bench | figure | largest difference | where |
|---|---|---|---|
| trim | eq1_error_lsb | +0.0036 LSB, 0.1633 merged against 0.1597 | ff |
| trim | dnl_lsb | +0.0061 LSB | ff |
| trim | summing_apart_mv | +0.012 mV | ff |
| trim | summing_v, divider_top_v, dnl_code, monotonic | none | |
| trimfe | eq1_error_lsb, own_tap_eq1_error_lsb | -0.0027 LSB | ss |
| trimfe | trim_voltage_max_mv, source_low_v, source_high_v | 0.0003 mV, 10 uV | |

The differences in the trim bench come from the transient's time steps. With
reltol 1e-4 in place of the default 1e-3, the ff deck reads eq1_error_lsb 0.159706 on
both netlists, and dnl_lsb 0.14590 and 0.14576 (the merged netlist as extract.tcl wrote
it at commit 4a30bb1, before its capacitors were put in order). Remaking the merged netlist,
its capacitors in another order, moved eq1_error_lsb at tt by 0.004 LSB, so extract.tcl
writes them in one order.

The 40 mismatch samples at tt, `signoff sim signoff/frontend.toml trim --corner tt
--samples 40 -j 6` at commit a2a1a6f, against the same CI run:

| figure | one instance a finger | merged |
|---|---|---|
| DNL at the major carry, sigma | 0.308 LSB | 0.255 LSB |
| summing nodes apart at code 128, sigma | 0.388 mV | 0.406 mV |
| eq1_error_lsb, sigma | 0.0333 LSB | 0.0334 LSB |
| dnl_lsb, mean | 0.304 LSB | 0.288 LSB |
| dnl_lsb, greatest | 0.792 LSB | 0.676 LSB |
| samples over trim_dnl's 0.5 LSB | 1 | 2 |
| monotonic | 40 of 40 | 40 of 40 |

A sigma from 40 samples is known to about 11 %, so the sigmas of two independent
draws of 40 lie as far apart as 0.83 to 1 in about one pair of runs in four. The carry's 0.255 LSB lies at the hand figure
of 0.26 LSB for the units alone (doc/trimdac.md).

The trim bench's points a code step were tried lower too, on the tt deck. A period of
5 us in place of 10 us took 5,482 points in place of 7,473 and moved eq1_error_lsb by
0.018 LSB. A greatest time step of 2 us or 5 us in place of 1 us left for a false
solution with the divider's top at 9.9 and 17.3 V, with no fewer Newton iterations.
The bench keeps its period and step.
