# CI time

Measured by `tclsh tools/ci_time.tcl`: a clean clone, `taskset -c 0,1 make -j2 test` (2 cores), 2026-12-16.

Wall time: 2960 s (49.0 min); result line: `560 passed, 0 failed`.

Conditions: the other 6 cores of the 8-core host were busy with two build workers (load average 9 to 23), so this is an upper figure. Before ngspice was held to one OpenMP thread, the project's CI run took 3615 s and a single characterization here ran >90 s instead of 25 s when paired.

Summed recipe time per stage (2 jobs run at once, so the sum exceeds the wall time):

| stage | s |
|---|---|
| characterization | 2506 |
| margins | 1154 |
| damage-suite | 852 |
| simulation | 665 |
| DRC-KLayout | 329 |
| arc-check | 121 |
| block | 99 |
| DRC-Magic | 52 |
| other | 46 |
| layout | 24 |
| views | 20 |
| extraction | 11 |
| lef | 9 |
| lef-geometry | 5 |
| originality | 5 |
| template | 5 |
| netlist | 2 |
| bad-input | 1 |
| LVS | 1 |
| liberty | 1 |
| setup | 1 |
| mag-check | 0 |
| ports | 0 |
