# Build time

`make` draws every cell from its script (one Magic run a cell). Measured on this
project's development machine (8 cores) on 2026-12-19, in a fresh clone of main at the
commit that added this file's first version, with build/ removed before each run:

| command | cells | wall time |
|---|---|---|
| `rm -rf build && time make` | 5 | 4.5 s |
| `rm -rf build && time make -j2` | 5 | 2.5 s |
| `rm -rf build && time make -j8` | 5 | 1.0 s |

The bound set for this release is 3 minutes for `make` from a clean clone.
