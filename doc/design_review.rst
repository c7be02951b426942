Design review
=============

The table holds one row for each finding of the plan's first design review (D1 to
D12), of its second reading (R1 to R4) and its second round (E1 to E5), for each
fault found in the plan or in the figures it takes from the kit (P1 onwards), and
for each repair of the library that a review or a probe found (H1 onwards), and for each
finding of the plan's third round (F1 onwards). Each row gives the
failing case, its severity, the fix, the test or run that shows it handled and the
step of the plan (section 8 of the architecture) that brings it. A row is open while
no test shows it, and each open part stands in signoff/pending.

A high finding makes a block miss its specification or lets a check pass a fault. A
medium finding costs time or accuracy that another step would find. A low finding
costs a user a retry.

.. list-table::
   :header-rows: 1
   :widths: 4 24 6 20 24 6 6

   * - id
     - finding and failing case
     - severity
     - fix
     - test or run that shows it
     - step
     - state
   * - D1
     - The three trim DACs fed the shared folding loads. In any Monte Carlo sample every DAC moves every crossing, so one knob serves three offsets
     - high
     - Each DAC feeds its own pair's split source with Rs, not the shared loads (R2 drops the gate-resistor option)
     - own_trim_isolation on the extracted folder, each other crossing between the two ends of a trim range (``signoff sim signoff/frontend.toml trimiso`` at commit b28ac3e): 0.081 mV at ss against 0.05, in signoff/pending. tests/bench/test_benches.py checks its arithmetic on stand-in folders
     - 1 (folder), 4
     - open at ss
   * - D2
     - A unit resistor painted as xhrpoly extracts as res_high_po (320 ohm/sq), so LVS fails or every resistor is 6.25 times low
     - high
     - res.tcl paints uhrpoly
     - tests/lib/res.test: res-model-* extract one unit of each of the five widths, and Magic names each sky130_fd_pr__res_xhigh_po_W with the drawn l. res-model-control paints the body xhrpoly and reads res_high_po_5p73. res-value puts two units within 2% of a hand calculation at 2000 ohm/sq, and the xhrpoly body misses it. ``signoff run signoff/frontend.toml``: lvs passes on the three resistor cells against schematics of res_xhigh_po
     - 1
     - shown
   * - D3
     - Row-end dummies tied to a rail short a drain: in DABBAD both outer diffusions are drains of A
     - high
     - Fingers go in twos, so row ends are the common source. A dummy's gate, source and drain sit on the source net, and any other dummy net is refused
     - ``signoff run signoff/frontend.toml``: lvs passes on the eight pair cells and the four mirror cells. tests/lib/refuse.test and tests/lib/mirror.test refuse ``dummynet vss``. tests/lib/pair.test and tests/lib/mirror.test read each dummy's gate, source and drain back from Magic's extraction on s. rules/match.py counts the dummies at both row ends
     - 1
     - shown
   * - D4
     - A calibration run costs 30 to 80 s: the kit loads in 6 to 11 s a run and a frontend-sized netlist costs about 14 ms a time point
     - medium
     - At most 1,500 time points a run, decisions taken on one settled state
     - benches/calprobe.sp runs the stand-in rtl/cal_probe.v through d_cosim on the folder's schematic and prints its CPU seconds and time points (doc/calibration-cost.md). The run on the extracted folder waits for its layout
     - 1 (folder), 4
     - open
   * - D5
     - Runs the budget left out: 120 stretch sweeps and fault builds that remade everything
     - medium
     - Trim Monte Carlo at tt in one .dc sweep. Each fault build remakes only its part
     - CI step times in doc/build-time.md: make-test 922 s, of which signoff 676 s with spec 447 s and faults 228 s. The trim Monte Carlo is one transient a sample, 40 samples at tt. guard_ring_deleted's build remakes one cell's GDS (``make build/gds/dp_n1_w4l1.gds``), msb_open's the trimdac alone, pnp_ratio's and startup_removed's the bandgap alone
     - 1 to 4
     - partly shown
   * - D6
     - A +-2 mV window cannot measure a railed trim, and an unsaturated 8-bit code wraps from 0 to 255
     - high
     - Coarse then fine search, the window edge printed when no crossing is found, cal_fsm saturating at 0 and 255
     - RTL test and widened_pair (not built yet)
     - 4
     - open
   * - D7
     - settle_rounds read 21 on every healthy sample, since a code toggling c, c+1 to round 20 counted as still moving
     - medium
     - The smallest r after which every code stays within 1 LSB of its latched code
     - hand traces in tools/ tests (not written yet). R3 narrows this rule
     - 4
     - open
   * - D8
     - Layout faults could not reach inner nets the benches read: bgtemp probed xdut.xbg.vbg, which is not labelled in the top cell
     - high
     - vbg and vr1 to vr3 are frontend ports. In the bandgap, vbg is a port and every inner net a bench holds (vg, dn, xa, ya, x, y, e8, vn, tail) is labelled in the layout
     - pnp_ratio on the bandgap: bg_tc reads 492.5 to 502.5 ppm/C at the five corners in ``signoff run signoff/frontend.toml --only faults``, a figure and no error (doc/bandgap.md). The frontend's ports wait for step 4
     - 2 to 4
     - shown on the bandgap
   * - D9
     - Rows met on a lone block fail once the frontend adds its load
     - medium
     - Blocks are sized for their front-end loads from the start. The folder's benches give each tap 20 kOhm of ladder, feed the trim currents into the split sources and load each output with 100 fF
     - the folder's rows in ``signoff run signoff/frontend.toml``; step 4 runs every binding row again on the frontend
     - 4
     - open
   * - D10
     - R-2R unit mismatch at the major carry: a unit of w 1.41 l 10 gives a DNL sigma of 1.43 LSB at 127 to 128
     - high
     - A unit near 240 um2 (w 5.73). cirpave::r2r places every 2R branch mirror-symmetric about the row's centre, so the MSB branch's centroid is the rest's
     - the cell r2r8_w5p73l42 passes drc, lvs and pex, and the rule reads its MSB and rest centroids 0.000 um apart. The trim DAC's divider of w 5.73 l 80 units: ``signoff sim signoff/frontend.toml trim --corner tt --samples 40`` at commit ef8ba97 printed dnl_lsb 0.146 to 0.792 and monotonic 1 in all 40 samples on signoff's extraction, with the DNL at the major carry at a sigma of 0.308 LSB (doc/trimdac.md). On the merged extraction of commit a2a1a6f the carry's sigma reads 0.255 LSB (doc/build-time.md)
     - 2
     - shown
   * - D11
     - The ladder's tap resistance puts a pole inside the folder's band: 190 kOhm with 20 fF is near 84 MHz
     - high
     - Ilad of 45 uA or more and a ladder unit of 3 kOhm or less, the folder sized with that source resistance. E3 corrects the tap resistance
     - benches/ac.sp with 20 kOhm at each tap: folder_bw 236 MHz at ss after extraction in ``signoff run signoff/frontend.toml``. The ladder itself is not built
     - 1, 3
     - open
   * - D12
     - Supply current budgeted at tt, while currents set by Vbg/R rise at ff and at 125 C
     - medium
     - Budget at ff and ss
     - the bandgap's own supply current, idd_bg_ua of the bgline bench over 3.0 to 3.6 V on the extracted block: 15.4 uA at ff and 16.1 uA at ss, the greatest, against 15.2 uA at tt (doc/bandgap.md). supply_current at 5 corners waits for the frontend
     - 3, 4
     - shown on the bandgap
   * - R1
     - No bench starts the bandgap from zero. Every bench solves an operating point, so a bandgap stuck near 0 V on power-up passes every row
     - high
     - Own binding row own_startup at every corner. E4 sets its timing and target
     - own_startup on the extracted bandgap, ``signoff sim signoff/frontend.toml startup`` at the five corners: 3.41 to 4.69 us against 50 (doc/bandgap.md). The taps vr1 to vr3 join the row with the ladder
     - 3
     - shown on the bandgap
   * - R2
     - With trim resistors at the gates the DAC current flows into the ladder and moves the taps: 1 uA more through a 10 kOhm tap moves it 10 mV, near the 12 mV trim itself
     - high
     - Split source with Rs only. The crossings of own_trim_isolation are measured against a fixed reference. diffpair gets separate source nets for A and B (P2)
     - own_trim_isolation (pending)
     - 1 (folder)
     - open
   * - R3
     - settle_rounds can never read 21 for a code still moving: a six-round cycle c-1, c, c+1, c+2, c+1, c latched at c+2 reads 19
     - medium
     - settle_rounds reads 21 unless each pair's codes span at most 1 LSB over rounds 15 to 20. The six-round cycle joins the hand traces and must read 21
     - tools/settle.py tests (not written yet; the rule stands in the pending row unbuilt:calibration)
     - 4
     - open
   * - R4
     - An R-2R divider splits in binary only with both outputs at one voltage. Across Rs they differ by the trim voltage, about 4.6 LSB at code 192 for 0.2 V across the divider
     - high
     - Both outputs held at one voltage (E1). Eq. (1) is also held at the front end's output voltages (own_trim_eq1_frontend)
     - ``ngspice -b benches/studies/r2r_unequal_outputs.sp`` (ideal resistors, R 10 kOhm, Iref 20 uA, code 192, outputs 11.5 mV apart) prints eq1_error_lsb = -4.6, and 0 with equal outputs. own_trim_eq1_frontend after extraction: 0.341 LSB at most, at ss (``signoff sim signoff/frontend.toml trimfe --corner tt,ss,ff,sf,fs`` at commit 8c5f1f7, on signoff's extraction)
     - 2, 4
     - shown
   * - E1
     - Two cascodes on one gate leave the DAC outputs apart by Vgs(Ip) - Vgs(In): 63.5 mV at code 192 at tt, errors of 55 to 201 LSB at the one-bit codes, not monotonic
     - high
     - Regulated cascodes hold both summing nodes one booster Vsg under vdd. The divider's 0.56 V at tt allows a regulation offset sigma of 0.56 mV for 0.25 LSB at 3 sigma
     - trim_eq1 after extraction: 0.347 LSB at most, at ss (``signoff sim signoff/frontend.toml trim --corner tt,ss,ff,sf,fs`` at commit 8c5f1f7, on signoff's extraction). The 40 samples at tt read the summing nodes apart at code 128 with a sigma of 0.388 mV, which moves the carry by 0.17 LSB at 3 sigma (doc/trimdac.md)
     - 2
     - shown
   * - E2
     - The trim step left out the body effect: the input step is (1 + eta) Rs Iref/256 with eta 0.30 to 0.36, so an LSB sized at 0.18 mV is 0.24 mV
     - medium
     - The LSB is sized at the greatest eta (Rs Iref/256 near 0.13 mV) and the range checked at the least
     - the folder's trimiso bench prints each pair's range: after extraction eta reads 0.20 to 0.24 at tt and the step 0.136 to 0.201 mV over the corners (doc/datasheet.md). The DAC's divider is sized at eta 0.36: 0.187 mV a step, and 0.187 mV times (1 + 3.5 x 0.308) is 0.389 mV against 0.4 mV (doc/trimdac.md)
     - 2, 4
     - shown
   * - E3
     - The ladder's tap resistance is V_tap/Ilad, not set by the unit: 29 to 34 kOhm at tt and up to 38 kOhm at ff -40 C with 45 uA
     - high
     - Ilad from V_tap/R_tap with R_tap at most 20 kOhm at ff -40 C (about 75 uA), or decoupled taps with their time constant in the settling. The folder is sized for a 20 kOhm source
     - benches/ac.sp holds the folder with 20 kOhm at each tap. The ladder is not built, and its taps, 1.3, 2.0 and 2.7 V, ask 135 uA for 20 kOhm at the top tap
     - 1, 3
     - open
   * - E4
     - own_startup could fail a good bandgap or pass a dead one: timed from the start of a 100 us ramp, VDD is 1.5 V at 50 us, and a dead bandgap at 0 V is within 1 % of a dead operating point
     - high
     - The row times from the end of the ramp and from the enable edge, against an absolute target: vbg within 1 % of its bgtemp value at that corner, and vr1 to vr3 within 1 % of theirs. The fault startup_removed must fail the row
     - benches/startup.sp times each window from the ramp's end or the enable edge, against a third bandgap held near its running state, and prints the window's length for a dead one; tests/bench/test_benches.py checks it on stand-ins with and without a start-up. ``signoff run signoff/frontend.toml --only faults``: startup_removed reads 200 us at every corner, and with the patch applied by hand the target stays 1.2272 V at tt (doc/bandgap.md)
     - 3
     - shown on the bandgap
   * - E5
     - The 2-core CI budget still missed 60 minutes, near 62 min with the own rows
     - medium
     - Calibration transient held to 750 points a run, crossings by .dc at the latched codes, measured step times in place of estimates
     - CI step times. ``taskset -c 0,1 bash .ci/run`` once the frontend exists
     - 4
     - open
   * - P1
     - The plan asks that the halves' centroids agree within one grid step, while the rule's case of centroids one grid step apart is meant to fail
     - low
     - The rule passes only centroids less than one grid step (5 nm) apart in x and in y. One step apart is a miss
     - tests/rule: the one-step case fails and the equal case passes
     - 1
     - shown
   * - P2
     - With R2's split source, A and B no longer share a source, so a row like AA BB cannot put both tokens on one source stripe
     - medium
     - diffpair takes source split. Each run of one half's tokens has a diffusion strip of its own, 0.3 um (diff/tap.15a) from the next, with the stated dummies at both ends on that strip's source, and the ports are sa and sb. The matching rule takes sources = { A = "sa", B = "sb" } and checks each finger's source and the dummies at every strip end
     - tests/lib/split.test reads finger order, nets, breaks and centroids back from Magic's extraction, runs Magic's full DRC and the refusals, and holds source common to the cells as drawn at commit 64cb9d2. The split cases of tests/rule/test_match.py. dps_n1_w4l1 and dps_p2_w4l1 pass drc, lvs and pex in ``signoff run signoff/frontend.toml --only drc,lvs,pex``
     - 1 (folder)
     - shown
   * - P3
     - The kit's generator takes 0.5 um as the least length of res_xhigh_po. Magic extracts l as the body plus 0.08 um into each head, so l 0.5 leaves a body of 0.34 um, under P+ poly.1a (0.35 um)
     - medium
     - res.tcl takes l as the length Magic extracts and the model uses, draws the body 0.16 um shorter, and refuses l under 0.51 um
     - tests/lib/res.test: res-lmin-drc finds no error in Magic's full rules at l 0.51, and res-refuse-l-short refuses l 0.5
     - 1
     - shown
   * - P4
     - The folder's .dc sweeps and operating points land on false solutions. The kit's res_xhigh_po body takes R (1.1228 - 0.1228 sqrt(1 + (0.26 V)^2)), which turns negative above about 20 V across a body, and Newton in ngspice's hs compatibility mode, which signoff runs, reaches such points from the floating split sources. A .dc sweep of the input at tt read 66 sign changes where there are 3
     - high
     - The fold and trimiso benches raise the supply from zero with uic and ramp the input at 10 mV/us in place of .dc. The ac and fop benches start Newton with nodesets at the split sources. The trimiso bench reads a crossing it cannot find as 1 kV, and the ac bench a missing -3 dB point as 0, so that a false run fails its row. The trim DAC's benches step the code in a transient with Gear, cut a step that needs more than five Newton iterations, and clamp iref between -0.5 V and vdd + 0.5 V, where the source's junctions would hold it
     - ``signoff sim signoff/frontend.toml fold --schematic`` reads 3 crossings at every corner. tests/bench/test_benches.py checks the benches' arithmetic on stand-in folders
     - 1 (folder)
     - shown
   * - P5
     - The plan holds a calibration run to 750 points, about 10 a decision, and counts 6 to 11 s a run to load the kit. The probe takes 63.7 points a decision when each decision follows a tap switch and 23.5 after a code step alone, and the load measured with signoff's decks is under 0.7 s
     - medium
     - The cap stays at 750 points, worked from the measured load (doc/calibration-cost.md). The calibration bench needs fewer switched states or a cheaper switch, or the frontend a cost under 4.6 ms a point
     - ``signoff sim signoff/frontend.toml calprobe --schematic --corner tt``. The calibration bench and the frontend are not built
     - 4
     - open
   * - P6
     - The bandgap meets bg_tc at every corner, but no row takes its mismatch: in 10 Monte Carlo samples at tt vbg spreads with a sigma of 16.6 mV and one sample reads 69.6 ppm/C. The level shifts Rb1 and Rb2 carry 0.217 V, and their 0.71 % of mismatch, with the mirror's, is a PTAT offset that the bandgap multiplies by 7
     - medium
     - Level shifts by NMOS diodes, whose mismatch does not follow temperature, in place of Rb; R2 and R1 at w 2.85; P3's cascode gated from R2's middle (rows F1 and F7)
     - Row own_bg_tc_mc: ``signoff sim signoff/frontend.toml bgmc --corner tt --samples 40 -j 2`` at commit 3c9561a reads 16.7 to 32.2 ppm/C, sigma 4.6, and vbg's sigma 14.7 mV, against a hand estimate of 11.3 mV (the bandgap datasheet, Mismatch)
     - 3
     - shown
   * - P7
     - A regulated cascode fed by the divider alone rings. The summing node carries no current but the divider's, so its only conductance is its cascode's, and the booster's loop has two poles close together: without gate capacitors the schematic rings at 1.5 to 5 MHz with 0.4 V on the summing nodes at every code. The trim bench's Gear steps of 1 us damp the ringing and read a static Eq. (1) error
     - high
     - About 2 pF of pfet gate on each cascode gate makes that node the dominant pole. The trimstep bench runs Gear at 20 ns steps, which leaves a ringing of a few MHz in the output
     - ``signoff sim signoff/frontend.toml trimstep --corner tt,ss,ff,sf,fs`` prints ripple_lsb 2.0e-7 LSB at most after extraction; the schematic without the gate capacitors, run through the same deck, read 422 LSB and never settled
     - 2
     - shown
   * - H1
     - spread snapped each cut's centre on its own, so neighbours landed 0.355 um apart where the pitch is 0.36: a 0.535 um span gave mcon centres 0.17 and 0.525, a gap of 0.185 um. ``diffpair w 1.185 l 0.5 pattern {AA BB BB AA}`` was accepted and failed signoff drc on its ring's side columns (ct.2, mcon.2)
     - high
     - Cuts stand at one pitch on the grid that is never under size plus spacing, the group centred to the grid. The metal2 rails of pairs and mirrors stand at one pitch too. w under the rails' floor is refused exactly
     - tests/lib/spread.test: spread-licon, spread-mcon, spread-via and spread-via2 step every span up to 5 um in 5 nm steps (gaps, grid, count), spread-mcon-0p535, spread-ring-drc (72 rings through every length modulo the mcon pitch, no error in Magic's full rules). refuse-w-1p185. The cell dp_n1_w1p2l0p5 at the least w passes drc, lvs and pex in ``signoff run signoff/frontend.toml``
     - 1
     - shown
   * - H2
     - A refusal named a floor that did not bind: diffpair refused w 0.41 as below 0.42 um and then w 0.42 as below 1.2 um
     - low
     - The first refusal names the command's own least w where it binds over the device's: 1.2 um for a pair, 0.44 um a rail for a mirror
     - tests/lib/refuse.test: refuse-w-kit. tests/lib/mirror.test: mirror-refuse-w-kit
     - 1
     - shown
   * - H3
     - Values off the 5 nm grid were rounded without a word: l 0.4975 was drawn as 0.5 while the schematic carries 0.4975
     - medium
     - A value off the grid is refused, and every refusal names the value as written
     - tests/lib/refuse.test: refuse-l-grid, refuse-w-grid. tests/lib/mirror.test: mirror-refuse-w-grid. tests/lib/res.test: res-refuse-l-grid, res-refuse-row-w
     - 1
     - shown
   * - H4
     - A one-row pattern whose halves cannot share a centroid, such as {AA BB BB AA AA BB}, was drawn without a word with the halves 0.527 um apart
     - medium
     - diffpair takes centroid (on by default) and refuses such a pattern with the offset. centroid off draws it for a pair whose .match says centroid = false
     - tests/lib/refuse.test: refuse-centroid, refuse-centroid2, refuse-centroid-y, refuse-centroid-x. tests/lib/pair.test: pair-centroid-off
     - 1
     - shown
   * - H5
     - The matching rule counted a finger whose gate was cut from its rail. 38 of 40 random layout mutations (seed 61219) were caught. The two survivors cut one A finger's gate in dp_p2_w2l1 and in dp_p1_w4l1
     - high
     - A finger's device is decided by its gate net as well as its drain. The .match names each half's gate net (gates for a pair, gate for a mirror), and a finger whose gate is on another net or floating is a finding that names it
     - tests/rule/test_match.py: test_cut_gate_misses cuts each survivor's gate with tests/cases/cut_gate.py and both now exit 1 naming the finger, test_uncut_cell_passes, test_pair_finger_on_the_other_gate_misses, test_pair_finger_off_its_gate_net_misses, test_mirror_finger_off_the_gate_net_misses, test_bad_gate_nets, test_real_gate_and_drain_nets_match_the_schematics
     - 1
     - shown
   * - H6
     - The README's ``package require cirpave`` failed in an interactive Magic session, since the library's folder was not on auto_path
     - low
     - The README shows the lines that load the library in a session started with the kit's magicrc, and one primitive drawn
     - tests/lib/readme.test runs the README's session lines in a new Magic process and finds the cell drawn
     - 1
     - shown
   * - H7
     - A gate length on an odd 5 nm step drew unequal fingers. mosrow snapped each gate's centre and then each edge, so ``diffpair device nfet_g5v0d10v5 w 2 l 0.505 pattern {AA BB BB AA} dummies 1 guard ptap`` extracted as 2 x 0.5, 7 x 0.505 and 1 x 0.51 um and failed LVS (5 devices in the layout, 2 in the schematic). The split-source pair at l 0.505 and the pfet mirror {1 1 2} at l 2.345 failed alike
     - high
     - Each gate runs from a left edge on the grid to l later, and only its poly contact's centre is snapped. The matching rule holds every finger of a pair or mirror, dummies included, to one W and L
     - tests/lib/gatel.test reads each finger's l back from Magic's extraction for nfet and pfet pairs with common and split sources and for nfet and pfet mirrors, at 14 lengths from 0.5 to 3 um on even and odd steps. The cells dp_n1_w2l0p505, dps_n1_w4l0p505 and cm_p112_w4l2p345 pass drc, lvs and pex in ``signoff run signoff/frontend.toml``. Every cell and block at an even step draws the same shapes as before (a KLayout XOR of all 24 GDS files against commit 02ca552). tests/rule/test_match.py: a dummy or an active finger 5 nm longer or shorter, and rows of two widths in both orders, miss, and 4 nm passes. The rule reads 3 and 4 odd fingers in dp_n1_w2l0p505 and cm_p112_w4l2p345 drawn with the old mosrow
     - 1
     - shown
   * - H8
     - A cell with no tie named a port it did not draw. ``cirpave::resrow name r1 w 0.35 l 0.51 n 1 dummies 0 guard none`` returned the ports a1 and b1 but wrote ``.subckt r1 a1 b1 vss``, so a schematic written from it failed LVS on the port vss. resistor, r2r, diffpair and mirror did the same with guard none
     - medium
     - The subcircuit line lists the ports drawn. Without a ring the body is an inner net that the cell does not tie, vsub for resistors and NMOS and vwell for PMOS
     - tests/lib/res.test, r2r.test, pair.test and mirror.test: for each combination of guard, dummies and unit count, the returned ports, the port labels read back in order, the subcircuit's ports and the bodies Magic extracts agree. A signoff lvs run on a scratch configuration of the 20 resistor combinations, made for this check and not committed, passed all 20
     - 1
     - shown
   * - F1
     - bg_tc passes at the corners and fails under mismatch. On the extracted bandgap at tt with signoff's seeds 1 to 40, 7 samples read over 50 ppm/C, the worst 69.6 (sample 4), and vbg's sigma is 20.7 mV (the third round read 20 of 100 and 9 of 40). Rb carries a PTAT drop of 0.217 V, three times R1's 72 mV, so its mismatch is a PTAT error that the bandgap multiplies by 7
     - high
     - Row own_bg_tc_mc: bgmc.tc_ppm at most 50 on 40 samples at tt, on the bench bgmc, the bgtemp deck on the bandgap alone. The level shifts are NMOS diodes, whose mismatch is a difference of threshold and leaves vbg's slope. P3's cascode, gated from R2's middle, holds P3's drain a step over P2's as both fall with temperature, so that vbg peaks near 45 C
     - ``signoff sim signoff/frontend.toml bgmc --corner tt --samples 40 -j 2`` at commit 3c9561a: none of 40 over 50 ppm/C, the worst 32.2 (sample 14). tools/tcspread.py expects 1.5e-5 of all samples over 50 ppm/C and a worst of 40 under 33.2 ppm/C in half of all runs of 40 (the bandgap datasheet, Mismatch). bg_tc, bg_linereg and own_startup hold at the five corners after extraction at the same commit
     - 3
     - shown
   * - F2
     - The folder's bandwidth was measured on ideal neighbours. At ss, tap 2, it read 236.0 MHz as built, 222.1 MHz with 150 fF on each split source, 218.3 MHz with three extracted trim DACs, and 216.5 and 198.1 MHz with a current-fed ladder of 135 and 180 uA. The response flattens near 0.75 of its dc gain between 100 and 200 MHz, so f3db jumps with small changes
     - high
     - The trim DACs' output cascodes are drawn as narrow as their Vsd allows. Ilad is chosen with the ac row on the real loads. From the frontend on, every row of the folder runs on the extracted frontend
     - folder_bw on the extracted frontend (not built yet)
     - 3, 4
     - open
   * - F3
     - Pair 3 and the ladder's top have no headroom at ss. With the input at tap 3, fp stands at 1.761 V and pair 3's sources at 1.573 V, a Vds of 0.19 V, and the gain at crossing 3 falls from 1.18 to 0.74 with the taps 6 % high. A current source at the ladder's top has 0.30 V, or 0.17 V with vbg at +3 sigma
     - high
     - The ladder's top is regulated by an op-amp comparing a tap with vbg and a PMOS pass device. The fold bench prints the gain at each crossing, and the top tap's spread over corners and mismatch is a figure of the reference's datasheet
     - the fold bench on the extracted frontend and the reference's datasheet (neither built yet)
     - 3, 4
     - open
   * - F4
     - The trim Monte Carlo's short form by superposition misreads the DAC. Built from code 0 and the one-bit codes, it read code 255 0.93 LSB off at tt and 1.76 LSB at ss, and 13 of 40 samples non-monotonic that the full sweep finds monotonic. An offset between the summing nodes enters as a product of bits
     - high
     - No superposition: the trim bench keeps all 256 codes in every run. Its cost falls with the merged extraction (F5). Fewer points a code step were tried and left out
     - benches/trim.sp steps all 256 codes. doc/build-time.md: 3.02 ms a point on the merged netlist against 7.75 ms at tt. A 5 us period moved eq1_error_lsb by 0.018 LSB, and a greatest step of 2 us left for a false solution. The 2-core CI time is in doc/build-time.md
     - 2
     - shown
   * - F5
     - Netlists of the front end's size cost far more than the budget assumed. The folder with three extracted DACs took 15.2 to 18.9 s to expand and 23.3 ms a point. The kit's model is a subcircuit of 88 binned cards expanded for every instance, and the extraction has one instance a finger, 307 in the trim DAC against 66 devices
     - high
     - The trim DAC is simulated from the project's own extraction through signoff's ``extracted`` key: tools/extract.tcl merges parallel fingers with m = N and mult = N. own_bg_tc_mc runs on the bandgap alone (bench bgmc)
     - doc/build-time.md, Merged extraction of the trim DAC, at commit a2a1a6f: 83 instances, trimfe's set-up 3.5 s against 26.9 s, every figure of trim and trimfe at the five corners within 0.0061 LSB and 0.012 mV of signoff's extraction, and the 40 samples' spreads side by side. tests/lib/merged.test. The folder and the bandgap stay on signoff's extraction
     - 4, 5
     - shown on the trim DAC
   * - F6
     - A cap of 1,500 points lies under the calibration run's floor: a start-up of 161 points, 60 decisions at 23.5 points or more and about 370 points for the crossing ramps make about 1,940, so such a cap fails every run or forces decisions on unsettled states
     - high
     - The cap is a count set from the first calibration run on the extracted frontend and the 2-core budget of 130 runs in 20 minutes
     - the calibration bench's points and the calibration rows' 2-core time in doc/build-time.md (not built yet)
     - 5
     - open
   * - F7
     - Larger resistor units alone do not repair bg_tc over mismatch. With every Rb, R1 and R2 unit at w 2.85, 1 of 40 extracted samples read 59.4 ppm/C; with the mirror's area doubled too, the worst of 40 was 42.2, which another draw of the same spread can take past 50
     - high
     - No resistor level shift (row F1). R2 and R1 at w 2.85 leave 2.3 mV of PTAT error and the PNPs' XTI mismatch in the kit 2.9 mV, 3.9 mV together by hand against 4.1 mV fitted to the 40 samples. The mirror's mismatch moves vbg but tilts it little: steps of 1 mV in a mirror device's threshold move vbg by 1 to 4 % less at 125 C than at -40 C, in the first design and in this one
     - Row own_bg_tc_mc (row F1). The hand estimate's worst of 40 stays under 43.8 ppm/C in 99 % of all runs of 40
     - 3
     - shown
