# meterflop

A standard-cell library for SKY130 (sky130A) that detects timing errors in place:
dynamic differential comparators, error flops with shadow latches, canaries and
error collectors, drawn to the template of `sky130_fd_sc_hd` so that they are
placed and routed beside the kit's cells and signed off with Magic, KLayout,
netgen, ngspice and OpenSTA.

## The two commands

    make        # builds every view of every cell into build/, and the committed views
    make test   # the full sign-off check (what CI runs); ends with "N passed, N failed"

Both install what is missing on a fresh machine of this kind (`tools/setup.sh`:
tools from Debian's packages if absent; the sky130A kit must be under
`$PDK_ROOT`, default `/opt/pdk`).  Use `make -j$(nproc)`.

One cell: `make CELL=<cell>` builds its views, `make CELL=<cell> check` runs
every check on it.  `make block` builds and checks the demonstration block
(block/acc8.v, an 8-bit accumulator that uses every meterflop cell: error flops
for ACC, a sense-amplifier duplicate register checked by one comparator of each
topology, canaries on COUT/OVF behind the canary delay, the transition-detecting
latch on ZERO, a two-level me_err4_1 tree on two evaluate clocks ending in
me_errlatch_1; yosys, OpenROAD with the double site and `repair_design` (kit cells
only, after global and after detailed placement, aiming 20 % inside the limits), OpenSTA at
three corner/RC pairs, merged GDS through the kit deck and Magic DRC, Magic/netgen LVS,
iverilog on the routed netlist) into build/block/ and reports/block.md; `make test` runs
the same checks.  The block's specification is `block/acc8_spec.tcl` (clock periods and
waveforms, IO delays, input transitions, loads, derates early 0.95 / late 1.05,
max_transition 0.75 ns and max_capacitance 0.2 pF as the kit's OpenLane configuration sets
them, and the corner/RC pairs tt_025C_1v80 with OpenRCX's nom rules, ss_100C_1v60 with max,
ff_n40C_1v95 with min, one SPEF each); `block/sta.tcl` writes back what OpenSTA holds after
the SDC (`write_sdc`) and compares every clock, delay, transition, load, derate and limit
with it, the SPEF's rules with the pair, and counts max_slew and max_capacitance violators;
the period in its verdict is read from STA.  Damaged constraints (the three periods 40 ns,
issue 34's break; one period 0.01 ns off, a waveform edge, an input delay, an output's
clock edge, the input transition, the load, the derates removed or changed, each limit, the
ss corner given the nom SPEF) must each fail.  pdngen's via stacks that land on a placed cell's own met2/met3 are taken
out after placement (block/pnr.tcl: one shorted me_tdlat_1's internal met2 to VPWR,
which only LVS saw).  `make corners` characterizes the corners outside CI
(ff_n40C_1v95, ss_125C_1v60, ff_125C_1v95, sf/fs at 25 C), writes their Liberty
files, the corner report (reports/corners.md) and the 125 C margins.  Last run: the
Liberty of four extra corners is in lib/; fs_025C_1v80 has none, because the canary
flops' CLK->WARN arc does not switch there at the 0.9 ns CLK slew (the
characterizer stops; reports/corners.md), and me_tdlat_1 fails its ERR hold margin
at ff_125C_1v95 (its datasheet).  `tclsh tools/ci_time.tcl`
measures `make test` on 2 cores into reports/ci_time.md: last run 4174 s (69.6 min),
past the users' 60 min (the run before issue 34: 3723 s, 62.0 min).  Issue 34 added the
Liberty re-measurement (1288 s of recipe time, the damaged copies included) and longer
comparator tables (17 cycles for 4); layout, simulation and margins took less than in the
run before (395, 485, 461 s against 705, 582, 581), as the machine's speed varies (one
earlier run took 1.24x as long for the same stages).

## Tools (found on this machine, used where they lie)

| tool | version found | asked for |
|---|---|---|
| Magic | 8.3.629 | 8.3 |
| netgen | 1.5.321 | |
| ngspice | 45 | 45 |
| xschem | 3.4.7 | 3.4 |
| KLayout | 0.30.8 | |
| OpenROAD / OpenSTA | 26Q2 / 3.1.0 | |
| Icarus Verilog | 13.0 | |
| Yosys | 0.69 | |

