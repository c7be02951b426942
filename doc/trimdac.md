# Trim DAC datasheet

The trim DAC sets one folder pair's offset ([FAI] section 2.2, Fig. 5, Eq. (1)). An
inverse R-2R divider splits the reference current Iref into binary branch currents, and
bit d1 (MSB) to d8 steer each branch to outp or outn, so that

    Iout(outp) = (d1/2 + d2/4 + ... + d8/256) Iref

and outn takes the rest. The two outputs feed the pair's split sources sa and sb (ports
ip_i and in_i of the folder). A divider splits in binary only while all its branch ends
stand at one voltage (review rows R4 and E1), so each output has a regulated cascode
that holds its summing node at one voltage whatever the folder does with sa and sb. The
layout is drawn from cirpave's primitives only (blocks/trimdac/trimdac.tcl), the
schematic by hand (blocks/trimdac/trimdac.spice). doc/library.md describes the layout.

## Design

Iref enters the divider's top n1. Branch k ends on bk, the common source of switch pair
k. The pair's A half (gate dkb) passes the branch to the summing node sp, its B half
(gate dk) to sn. The terminating branch ends on sn. Each summing node feeds the source of
its cascode, Mp to outp and Mn to outn. A booster senses the summing node on its gate,
with its source on vdd, and drives the cascode's gate gp or gn against a sink of the
nfet mirror on ibias. The loop holds each summing node one booster Vsg under vdd, so sp
and sn differ only by the boosters' mismatch and the loops' finite gain.

| part | devices | size | current at tt |
|---|---|---|---|
| divider | res_xhigh_po, cirpave::r2r, 25 units in one row, a dummy at each end, ptap ring | w 5.73 l 80, 458 um2 a unit | 20 uA in all |
| switch pairs 1 to 4 | pfet_g5v0d10v5, 32, 16, 8 and 4 fingers a half | w 8 l 0.5 | Iref/2 to Iref/16 |
| switch pairs 5 to 8 | pfet_g5v0d10v5, 2 fingers a half | w 8 l 0.5 | Iref/32 to Iref/256 |
| inverters | nfet_g5v0d10v5 and pfet_g5v0d10v5, 2 fingers each | w 1.2 and w 2, l 0.5 | none |
| cascodes Mp and Mn | pfet_g5v0d10v5, split sources, 8 fingers each | w 20 l 4 | the output's current |
| boosters | pfet_g5v0d10v5, common source on vdd, 8 fingers each, {AA BB BB AA AA BB BB AA} | w 24 l 16 | 4 uA each |
| sinks and their diode | nfet_g5v0d10v5 mirror, 4 fingers each, R A B B A R | w 2 l 20 | 4 uA each |
| gate capacitors | pfet_g5v0d10v5, gate on gp or gn, source and drain on vdd, 2 fingers each | w 20 l 20 | none |

The switches carry binary currents, so their widths halve with the current down to
bit 5. Each of switch pairs 1 to 5 then drops the same voltage, about 0.5 mV at tt by
the switch's on-resistance, and a divider whose branch ends all stand the same drop
above the summing node still splits in binary. Bits 6 to 8 drop 0.26, 0.13 and
0.07 mV, but carry 1/64 of Iref or less. The terminating branch has no switch.

The summing nodes carry no other current than the divider's, so a summing node's only
conductance is its cascode's. The booster's loop then has two poles close together,
and without the gate capacitors it rings at 1.5 to 5 MHz. The gate capacitors, about
2 pF on each cascode gate, make the gate the dominant pole.

### Sizing

The input-referred trim step of the folder pair is (1 + eta) Rs Iref/256 (review row E2).
With Rs 1759 ohm, Iref 20 uA and the greatest eta, 0.36, the step is 0.187 mV. The
plan asks that the step times (1 + the DNL at 3.5 sigma) be at most 0.4 mV, so the DNL
sigma at the major carry may be at most 0.33 LSB. A res_xhigh_po unit has a mismatch of
4.64 % over the square root of its area in um2, and a Monte Carlo of an ideal divider
gives a DNL sigma at the major carry of 114 times the unit's relative sigma. The unit of
w 5.73 l 80 has 0.217 %, so 0.25 LSB.

An offset dV between the summing nodes moves the output at code 127 by -148 dV/(Iref R)
LSB and at code 128 by -64 dV/(Iref R) LSB, R the divider's input resistance, so the
major carry's step moves by 84 dV/(Iref R) LSB. The plan asks that the regulation's
offset at 3 sigma move the carry by at most 0.25 LSB. Iref R, the voltage across the
divider, is 0.56 V at tt, which allows a sigma of 0.56 mV. The divider's top then stands
0.58 V under vdd at tt and 0.39 V at ss, where the V-to-I stage's PMOS output must fit.

