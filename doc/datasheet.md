# Folder datasheet

The folder is the fold-by-3 amplifier of the front end ([FAI] section 2.3, Fig. 6).
Three NMOS differential pairs compare the input with three reference taps. Their
drains are cross-connected, so that the differential output changes sign once at each
tap. Common-gate cascodes keep the folding nodes apart from the resistor loads, and
two source followers drive 100 fF on each output. Each pair's offset is trimmed through
its own split source, so that its trim DAC moves its own crossing and the others
far less (review rows D1 and R2).

## Design

| part | devices | size | current at tt |
|---|---|---|---|
| pairs 1 to 3 | nfet_g5v0d10v5, 4 fingers a half | w 5 l 0.5 | 20 uA a half at balance |
| split-source resistor Rs | res_xhigh_po, one unit a pair | w 5.73 l 4.9 | |
| half tails | nfet_g5v0d10v5, 4 fingers each | w 24 l 12 | 30 uA |
| bias diode | nfet_g5v0d10v5, 2 fingers | w 24 l 12 | ibias |
| cascodes, gates on vdd | nfet_g5v0d10v5, 4 fingers each | w 4 l 0.5 | 60 uA |
| loads | res_xhigh_po, a row of two with end dummies | w 5.73 l 18.5 | 60 uA |
| followers | nfet_g5v0d10v5, 4 fingers each | w 5 l 0.5 | 67 uA |
| follower sinks | nfet_g5v0d10v5, 4 fingers each | w 4 l 1 | 67 uA |