All versions asked for are served (xschem 3.4.7 for 3.4.x).

## Where things are

- `cells/<cell>/`: the cell's sources: `<cell>.sch`/`.sym` (xschem, the source of
  truth, written independently of the layout), `<cell>_layout.tcl` (Magic Tcl
  generator: placement of diffusion chains and gate contacts; the shared router
  wires it; a part two generators share stays in one folder and is sourced as
  `source [cell_dir <cell>]/<file>`, which the Makefile takes as a dependency:
  me_edff_1 and me_edff_2 take their upper half from
  `cells/me_edff_1/edff_upper_half.tcl`), the generated `<cell>.mag`
  (committed; `make test` checks it equals a regeneration, Magic's timestamp line
  aside, and that it is the signed-off layout: shared case c-05, below),
  `<cell>.v` (Verilog model),
  `<cell>.bench` (which bench simulates it, and its damage boxes).
- `tech/`: the template (`template.tcl`: rows, grid, rails, routing levels,
  device choices) and `template_edges.tcl`, derived by `derive_template.py`
  from the kit's dfxtp_1 GDS (well and implant edges only).
- `flow/`: one script a job: `gen_layout.tcl` + `layout.tcl` (generator and
  router), `stream_gds.tcl` (the GDS from the saved .mag), `drc_magic.tcl`, `arrays.py` + `drc_klayout.tcl`, `extract.tcl`,
  `netlist.tcl`, `lvs.tcl`, `simulate.tcl` + `benches/`, `corners.tcl`, reports.
- `tests/`: check wrappers, the damage suite (`damage.tcl`), bad-input cases;
  `tests/cases/` for inputs the project writes, `tests/fixtures/` for files
  taken from elsewhere (with origin).
- `lib/`: the views users take (LEF, Liberty per corner, Verilog, spice).
- `cells_pending/`: cells whose sources exist but which fail a sign-off check (not
  built; its README says why).
- `reports/`: short generated reports.
- `build/`: everything generated (GDS, extraction, waveforms, DRC databases);
  never committed.

## Per-cell outputs (build/<cell>/)

`<cell>.gds` (the signed-off GDS: `<cell>.mag` opened by a Magic process of its
own and streamed out, as a user would), `<cell>.drawn.gds` (the drawing run's
stream-out, kept for the check that the two are equal), `<cell>.lvs.spice` (Magic extraction for LVS),
`<cell>.pex.spice` (extraction with R and C, same port order as the schematic),
`<cell>.sch.spice` (xschem netlist).

## Checks in `make test`