The boosters' offset is their own Vt mismatch plus the sinks' current mismatch over the
boosters' gm/I. By hand from the kit's figures, 0.30 mV for the boosters (12 mV um over
the square root of 3072 um2, times the square root of 2) and 0.27 mV for the sinks at
4 uA, about 0.41 mV in all.

## Ports

| port | direction | meaning |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V, ground and substrate. At -40 C with vdd at 3.0 V the DAC is not monotonic and misses Eq. (1) (Results). |
| iref | in | Iref, 20 uA, into the divider's top from a PMOS source; stands 0.39 V or more under vdd |
| outp, outn | out | the two output currents, into the folder pair's split sources; hold their value from 0.3 to 1.7 V |
| d1 to d8 | in | 3.3 V logic, d1 the MSB; a set bit sends its branch to outp |
| ibias | in | 4 uA into the sinks' diode |

## Results

The figures are on the extracted trim DAC, with the layout's wiring capacitance, at the
five corners of the specification (tt 3.3 V 27 C, ss 3.0 V 125 C, ff 3.6 V -40 C, sf
and fs 3.3 V 27 C), unless the table says otherwise. Iref is 20 uA and ibias 4 uA. The
trim bench holds both outputs at 1.0 V. The trimfe bench puts three DACs on the
folder's split sources, with the input at each tap in turn. The column run names the
command below that made the figure.

Runs 1 to 4 simulated signoff's extraction, one instance a finger. signoff now
simulates the project's merged extraction of the block (`make merged`). doc/build-time.md
sets the two side by side at the five corners and over 40 samples. On the merged
extraction two of the 40 samples miss the stretch row trim_dnl.

| parameter | conditions | min | typ | max | unit | run |
|---|---|---|---|---|---|---|
| Eq. (1) error, row trim_eq1 | one-bit codes and 255 | 0.160 (ff) | 0.204 (tt) | 0.347 (ss) | LSB | 1 |
| Eq. (1) error on the folder, row own_trim_eq1_frontend | every DAC at every tap | 0.160 (ff) | 0.201 (tt) | 0.341 (ss) | LSB | 2 |
| largest DNL | at code 1 | 0.145 (ff) | 0.186 (tt) | 0.322 (sf) | LSB | 1 |
| largest DNL, 40 mismatch samples, row trim_dnl (stretch) | tt | 0.146 | mean 0.304 | 0.792 | LSB | 3 |
| monotonic, row trim_monotonic (stretch) | tt | 40 of 40 samples | | | | 3 |
| DNL at the major carry, 40 mismatch samples | tt | -0.792 | sigma 0.308 | 0.497 | LSB | 3 |
| Eq. (1) error, 40 mismatch samples | tt | 0.207 | mean 0.255 | 0.350 | LSB | 3 |
| summing nodes apart at code 128, 40 mismatch samples | tt | -0.738 | sigma 0.388 | 0.835 | mV | 3 |
| summing nodes apart, largest over the codes | no mismatch | 0.83 (ff) | 1.20 (tt) | 2.42 (ss) | mV | 1 |
| summing node | code 127 | 1.961 (ss) | 2.158 (tt) | 2.400 (ff) | V | 1 |
| voltage across the divider | code 127 | 0.480 (ff) | 0.565 (tt) | 0.649 (ss) | V | 1 |
| divider's top under vdd | code 127 | 0.390 (ss) | 0.577 (tt) | 0.721 (ff) | V | 1 |
| split sources on the folder | every tap and code | 0.30 (fs) | | 1.67 (sf) | V | 2 |
| trim voltage across Rs, largest | | 44.8 (ff) | 52.7 (tt) | 60.2 (ss) | mV | 2 |
| settling to 0.1 LSB, code 0 to 1 | after 60 us at code 0 | 12.4 (fs) | 13.3 (tt) | 13.3 (tt) | us | 4 |
| settling to 0.1 LSB, code 127 to 128 | | 0.44 (sf) | 0.58 (tt) | 0.74 (fs) | us | 4 |
| settling to 0.1 LSB, code 128 to 255 | | 3.80 (ff) | 4.20 (tt) | 4.46 (ss) | us | 4 |
| output ripple, the last 10 us at code 254 | | | | 2.0e-7 (ff) | LSB | 4 |
| area | Magic's bounding box, 299.99 x 211.02 um | | 63303 | | um2 | 5 |

