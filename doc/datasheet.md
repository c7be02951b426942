# Folder datasheet

The folder is the fold-by-3 amplifier of the front end ([FAI] section 2.3, Fig. 6).
Three NMOS differential pairs compare the input with three reference taps. Their
drains are cross-connected, so that the differential output changes sign once at each
tap. Common-gate cascodes keep the folding nodes apart from the resistor loads, and
two source followers drive 100 fF on each output. Each pair's offset is trimmed through
its own split source, so that its trim DAC moves its own crossing alone (review rows D1
and R2).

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
(1 + eta) Rs Iref/256 a code, with eta the body effect of the pair (review row E2). A
pair that is fully switched carries the same current at every code, which is why the
other crossings stay put.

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

The benches in benches/ drive the folder as the front end will. Each tap comes from an
ideal source through 20 kOhm, the tap resistance of the reference ladder at ff and
-40 C (review row E3). The taps are 1.3, 2.0 and 2.7 V. ibias is 15 uA and Iref is
20 uA, and both currents follow the supply as the bias source's and the DAC's do.

The fold and trimiso benches raise the supply from zero and ramp the input at 10 mV/us
in place of a .dc sweep, and the ac bench starts each operating point from nodesets at
the split sources. Review row P4 gives the reason: the kit's res_xhigh_po model admits
false solutions that .dc finds.

RESULTS

## Sizing notes

HANDCALC
