# CI time

Measured by `tclsh tools/ci_time.tcl`: a clean clone, `taskset -c 0,1 make -j2 test` (2 cores), 2026-12-17.

Wall time: 3055 s (50.9 min); result line: `646 passed, 0 failed`.

Summed recipe time per stage (2 jobs run at once, so the sum exceeds the wall time):

| stage | s |
|---|---|
| characterization | 1555 |
| layout | 673 |
| damage-suite | 656 |
| margins | 632 |
| simulation | 605 |
| block | 514 |
| DRC-KLayout | 185 |
| other | 76 |
| arc-check | 72 |
| DRC-Magic | 27 |
| views | 25 |
| extraction | 9 |
| lef | 8 |
| originality | 2 |
| lef-geometry | 2 |
| template | 2 |
| netlist | 2 |
| LVS | 1 |
| liberty | 1 |
| bad-input | 0 |
| setup | 0 |
| ports | 0 |
| mag-check | 0 |
