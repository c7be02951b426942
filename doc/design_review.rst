Design review
=============


The table holds one row for each finding of the plan's design review (D1 to D12),
for each case of the second review of the plan (R1 to R4), and for each fault found
during the work in the plan or in the figures it takes from the kit (P1 onwards). Each row gives the fix taken, the
test or run that shows it handled, and the step of the plan (section 8 of the
architecture) that brings it. A row is open while no test shows it, and each open
part stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 20 20 24 6 6

   * - id
     - finding
     - fix taken
     - test or run that shows it
     - step
     - state
   * - D1
     - The three trim DACs fed the shared folding loads: one knob for three offsets
     - Each DAC acts only on its own pair, through a split source with Rs (R2 drops the gate-resistor option)
     - own row own_trim_isolation (pending: the folder is not built)
     - 1 (folder), 4
     - open
   * - D2
     - Unit resistor painted as xhrpoly extracts as res_high_po
     - res.tcl paints uhrpoly
     - tests/lib/res.test: res-model-* extract one unit of each of the five widths, and Magic names each sky130_fd_pr__res_xhigh_po_W with the drawn l; res-model-control paints the body xhrpoly and reads res_high_po_5p73; res-value puts two units within 2% of a hand calculation at 2000 ohm/sq, while the xhrpoly body misses it. ``signoff run signoff/frontend.toml``: lvs passes on the three resistor cells against schematics of res_xhigh_po
     - 1
     - shown
   * - D3
     - Row-end dummies tied to a rail short a drain
     - Fingers in twos, so row ends are the common source; a dummy's gate, source and drain sit on the source net; any other dummy net is refused
     - ``signoff run signoff/frontend.toml``: lvs passes on the seven pair cells and the four mirror cells; tests/lib/refuse.test and tests/lib/mirror.test (``dummynet vss`` refused); tests/lib/pair.test and tests/lib/mirror.test (each dummy's gate, source and drain read back from Magic's extraction on s); rules/match.py (dummy counts at both row ends)
     - 1
     - shown
   * - D4
     - A calibration run costs 30 to 80 s
     - At most 1,500 time points a run, decisions on one settled state
     - d_cosim stand-in on the extracted folder (not built yet)
     - 1 (folder), 4
     - open
   * - D5
     - Runs the budget left out
     - Trim Monte Carlo at tt in one .dc sweep; fault builds remake only their part
     - CI step times; guard_ring_deleted's build remakes one cell's GDS (``make build/gds/dp_n1_w4l1.gds``)
     - 1 to 4
     - partly shown
   * - D6
     - A +-2 mV window cannot measure a railed trim; an 8-bit code could wrap
     - Coarse then fine search; window edge printed; cal_fsm saturates
     - RTL test and widened_pair (not built yet)
     - 4
     - open
   * - D7
     - settle_rounds read 21 on every healthy sample
     - Smallest r after which codes stay within 1 LSB of the latched code
     - hand traces in tools/ tests (not written yet); see R3, which narrows this rule
     - 4
     - open
   * - D8
     - Layout faults could not reach inner nets the benches read
     - vbg, vr1..vr3 are frontend ports
     - fault runs show a figure, not an error (not built yet)
     - 2 to 4
     - open
   * - D9
     - Rows met on a lone block, then measured on the frontend
     - Blocks sized for their front-end loads from the start
     - step 4 re-runs every binding row on the frontend
     - 4
     - open
   * - D10
     - R-2R unit mismatch at the major carry
     - Unit near 240 um2 (w 5.73)
     - trim_dnl at 40 samples (not built yet)
     - 2
     - open
   * - D11
     - Ladder tap resistance puts a pole inside the folder's band
     - Ilad >= 45 uA, ladder unit <= 3 kOhm, folder sized with that source resistance
     - ac bench with the tap resistance (not built yet)
     - 1, 3
     - open
   * - D12
     - Supply current budgeted at tt
     - Budget at ff and ss
     - supply_current at 5 corners (not built yet)
     - 4
     - open
   * - R1
     - No bench starts the bandgap from zero; a bandgap stuck at Vbg near 0 V passes every row, since every bench starts from a DC operating point
     - Own binding row own_startup at every corner: VDD ramped from 0 V (1 us and 100 us) with nodes discharged, then enable toggled; vbg within 1% of its operating-point value within 50 us
     - own_startup in signoff/frontend.toml (pending: the bandgap is not built)
     - 3
     - open
   * - R2
     - With trim resistors at the gates, the DAC current flows into the ladder and moves the taps; residual_mv, measured against the moved tap, cannot see it (by hand: 1 uA more through a 10 kOhm tap moves it 10 mV, near the 12 mV trim itself)
     - Split source with Rs only; crossings of own_trim_isolation are measured against a fixed reference; diffpair will draw A and B with separate source nets (see P2)
     - own_trim_isolation (pending)
     - 1 (folder)
     - open
   * - R3
     - settle_rounds can never read 21 for a code still moving (r = 20 always meets the definition, and with steps of 1 so does r = 19; the case holds by the definition alone)
     - settle_rounds reads 21 unless each pair's codes span at most 1 LSB over rounds 15 to 20; the six-round cycle c-1, c, c+1, c+2, c+1, c joins the hand traces and must read 21
     - tools/settle.py tests (not written yet; the rule stands in the pending row unbuilt:calibration)
     - 4
     - open
   * - R4
     - An R-2R divider splits in binary only with both outputs at one voltage; across Rs they differ by the trim voltage (about 4.6 LSB at code 192 for 0.2 V across the divider)
     - A cascode on each DAC output; Eq. (1) also held at the front end's output voltages (own_trim_eq1_frontend); test ports for Iout and Iref planned
     - ``ngspice -b benches/studies/r2r_unequal_outputs.sp`` (ideal resistors, R = 10 kOhm, Iref = 20 uA, code 192, outputs 11.5 mV apart) prints eq1_error_lsb = -4.6, and 0 with equal outputs: the case holds. own_trim_eq1_frontend (pending)
     - 2, 4
     - open
   * - P1
     - The plan asks that the halves' centroids "agree within one grid step", while the rule's test case "centroids one grid step apart" is meant to fail
     - The rule passes only centroids less than one grid step (5 nm) apart in x and in y; one step apart is a miss
     - tests/rule (the one-step case fails, the equal case passes)
     - 1
     - shown
   * - P2
     - With R2's split source, A and B no longer share a source, so a row like AA BB cannot put both tokens on one source stripe as the plan's "fingers in twos, common source at both ends" assumes
     - diffpair gets separate source nets for A and B, with a diffusion break (or a dummy on each side) where an A token meets a B token
     - LVS of a split-source pair cell (not built yet)
     - 1 (folder)
     - open
   * - P3
     - The kit's device generator takes 0.5 um as the least length of res_xhigh_po. Magic extracts l as the drawn body plus 0.08 um into each head, so a unit of l 0.5 has a body of 0.34 um, under the 0.35 um of P+ poly.1a
     - res.tcl takes l as the length Magic extracts and the model uses, draws the body 0.16 um shorter, and refuses l under 0.51 um
     - tests/lib/res.test: res-lmin-drc finds no error in Magic's full rules at l 0.51, res-refuse-l-short refuses l 0.5
     - 1
     - shown