Per cell: committed .mag equals regeneration; the committed .mag is the signed-off
layout (`tests/mag_gds.tcl`, shared case c-05, `tests/fixtures/c-05`): opened by Magic in
a process of its own it loads with no message but Magic's own, every implant hint
(MASKHINTS_NSDM and _PSDM at least, _LVTN, _HVTP) loads as the rectangles the file holds,
the GDS it streams out equals the drawing run's on every layer (`strmxor`), and in each
context of the case's `rows.txt` (the cell between kit taps, beside its own left-right
and row-flipped copies and the kit's inv_1) the kit's KLayout deck (feol, beol, offgrid)
reports 0 items.  Magic 8.3.629 saves a hint set by the `property` command as an empty
line, which it skips on load ("Skipping bad property line"): the .mag files committed
before issue 35 streamed out without the full-width implants, and the deck found
psdm.1, nsdm.1 and lvtn.2 items beside every cell (1 to 36 a context).  The generator now
writes each hint into the saved .mag itself (`mf::save_hints` in `flow/layout.tcl`, in the
file's units; a hint off its 5 nm grid stops the build), and every check downstream takes
the GDS streamed from the .mag.  On loading, Magic 8.3.629 prints "Mask-hint property
number of values is not divisible by four.  Truncated." once for every group of four
values, the kit's own .mag files included; the check counts that line against the
groups and compares what loaded.  Magic DRC (drc(full)) of the cell
between two kit taps and in a 3x2 abutment array (second row flipped; each row
tap, cell, cell, tap, cell, tap), flattened, zero errors (a double-height cell:
between stacked taps, and in a mixed array of `flow/contexts.tcl` with kit cells
and taps in both rows it spans, kit rows above and below, R0 and MX rows); the kit's KLayout deck (feol, beol,
offgrid) on the same contexts built as plain instances, zero items; the
abutment check (the array extracted: VPWR and VGND separate, every cell's rail
ports on their nets); netgen LVS
(report parsed: unique match, no property errors); port order of the
extractions; extracted simulation at tt and ss with the cell's bench and
agreement with the Verilog model; dynamic-node margins (keeper, charge sharing,
input noise, precharge width; a flop's or latch's value held for 20 ms with the
clock stopped low or high and D changed to the other value 2 ns after that edge,
where the cell is opaque; a copy of me_saff_1/_2 without the shorting nfet that
keeps the sense amplifier static, issue 33, must fail it) against stated bounds; every
Liberty entry type re-measured (`tests/resim.tcl`, below); damage cases that each check must
catch.
Liberty re-measured (`tests/resim.tcl`, scenarios and criteria in `tests/resim_kinds.tcl`;
every cell at tt and ss, on the Liberty the run made): benches written for the check, sharing
no code with `flow/char/` or `flow/corners.tcl` (their own Liberty reader, stimulus, windows
and arithmetic; the models are the kit's `sky130.lib.spice` section named by the file's
corner, the netlist the extraction with R and C).  At 2 points of the slew x load grid drawn
with a fixed seed (34), every input edge at the point's slew, every output at its load:
  - arcs: for every timing group, after each edge of the related pin that its timing_type
    and timing_sense name, the output's first 50 % crossing in the table's direction: the
    entry must be within 8 % + 3 ps of the worst sample (delay and 20-80 % transition); an
    arc never seen is a FAIL (a swapped edge or sense).  The dynamic cells are evaluated
    after each input case and each case before it (the inputs changing in the precharge
    between); a flop's flag after late data (a canary: D 0.05 ns before the Liberty's setup);
  - energy: the VPWR energy from each input edge's ramp start to the next edge's against the
    Liberty's sum (the pin's internal_power, each switching output's internal_power related
    to that pin, `when` matched on the state, C_load VDD^2 for each rising output, the end
    state's leakage over the window) within 15 % + 1 fJ; an edge that switches no output is
    judged as the mean over the other pins' states (the Liberty's definition); every
    internal_power table must be used by an event.  The dynamic cells' CLK energy at the load
    the Liberty names for it (3 fF);
  - capacitance: each input's charge over each of its edges / VDD, the mean within 15 % +
    0.2 fF; leakage: one state drawn with the seed, set by a stimulus of the check's own and
    held 20 ms (Gear), the mean VPWR power over 16-20 ms within 10 % + 0.5 pW, and
    cell_leakage_power the mean of the states; default_max_transition and max_capacitance
    inside the tables;
  - setup and recovery by data edge, and min_pulse_width: right at the value + 0.05 ns in
    every state, wrong at the value - 0.05 ns in one (setup: Q right with CLK->Q within 1.1x
    its value for data 2 ns early; a dynamic cell: the output the new inputs evaluate falls
    within 1.1x, the other stays above VDD/2; recovery: Q set; pulse widths: a comparator's
    evaluation reaches 0.1 VDD, its precharge 0.9 VDD on both outputs by the next rising
    50 %; the error latch's Q set or cleared).  Holds: `tests/hold_check.tcl`.
  Damaged copies judged on the same measurements must each FAIL (`$(R)/resim_damage.txt`,
  one cell of each bench kind): every cell_fall table halved (issue 34's break), the first
  arc's entry 1 % past the tolerance above and below, a min written for the max, clocked
  arcs' edges swapped, unate arcs' senses inverted, rise and fall tables swapped, every
  energy doubled, a capacitance doubled and 1 % past, the leakage doubled, halved and 1 %
  past, cell_leakage_power the largest state's, the first constraint and pulse width 0.07 ns
  later and earlier; each tolerance is fed values 1 % inside and past it.
Library: committed lib/ views equal the regenerated ones (LEF, Verilog, spice byte
for byte; Liberty text byte for byte and each number within 1e-4 relative, since
ngspice's last digits differ between hosts; a 0.1 % change is a damage it must catch;
the measurements are read at 15 digits: echo's 6 left 0.1 ps of a time near 10 ns,
and one host's last digit flipped a 0.47 ns delay by 2e-4), OpenSTA
reads each Liberty, pins agree in name, direction and use across the schematic (.sch,
.sym; the truth), spice, LEF, Liberty and Verilog (supplies USE POWER/GROUND and pg_type as
the kit declares them; LEF USE CLOCK exactly on the Liberty's `clock : true` pins), LEF pin
shapes lie on the layout and hold an li1 grid point, no kit cell sits inside a cell
(`tests/originality.py`: every sky130_fd_sc_hd cell with diffusion or poly, at every site
offset in every row, in R0, MY, MX and R180; a copy when diffusion and poly each differ by
10 % of the union or less; the closest of ours is 26 %).  Globally: the template derivation,
bad-input handling, view damages, and the named damages whose cells do not
exist yet (reported as pending; the line before the count gives caught/total).
Late data at the error flops (`tests/late_data.tcl`): one transient per row of
shared case c-01 (`tests/fixtures/c-01`) and of `tests/cases/late_data.txt`, D
rising and falling at arrivals before the window, inside it up to 0.05 ns before
the falling edge, and after the shadow latch has closed, at five corners; Q and
ERR at the end of the following low phase must be the row's.  The flop bench
sweeps the flag window for each D edge and reports the window both share; its
gates (no arrival missed and unflagged before the window or before the falling
edge, the window's width, the search ends) are each fed a sweep result just inside
and just past their limits (`tests/flop_sweep_gates.tcl`).
Hold constraints (`tests/hold_check.tcl`, every cell at tt and ss on the Liberty
the run made; shared case c-03, `tests/fixtures/c-03`, is its me_edff_1 lines): for
each hold_rising/hold_falling value and data edge (rise_constraint = the data pin
rising), a simulation of its own on the extraction (flops: c-03's clock, 4 ns period,
2 ns high; dynamic cells: CLK high 4 ns, the input held or toggled in the precharge
before; every state of the other inputs that decides the outputs; loads of 0.5 fF,
4 fF and the Liberty's max_capacitance) puts the data edge 0.05 ns after the limit,
where the cell must be right at every load and state (Q kept; for a shadow flop's
hold_falling also ERR low at the end of the low phase; a dynamic cell's evaluated
output low until CLK falls and the other never below VDD/2), and 0.05 ns before it,
where it must go wrong in one.  Damaged constraints of me_edff_1 (ss) and
me_npmix_xor2_1 (tt) must fail: rise and fall swapped (where the two differ by 0.07 ns
or more: me_edff_1's hold_falling at ss, 0.074 / 0.145 ns), each moved 0.07 ns earlier,
later; the gate that
ties a dynamic cell's hold to a CLK edge is fed shifts just inside and past it
(`tests/hold_gates.tcl`).
Liberty power (`tests/lib_power.tcl`, `tests/power_sim.tcl`, see Library views):
shared cases c-02 and c-04 (`tests/fixtures/`) on the tt library this run made, with
damaged copies (energies x1000, CLK's energy removed, a leakage x41) that must fail;
`report_power` of nine cells, every kind but the set/clear latch, against ngspice
(`tests/cases/power_sim.txt`);
each bound and the leakage settling gate (`tests/leak_settle.tcl`) fed values just
inside and just past it.
Comparator delays (`tests/comparator_delays.tcl`, issue 36): each comparator on this
build's extraction, each output loaded as reports/comparators.md says (4 fF and a kit inv_1
input), driven by the pulses of the study's Tables 2 and 11 (B of opposite polarity, so that
AB = 00, 01, 10 and 11 all evaluate), with the study's 1 ns edges and with 0.1 ns edges, at
tt (27 C, 1.80 V) and ss (100 C, 1.60 V), 4 CLK cycles from the DC start.  The report's delay
of each case (0.1 ns edges), its worst and its worst with 1 ns edges must be at least 0.98
and at most 1.5 times the worst these cycles give (the report takes the worst over a set of
input histories of which these cycles are some; below).  The report as committed when the
issue was filed (`tests/cases/comparators_issue36.md`: delays with the inputs held) must be
refused for me_npmix_xor2_1 and me_edcvsl_xor2_1 (1 ns edges: 274 and 223 ps at tt against
337 and 261 ps simulated here, 578 and 399 ps at ss against 705 and 569 ps), and the bounds
are fed ratios 0.005 inside and past each.
The report's delays (`flow/compare_comparators.tcl`, one make job a cell) are each case's
worst over: the first cycle after a long precharge (the DC start) with the inputs at the
case or changing to it from each other case, early or late; the second of two cycles with
the inputs held; and a 64-cycle walk in which every case, reached by an early or a late
change, follows every one (a de Bruijn sequence of order 2); cycles of 30 ns, CLK high
12 ns; early = as CLK's falling edge ends, late = 1.5 ns before CLK rises (the reference of
the Liberty's setup; an input arriving nearer CLK, within the setup time, may add up to
10 %).  What the inputs did before matters because nodes of a comparator's tree that no
precharge reaches keep their charge for cycles: me_edcvsl_xor2_1 at ss with 1 ns edges
evaluates AB=11 in 398 ps with the inputs held and in 614 ps after 01, 00 with the change
to 11 late.  The set is not every history: 24 random walks of 142 to 150 cycles (fixed
seeds, two per cell, corner and edge time; change times drawn across the precharge up to
the late point, two changes in 3 precharges of 10) found no case more than 1.3 % slower than
the report (me_npmix_xor2_1 AB=10, tt, 0.1 ns edges: 161 against 159 ps).  Of the 40 walks
started, ngspice 45 stopped 24 with "Timestep too small" at a point of their stimulus (at
TMAX 10 ps too; 16 of them after 142 or 146 cycles, which are counted), and the 8 of
me_ssdl_xor2_1 were cut for time; the report's own runs stop on that message.

Isolation: the views and re-simulation checks on lib/ and on damaged copies of it (a
Liberty cut off halfway, the comparators' cell_fall halved), started together in three rounds, must each give
the verdicts they give alone.  So that verdicts do not depend on `-j` or on timing,
no two runs share a written file: a script that may run beside another copy of
itself works in a folder of its own (`private_dir` in `flow/env.tcl`), OpenSTA
takes its scripts on standard input, and xschem keeps its undo in memory.

## Library views (lib/)

- `meterflop.lef`: Magic `lef write` abstracts, plus the double-height SITE
  `meterflop_dh` (0.46 x 5.44); read after the kit's tech LEF.  Signal pins keep their li1
  and met1 shapes; the met2 straps inside a pin are written as OBS (a router landing on
  one would put a via pad within met2 spacing of the cell's other met2).
- `meterflop__<corner>.lib`: from `flow/characterize.tcl` (one single-threaded ngspice session
  per cell and corner, on the extraction with R and C, outputs loaded by capacitors
  alone) and `flow/liberty.tcl`; each file's header names tool, models, corner,
  extraction and command.  Power, as OpenSTA's `report_power` reads it (energy in pJ,
  1 V x 1 pF; leakage in nW):
  - flops and latches: CLK's energy per edge with D held (the mean of D = Q = 0 and 1),
    D's per edge with CLK low (the mean of Q = 0 and 1: a D fall with Q high draws 28 %
    more than one with Q low in me_edff_1) (`internal_power` on the input pins, against
    their slew); Q's (and Q_N's)
    energy per CLK arc is what that edge draws beyond CLK's own, shared by the
    outputs that switch on it, less C_load VDD^2 on a rise (the tool books
    0.5 C VDD^2 per output transition as switching power).  ERR and WARN carry no
    energy: an error event's energy is not in the library.  In the table runs D changes
    1.5 ns or more before the edge it feeds (0.5 ns left a canary's delay line and a
    transition detector drawing into the CLK->Q window: 15-33 % too much).  The error
    latch: CLK's, E's and CLR_B's energy, Q's beyond them.
  - comparators and me_err4_1: every cycle moves one output down and up whatever
    the data, so the cycle's energy is on CLK, one `when` per input case (rise =
    evaluate, fall = precharge less C_load VDD^2; the second cycle in that case: the
    first, from the operating point, drew 2.5-3.5 fJ more), less the static current of the
    state, which is that state's leakage (me_ssdl_xor2_1 draws 0.115 mW while CLK
    is low at tt).  X and X_N have no function, so OpenSTA gives them no activity: the
    switching power of their loads counts only when the user sets it
    (`set_power_activity -pins`).  The inputs' own toggling energy (A, B; A..D)
    is not in the library: at activity 0.2 `report_power` reads me_dcvsl_xor2_1
    7.7 % and me_err4_1 6 % under ngspice.
  - leakage per state: the state set by a short stimulus (a comparator precharged,
    then evaluated) and held 20 ms (Gear integration; the trapezoidal rule rings
    on such steps); the mean supply current over 8-10 ms and 18-20 ms must agree
    within 1 % (or 1e-5 nW, the file's last digit), and Q must still hold its value at
    20 ms (every state of every flop, CLK D Q = 101 and 110 included: D changed while
    CLK stays high).  The delay element (static): operating points.
  - checked in `make test` (`tests/lib_power.tcl`, `tests/power_sim.tcl`): shared
    cases c-02 (`report_power` of one me_edff_1: 11.7 uW at tt against the 12.46 uW
    ngspice gave, allowed 9.4-15.6) and c-04 (me_edff_1 `!CLK&!D&!Q` leakage 0.455
    nW, allowed 0.38-0.65); `report_power` of nine cells (every kind but the error
    latch, whose power with no error is below what the comparison resolves) against
    ngspice on the extraction with the same stimulus, within 25 % (measured: 0.92 to
    1.06).
- constraints (setup, hold, recovery, removal): rise_constraint is the limit for the
  data pin rising, fall_constraint for it falling (as in the kit's files).  Each is a
  bisection between a passing and a failing end that are both simulated (a search whose
  failing end passes stops the characterizer), the worst over the states of the other
  inputs that decide the outputs.  Holds are the later of the lightest and heaviest
  loads on the outputs.  A dynamic cell's hold is measured with CLK high 3 and 4.5 ns:
  where the boundary stays with the rising edge (the outputs keep their evaluation)
  it is a hold_rising, where it moves with the falling edge (the outputs follow the
  inputs while CLK is high) a hold_falling; me_dcvsl_xor2_1 and me_err4_1 are held to
  the falling edge, me_dcsl, me_edcvsl and me_ssdl to the rising edge, and
  me_npmix_xor2_1 to the rising edge and, for A and B rising with the other input high,
  also to the falling edge.  Their hold also takes the input toggled in the precharge
  before and, at the heavy load, held (the evaluation is slower after a toggle, issue
  36).  The dynamic outputs' max_capacitance is 0.02 pF, and their delay tables end there
  (template dyn_delay_5x5, loads 0.5-20 fF; the other cells' reach 50 fF): at 50 fF (ss)
  an output that crosses VDD/2 as the input changes can stay there, me_npmix_xor2_1's hold
  moved 1.109-1.178 ns with the CLK high time (at 20 fF 0.688-0.699 ns), and with 0.9 ns
  CLK edges after an input change it evaluated the wrong output.
- delays: a comparator's tables are the worst over 17 cycles in which every input case
  follows every case once (the inputs changing in the precharge between), and over one
  evaluation of each case from the DC start (a long precharge): the evaluation and the
  precharge after it are slower after a change (me_npmix_xor2_1: 21-23 % over the inputs
  held, issue 36), and me_edcvsl_xor2_1's X_N after a long precharge (0.212 against
  0.155 ns in the 17 cycles, tt, slew 0.06 ns, 3 fF; `tests/resim.tcl` measures that
  evaluation too).  Not covered: the histories of reports/comparators.md with the inputs
  changing 1.5 ns before CLK after two earlier cycles; at slew 0.06 ns and 3 fF they
  evaluate me_edcvsl_xor2_1's X up to 6.2 % later than its table (383 against 360.5 ps at
  ss, 140 against 136.6 ps at tt), the other comparators' outputs within 0.7 % of theirs.
  The Liberty files of the extra corners in lib/ were written before issue 36 (`make
  corners` was not run again): their comparator tables lack the evaluation from the DC
  start (at tt and ss it added 37-38 % to me_edcvsl_xor2_1's X_N and 8-9 % to me_dcvsl_xor2_1's).
  A transition detector's flag from D is the later of D
  rising and falling (me_tdlat_1: the D fall 35-42 % later).  A canary's WARN is taken
  with D rising 25 ps before the latest arrival Q takes: nearer the early end of the
  window, where the canary itself decides slowly, WARN comes later (me_canary_1, ss,
  0.9 ns CLK slew: 0.95 ns with D 0.17 ns before the edge, 1.11 ns at 0.36 ns).
- min_pulse_width of a dynamic cell's CLK, 50 % to 50 %: high = the evaluating output
  reaches 0.1 VDD and the other stays above VDD/2, the worst over the deciding input
  states; low = both outputs back at 0.9 VDD at the next rising 50 %.
- default_max_transition is the tables' last input slew, 0.9 ns (STA would extrapolate
  beyond it).
- `meterflop.v`: behavioural models with specify blocks; `meterflop.spice`:
  the schematics' transistor netlists for block LVS.

## Adding a cell

A new cell needs only its folder `cells/<cell>/`:

- `<cell>.sch`, `<cell>.sym`: xschem, the kit's device symbols (`sky130_fd_pr/...`),
  pins as ipin/opin/iopin; the supplies come out as `VPWR VPB VGND VNB`.
- `<cell>_layout.tcl`: calls to the generator in `flow/layout.tcl`:
  `mf::begin <cell> <sites>`; `mf::chain n|p <t0> <W> {net {gate role} net ...}`
  (one diffusion, one threshold; roles from `tech/template.tcl`: eval, sense,
  precharge, pullup, keeper, latch_n, latch_p; `-` for a gate-free stretch);
  `mf::tie` for rail terminals; `mf::pad G lo|hi` for gate contacts wired by
  the cell itself (li1 `mf::wire`); `mf::net name pin-options...` with
  `mf::at_term`, `mf::at_pad`, `mf::at_li` for nets the router wires (met1
  columns on the terminal x tracks, met2 on the 0.34 um y tracks); `mf::route`;
  `mf::pin_pad`, `mf::pin_term`, `mf::pin` for the pins (use `clock` for a pin the
  Liberty marks `clock : true`, as the kit's LEF does; else `signal`); `mf::finish $outdir`.
  Terminal t sits at x = 0.23 + 0.46 t, gate G at x = 0.46 G.  Rules the
  generator relies on: nfet W <= 0.635, pfet W <= 0.545 in a single row; gates
  in adjacent columns alternate contact levels lo/hi; one gate net per column
  (an n and a p gate in one column share their poly); one empty terminal slot
  between two diffusions.
- Double height (site `meterflop_dh`, 0.46 x 5.44: VGND at both outer edges,
  VPWR shared at 2.72): `mf::begin <cell> <sites> 2`, then `mf::half lower|upper`
  before the calls of each half; the upper half takes the same calls as a
  single-height row, mirrored about 2.72 by the generator.  `mf::at_*` options
  carry their half, so one `mf::net` may join pins of both halves (a met2
  vertical across the middle rail); call `mf::route` once, after both halves.
  Checked additionally by the abutment check (`flow/abut.tcl`: the mixed array
  of `flow/contexts.tcl`, extracted, rails on the right nets).
- `mf::probe <name> <t> n|p` puts a plain label on a terminal so that the
  extraction keeps an internal node's name (a bench reads `xdut.<name>`, e.g.
  the shadow latch of an error flop).  Roles `logic_n`/`logic_p` (nfet_01v8,
  pfet_01v8) serve static logic (main flops, clock inverters).
- `<cell>.v`: the Verilog model, `<cell>.bench`: the bench kind
  (`flow/benches/<kind>.tcl`) and the damage boxes for `tests/damage.tcl`.

Bench kinds (each one file in `flow/benches/`, `flow/char/`, `flow/margin/`;
a cell's results depend only on its own kind's files): `comparator`, `or4`,
`delay`, `seqlatch` (set/clear latch), `flop` (flops and latches: the .bench
names `storage edge|latch`, the pins `clock data q qn reset flag`, and for a
flag its rule `shadow|canary|transition`, the phase it is valid in and the
shadow node to probe).  `reports/flops.md` (`flow/compare_flops.tcl`, in `make`)
measures the flop cells beside the kit's dfxtp_1, dfrtp_1 and dlxtp_1, extracted
and characterized by the same scripts (`flow/peers/<kit cell>.bench` names their
pins).