| run | command |
|---|---|
| 1 | `signoff sim signoff/frontend.toml trim --corner tt,ss,ff,sf,fs --samples 0 -j 2` at commit 8c5f1f7 |
| 2 | `signoff sim signoff/frontend.toml trimfe --corner tt,ss,ff,sf,fs --samples 0 -j 2` at commit 8c5f1f7 |
| 3 | `signoff sim signoff/frontend.toml trim --corner tt --samples 40 -j 2` at commit ef8ba97, whose trim bench clamped iref above only; `signoff run` in CI at commit 330e0bb printed the same trim_dnl, 0.146 to 0.792 LSB |
| 4 | `signoff sim signoff/frontend.toml trimstep --corner tt,ss,ff,sf,fs --samples 0 -j 2` at commit 8c5f1f7 |
| 5 | `make blocks` at commit 8c5f1f7, read back in Magic |

The five corners leave out the cold end at the least supply. At -40 C with vdd at
3.0 V, inside the supply range and the specification's temperature range, the DAC is
not monotonic and misses Eq. (1). The cascode that carries nearly all of Iref then
needs more gate drive than its booster loop gives, and the loop no longer holds that
summing node. No bench of the project runs this point.

The largest DNL without mismatch falls on code 1. At code 1 the side that carries
1/256 of Iref holds its summing node about 1 mV under the other's, since its booster
loop has little gain at that current, and Eq. (1)'s error at codes 1 and 255 comes from
the same cause. The 40 samples stay monotonic, and one of them, at 0.79 LSB on the major
carry, misses the stretch row trim_dnl's 0.5 LSB.

The DNL sigma at the major carry, 0.308 LSB in 40 samples, lies above the 0.25 LSB of
the units alone and the 0.06 LSB that the summing nodes' 0.388 mV adds. Forty samples
give a sigma to about 11 %, and the switches' mismatch is left out of the hand figure.
With 0.308 LSB the rule of the sizing reads 0.187 mV x (1 + 3.5 x 0.308) = 0.389 mV,
under 0.4 mV. The summing nodes' 3-sigma offset of 1.16 mV moves the carry by 0.17 LSB by
the hand slope of 0.149 LSB/mV. A least-squares fit over the 40 samples gives 0.183
LSB/mV, a loose figure since the units' mismatch dominates the carry (correlation 0.23),
and with it 0.21 LSB.

The trimstep bench starts from code 0, where the side that carries nothing has its
booster at the rail. Leaving code 0 takes 12 to 13 us, and every other step less than
5 us. The trim bench therefore sweeps the codes from 255 down to 0, one code each 10 us.

![DNL of the 40 mismatch samples](trim_dnl.png)

The figure is generated by `python3 doc/plots/trim_dnl.py
build/signoff/frontend.sim.trim/spec/trim` from run 3.

### Faults

tests/faults/msb_open.patch opens the MSB branch in schematic and layout alike. With it,
code 128 reads near 0 and code 64 near 128, and `signoff run signoff/frontend.toml`
reports it caught by trim_eq1 in its faults check.

## Calibration loop with the measured DNL

The calibration loop of [FAI] section 2.6 steps the code from 128 by 64, halving each
round to 1, over 20 rounds, and adds or subtracts the step on the filtered comparator
output. tools/calloop.py runs that rule on each of the 40 transfer curves of run 3, the
crossing's shift at each code being (I(c) - I(128)) over the curve's end-point LSB, times
the input-referred step. For each curve it draws 1000 pair offsets from a normal
distribution of sigma 5.0 mV, the drawn pair's sigma at tt (doc/datasheet.md), with an
ideal comparator.

| input-referred step | residual, worst of 40,000 | residual, mean | over 0.5 mV | rounds to settle, worst | run |
|---|---|---|---|---|---|
| 0.169 mV, the folder's step at tt | 0.251 mV | 0.084 mV | 0 | 7 | 6 |
| 0.187 mV, the step at eta 0.36 | 0.276 mV | 0.094 mV | 0 | 7 | 7 |

The loop latches on one of the two codes whose crossings straddle the offset, so the
residual lies between zero and one step and its mean is half a step, 0.094 mV for the
0.187 mV step. The worst residual, 0.276 mV, is 1.48 steps: the latched step is wider by
the DNL of that curve at that code. The worst DNL of run 3, 0.79 LSB, bounds it at
1.79 steps, 0.335 mV. Comparator noise and the settling of the front end are left out
here. The loop's bench, with the comparator and the settle_rounds rule of review row
R3, comes with the calibration logic.

| run | command |
|---|---|
| 6 | `python3 tools/calloop.py --lsb-mv 0.169 --offset-sigma-mv 5.0 --samples 1000 --seed 1 --currents build/signoff/frontend.sim.trim/spec/trim/tt_sample_*/trim_currents.txt` after run 3 |
| 7 | the same with `--lsb-mv 0.187` |
