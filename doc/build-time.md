# Build time

`make` draws every cell from its script, one Magic run a cell. The figures below were
measured on 2026-12-19 on the 8-core development machine, in a fresh clone of main at
commit f3e3456. build/ was removed before each run, and each run was timed with
`/usr/bin/time -f %e`:

| command | cells | wall time |
|---|---|---|
| `rm -rf build; make` | 7 | 5.9 s |
| `rm -rf build; make -j2` | 7 | 3.4 s |
| `rm -rf build; make -j8` | 7 | 1.0 s |

This release's bound is 3 minutes for `make` from a clean clone.
