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
