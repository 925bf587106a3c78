# CI time

Measured by `tclsh tools/ci_time.tcl`: a clean clone, `taskset -c 0,1 make -j2 test` (2 cores), 2026-12-17.

Wall time: 3572 s (59.5 min); result line: `612 passed, 0 failed`.

Summed recipe time per stage (2 jobs run at once, so the sum exceeds the wall time):

| stage | s |
|---|---|
| characterization | 1680 |
| damage-suite | 950 |
| simulation | 847 |
| layout | 779 |
| margins | 753 |
| block | 515 |
| DRC-KLayout | 231 |
| arc-check | 93 |
| other | 62 |
| DRC-Magic | 31 |
| views | 18 |
| extraction | 8 |
| lef | 7 |
| originality | 4 |
| lef-geometry | 3 |
| template | 3 |
| netlist | 1 |
| LVS | 1 |
| bad-input | 1 |
| liberty | 1 |
| mag-check | 1 |
| setup | 0 |
| ports | 0 |