Pair i takes the input on A's gate and tap vr_i on B's gate. Pairs 1 and 3 put A's
drain on the folding node fp and B's on fn. Pair 2 has its drains crossed, and its trim
inputs are swapped (ip2 feeds B's source), so that one rule trims all three: a greater
code moves every crossing the way that the comparator's reading at that tap asks for.

Each pair's two halves have their own sources, sa and sb, joined by Rs and each pulled
down by a half tail. The trim DAC's two output currents flow into sa (port ip_i) and sb
(port in_i). A shift of the split between them moves the pair's crossing by
(1 + eta) Rs Iref/256 a code, with eta the body effect of the pair (review row E2). The
trimmed pair's split sources move with its code, and so does the part of its current
that reaches the shared folding nodes. The other crossings therefore move a little,
by the figure in Results, and row own_trim_isolation misses at ss (signoff/pending).

The cascodes' gates sit on vdd. The folding nodes then follow vdd less one cascode Vgs
and stay high enough for pair 3 at the top tap. A pair's tail headroom at the lowest
tap sets the lowest tap, and the isolation of the crossings sets the taps' spacing.

## Ports

| port | direction | meaning |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V, ground and substrate |
| vin | in | the input, on every pair's A gate |
| vr1, vr2, vr3 | in | reference taps, on the pairs' B gates |
| outp, outn | out | follower outputs, 100 fF each |
| ibias | in | bias current into the diode, 15 uA |
| ip1, in1, ip2, in2, ip3, in3 | in | trim DAC currents into each pair's split source, 10 uA each at code 128 and 20 uA at full scale |

## Operating conditions of the benches

The benches in benches/ drive the folder from ideal sources. Each tap comes from an
ideal source through 20 kOhm, the tap resistance of the reference ladder at ff and
-40 C (review row E3). The taps are 1.3, 2.0 and 2.7 V. ibias is 15 uA. The trim
currents come from ideal current sources, 10 uA into each split source at code 128,
with Iref 20 uA. Both currents follow the supply as the bias source's and the DAC's do.

The fold and trimiso benches raise the supply from zero and ramp the input at 10 mV/us
in place of a .dc sweep, and the ac bench starts each operating point from nodesets at
the split sources. Review row P4 gives the reason: the kit's res_xhigh_po model admits
false solutions that .dc finds.

## Results

The figures are on the extracted folder, with the layout's wiring capacitance, at the
five corners of the specification (tt 3.3 V 27 C, ss 3.0 V 125 C, ff 3.6 V -40 C, sf
and fs 3.3 V 27 C), unless the table says otherwise. The column run names the command
below that made the figure.

| parameter | conditions | min | typ | max | unit | run |
|---|---|---|---|---|---|---|
| zero crossings of outp - outn | input 0.9 to 3.1 V | 3 | 3 | 3 | count | 1 |
| crossing less its tap | code 128 at each pair | -0.87 | | 0.96 | mV | 1 |
| gain at a crossing | | 1.18 (ss, tap 3) | 1.40 (tt, tap 2) | 1.55 (ff, tap 3) | V/V | 1 |
| -3 dB bandwidth, least of the three taps | 100 fF on each output, ideal trim current sources | 236.1 (ss) | 279.8 (tt) | 338.0 (ff) | MHz | 1 |
| -3 dB bandwidth at tap 2 | three extracted trim DACs on the split sources | 218.3 (ss) | | | MHz | 6 |
| shift of a pair's crossing over its trim range | codes 0 to 255 | 34.9 (ff) | 43.4 (tt) | 51.4 (ss) | mV | 5 |
| input-referred trim step, range/256 | | 0.136 (ff) | 0.169 (tt) | 0.201 (ss) | mV | 5 |
| move of another crossing over a pair's trim range, row own_trim_isolation | codes 0 to 255 | 0.022 (ff) | 0.035 (tt) | 0.081 (ss) | mV | 5 |
| standard deviation of a crossing, 40 mismatch samples | tt, ss, ff | 3.56 (ff, pair 3) | 4.99 (tt, pair 1) | 5.27 (ss, pair 1) | mV | 2 |
| supply current, trim currents left out | input at tap 2 | 236.8 (fs) | 268.6 (tt) | 304.8 (sf) | uA | 3 |
| output common mode | input at tap 2 | 1.42 (ss) | 1.71 (tt) | 2.04 (ff) | V | 3 |
| area | Magic's bounding box | | 21998 | | um2 | 1 |

| run | command |
|---|---|
| 1 | `signoff run signoff/frontend.toml` at commit 4b0b90e: rows folder_bw and fold_count in its report, and the figures that the ac, fold and trimiso benches print in build/signoff/frontend/spec |
| 2 | `signoff sim signoff/frontend.toml fold --corner C --samples 40 -j 3` at commit 4b0b90e, for C in tt, ss and ff |
| 3 | `signoff sim signoff/frontend.toml fop --corner C` at commit 4b0b90e, at each corner |
| 4 | `signoff sim signoff/frontend.toml fss --schematic --corner tt` at commit 4b0b90e |
| 5 | `signoff sim signoff/frontend.toml trimiso` at commit b28ac3e |
| 6 | the ac bench at ss with three extracted trim DACs in place of the ideal trim sources, as review row F2 gives it. No committed bench runs this case. |

The trim range covers six standard deviations of a crossing at every corner: 31.6 mV
at ss against a range of 49.3 mV, 30.0 mV at tt against 42.0 mV and 28.9 mV at ff
against 34.9 mV, each range that of the pair with the least. The middle tap gives the
least bandwidth at every corner, and its bandwidth moves with the capacitance on op. A
layout drawn during this work with op on the followers' A gate, 1.5 fF more on op,
read 215 MHz at ss in `signoff sim signoff/frontend.toml ac --corner ss`. That layout
was not committed.

## Sizing notes

The hand calculation takes the small-signal values of run 4 (the schematic at tt with
the input at tap 1), the wiring capacitance of `signoff extract signoff/frontend.toml
folder` and the kit's res_xhigh_po model.

| quantity | value |
|---|---|
| pair half: gm, gmbs, current | 324.2 uS, 68.0 uS, 19.5 uA |
| Rs, from 2000 ohm/sq and the heads | 1759 ohm |
| load R_L, read from the cascode's current | 6.54 kOhm (6.55 kOhm from the model) |
| cascode: gm, gmbs | 736.6 uS, 90.0 uS |
| follower: gm, gmbs | 893.3 uS, 115.3 uS |

A pair with its halves' sources joined by Rs has the transconductance
Gm = 2 gm / (2 + (gm + gmbs) Rs) = 241.0 uS. The gain at a crossing is Gm R_L times
the follower's gm / (gm + gmbs), 1.577 x 0.886 = 1.40. Run 1 reads 1.34 at tap 1 and
1.40 at tap 2 at tt.

Eq. (3) of [FAI], f3dB = 1/(2 pi R (F C_fold + C_load)), is the pole at the loads. The
cascodes take the F C_fold term to poles of their own, so at op it reads with R = R_L
and C = C_op, the capacitance on op.

| node | capacitance | resistance | pole |
|---|---|---|---|
| op | 31.2 fF: cascode and follower gate overlaps 11.1, the follower's gate-source 1.5, the load's end 6.2, wiring 12.4 | R_L, 6.54 kOhm | 780 MHz |
| fp | 61.0 fF: three drain overlaps 17.7, the cascode's gate-source 10.3, wiring 33.0 | 1/(gm + gmbs) of the cascode, 1.21 kOhm | 2.16 GHz |
| outp | 112.6 fF: the load 100, wiring 12.6 | 1/(gm + gmbs) of the follower, 0.99 kOhm | 1.43 GHz |
| vr_i | 15.3 fF: B's drain overlap 5.9, half its gate-source 5.8, wiring 3.6 | the tap, 20 kOhm | 520 MHz |

With these four poles taken as one, 1/f3dB^2 = the sum of 1/f^2, the hand estimate is
407 MHz. Run 1 reads 509 MHz at tap 1, 280 MHz at tap 2 and 358 MHz at tap 3 at tt, so
the estimate lies 0.80 to 1.45 times the extracted figures. It leaves out the
junction capacitance of the drains and sources, and the input's path through the pair
that is switched fully on at taps 2 and 3: that pair's source follows the input and
drives its own capacitance, and the current flows on into a folding node.

Each pair's trim moves its crossing by (1 + eta) Rs Iref/256 a code. At tt, with Rs
at 27 C 1751 ohm, pair 1's range of 43.4 mV gives eta 0.24 and pair 3's 42.0 mV gives
0.20. The taps stand 0.7 V apart because the off half of a switched pair still carries
a subthreshold current, which its trim moves, and at 125 C that current is greatest.
