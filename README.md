# cirpave

cirpave is a Tcl library for Magic 8.3 that draws matched primitives on the SKY130
thick-oxide devices (sky130_fd_pr__nfet_g5v0d10v5, pfet_g5v0d10v5, res_xhigh_po,
pnp_05v5) from layers: differential pairs with dummies, interdigitated mirrors,
unit-resistor ladders and inverse R-2R arrays, common-centroid PNP arrays and guard
rings. Each primitive is one Magic cell with shared diffusion, row-end dummies, a closed
guard ring and labelled ports. It is proved on the calibrated folding front end of an
8-bit folding-and-interpolating ADC at 3.3 V (fold-by-3 amplifier, per-pair 8-bit
inverse R-2R offset trim, foreground calibration, bandgap and reference ladder).

This release holds the library's finger rows, guard rings, differential pairs,
interdigitated current mirrors, res_xhigh_po units and rows, inverse R-2R dividers and
common-centroid PNP arrays, with twenty-four primitive cells signed off in DRC, LVS and
extraction, and the project's matching rule. Of the blocks of the front end, the
fold-by-3 folder (blocks/folder) is drawn from the primitives, signed off in DRC, LVS
and extraction, and meets folder_bw and fold_count after extraction at every corner
(doc/datasheet.md). It misses own_trim_isolation at ss, which stands in
`signoff/pending`. The bandgap (blocks/bandgap) is drawn and signed off alike, and meets
bg_tc, bg_linereg and own_startup after extraction at every corner and own_bg_tc_mc on
40 mismatch samples (doc/bandgap.md). The trim DAC (blocks/trimdac) is drawn and signed
off alike, and meets trim_eq1 and own_trim_eq1_frontend after extraction at the five
corners of the specification (doc/trimdac.md). The other blocks are not built yet:
`signoff/pending` lists every open row and every unbuilt part.

## Use

Start Magic with the kit's magicrc, put the library's folder on `auto_path` and load
it. Here the clone is ~/cirpave.

    magic -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc

    % set cirpave ~/cirpave/cirpave
    % lappend auto_path $cirpave
    % package require cirpave
    % cirpave::diffpair name dp1 device nfet_g5v0d10v5 w 4 l 1 pattern {AA BB BB AA} dummies 1
    % save dp1

A batch run takes the same lines in a script:
`magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc draw.tcl`.
doc/library.md gives every command's parameters and ports. Every command refuses a bad
parameter with an error naming it and draws nothing.

## Commands

    make          # draws every cell and block from its script: build/mag/*.mag, build/gds/*.gds,
                  # extracts the trim DAC with parallel fingers merged: build/merged/trimdac.spice,
                  # and builds each rtl/ module for d_cosim: build/rtl/*.so
    make test     # library tests (tcltest in Magic), rule, bench and tools tests (pytest), the stand-in's
                  # Icarus Verilog bench, the matching rule, then `signoff run signoff/frontend.toml` whole
    make cells        # the primitive cells only
    make blocks       # the blocks only (blocks/NAME/NAME.tcl), each with its subcells
    make merged       # Magic's extraction of the trim DAC with parallel fingers merged, which signoff
                      # simulates in place of its own (doc/build-time.md)
    make rtl          # each rtl/NAME.v as build/rtl/NAME.so, through ngspice's vlnggen (Verilator)
    make test-rtl     # the Icarus Verilog bench of rtl/cal_probe.v (tests/rtl)
    make test-bench   # the benches' arithmetic on stand-in folders and bandgaps (tests/bench)
    make test-tools   # tools/ on hand-made curves, traces, logs and loops (tests/tools)
    make check-match  # the matching rule (rules/match.py) on every cell and block with a .match file
    make clean        # removes build/

Built files go to build/ only; GDS, extraction output and waveforms are never committed.

## What the machine must have

- Magic 8.3 with the sky130A technology, netgen, ngspice with XSPICE and its vlnggen
  script, KLayout's Python (`$PYTHON_EXE`, with the klayout module), Verilator, Icarus
  Verilog, and the sky130A kit under `$PDK_ROOT` (default /opt/pdk).
- `signoff`, the sign-off command: it runs DRC (the kit's KLayout deck and Magic's full
  rules), LVS (Magic extraction and netgen), extraction, the specification's rows on
  the extracted netlists, and the planted faults. Its last line is the verdict: only
  `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all that failed is on the
  pending list `signoff/pending`.
- pytest for `$PYTHON_EXE` (`.ci/run` installs it).

## Layout of the repository

    cirpave/        the library: cirpave.tcl (units, grid, minimums), mos.tcl (finger rows),
                    guard.tcl (rings), pair.tcl (differential pairs), mirror.tcl (current
                    mirrors), res.tcl (resistor units, rows and R-2R dividers), pnp.tcl (PNP
                    devices and arrays), block.tcl (placing, paths, vias and ports of blocks),
                    netlist.tcl (mult on merged instances), draw.tcl (batch driver)
    cells/          primitive cells: NAME.tcl (layout script), NAME.spice (hand-written
                    schematic), NAME.match (matching intent read by the rule)
    blocks/         one folder a block of the front end: NAME.tcl, NAME.spice, NAME.match
    rtl/            Verilog run in ngspice through d_cosim: cal_probe.v, the stand-in of the
                    calibration cost probe
    benches/        ngspice decks of the specification's and the project's benches
    rules/match.py  the matching rule (KLayout Python): dummies, rings, patterns, gate nets,
                    split sources, finger W and L and centroids of pairs and mirrors, equal units and end
                    dummies of resistor rows, the MSB branch's centroid of R-2R dividers,
                    the ratio, dummy ring, base rings and centroid of PNP arrays, in a cell
                    or in a block whose groups share nets
    tools/          extract.tcl (Magic's extraction of a block with parallel fingers merged),
                    dnl.py (DNL and monotonicity of the trim DAC from the trim bench's 256
                    currents), calloop.py (Monte Carlo of the calibration loop of one pair),
                    loopgain.py (a loop broken at a net's gates, run by the bgloop bench),
                    bghand.py (the bandgap's hand checks on its benches' logs), plot_vbg.py
                    (the bandgap's figure), tcspread.py (the spread of the bandgap's
                    temperature coefficient that a PTAT error's sigma gives, against its
                    mismatch samples, and their histogram)
    signoff/        frontend.toml (cells, own rows, faults), frontend.limits.toml (the locked
                    specification, copied byte for byte), pending (open items)
    tests/          lib/ (tcltest), rule/, bench/ and tools/ (pytest), rtl/ (Icarus Verilog), cases/ (inputs the
                    tests draw), faults/ (deliberate test bugs as patches)
    doc/            library.md (commands), design_review.rst (design review findings and the
                    tests that show them), build-time.md, calibration-cost.md (the cost probe
                    and the point cap of the calibration bench), datasheet.md (the folder),
                    bandgap.md (the bandgap)

The locked files are copied with `rsync -rl --exclude pending ../shared/lock/ .` whenever
the lock changes; `signoff run` compares the copy with the lock.
