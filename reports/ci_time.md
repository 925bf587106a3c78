# CI time

Measured by `tclsh tools/ci_time.tcl`: a clean clone, `taskset -c 0,1 make -j2 test` (2 cores), 2026-12-16.

Wall time: 2800 s (46.7 min), on commit 1ac5d95.  Result line: not captured (the tool took make's last line, `make: Leaving directory ...`, and deleted the clone; fixed since: it keeps the count line and writes the output to build/ci_time.out).  The same tree gave `560 passed, 0 failed` in `make -j2 test` in the working tree.

Conditions: cores 0 and 1 held for this run alone (other work pinned to cores 2-7 of the 8-core host).  The layout stage (759 s) is almost all me_edcvsl_xor2_1: the generator's depth-first router needs about 12 minutes of search for its new B strap (net order unchanged, B searched last).

Summed recipe time per stage (2 jobs run at once, so the sum exceeds the wall time):

| stage | s |
|---|---|
| characterization | 1557 |
| layout | 759 |
| margins | 686 |
| damage-suite | 494 |
| simulation | 386 |
| block | 366 |
| DRC-KLayout | 179 |
| arc-check | 105 |
| DRC-Magic | 28 |
| other | 28 |
| views | 24 |
| extraction | 9 |
| lef | 8 |
| lef-geometry | 3 |
| originality | 2 |
| template | 2 |
| netlist | 2 |
| liberty | 1 |
| LVS | 1 |
| setup | 1 |
| bad-input | 1 |
| mag-check | 0 |
| ports | 0 |
