# meterflop: `make` builds every view of every cell, `make test` runs the sign-off.
# make CELL=<cell>         build one cell's views
# make CELL=<cell> check   run every check on one cell
# make corners             Liberty at the corners outside CI
export PDK_ROOT ?= /opt/pdk
# one thread per ngspice (also set in each run's .spiceinit, which ngspice reads): make runs many at once, and spinning OpenMP threads of
# parallel ngspice sessions slow each other down many times over
export OMP_NUM_THREADS := 1
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KIT_GDS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
ALL_CELLS := $(notdir $(wildcard cells/*))
export LIB_CELLS := $(ALL_CELLS)
ifneq ($(CELL),)
  ifeq ($(wildcard cells/$(CELL)/$(CELL)_layout.tcl),)
    $(error meterflop: $(CELL): make: no such cell (cells/$(CELL)/$(CELL)_layout.tcl missing))
  endif
  CELLS := $(CELL)
else
  CELLS := $(ALL_CELLS)
endif
R := build/results
CORNERS := tt_025C_1v80 ss_100C_1v60
EXTRA_CORNERS := ff_n40C_1v95 ss_125C_1v60 ff_125C_1v95 sf_025C_1v80 fs_025C_1v80
LIBFILES := meterflop.lef meterflop.v meterflop.spice $(CORNERS:%=meterflop__%.lib)
FLOW_LAYOUT := flow/layout.tcl flow/env.tcl tech/template.tcl tech/template_edges.tcl
CHAR := flow/characterize.tcl flow/corners.tcl
# a cell's bench kind (cells/<cell>/<cell>.bench): its scripts are the only ones its results depend on
kind_of = $(shell sed -n 's/^set bench(kind) *\([a-z0-9_]*\).*/\1/p' cells/$(1)/$(1).bench 2>/dev/null)
kind_files = flow/benches/$(call kind_of,$(1)).tcl flow/$(2)/$(call kind_of,$(1)).tcl

.PHONY: all views sync lib check test test-results clean setup reports corners
.SECONDEXPANSION:
.DELETE_ON_ERROR:
.SECONDARY:

# `make`: every view, then the committed copies (cells/<cell>/<cell>.mag, lib/, reports/);
# `make CELL=<cell>`: that cell's views and its .mag only
all: setup views
ifeq ($(CELL),)
	@$(MAKE) --no-print-directory sync lib reports
else
	tclsh flow/sync_mag.tcl sync $(CELL)
endif

setup: build/setup.stamp
build/setup.stamp: tools/setup.sh
	@mkdir -p build
	bash tools/setup.sh
	@touch $@

views: tech/template_edges.tcl $(foreach c,$(CELLS),build/$(c)/views.stamp)

# template edges, derived from the kit's dfxtp_1 GDS
tech/template_edges.tcl: tech/derive_template.py
	klayout -b -r $< -rd gds=$(KIT_GDS) -rd out=$@

# ---- per cell ----
# the parts a generator sources from a cell folder (`source [cell_dir <cell>]/<file>`: the error flops' shared upper half)
layout_parts = $(shell sed -n 's|^source \[cell_dir \([a-z0-9_]*\)\]/\([A-Za-z0-9_.]*\)$$|cells/\1/\2|p' cells/$(1)/$(1)_layout.tcl)
# the generator draws and saves the .mag; the signed-off GDS is streamed from that .mag
build/%/layout.stamp: $(FLOW_LAYOUT) flow/gen_layout.tcl flow/stream_gds.tcl cells/%/$$*_layout.tcl $$(call layout_parts,$$*) | build/setup.stamp
	@mkdir -p $(@D)
	CELL=$* $(MAGIC) flow/gen_layout.tcl > $(@D)/layout.log 2>&1 || { tail -1 $(@D)/layout.log; exit 1; }
	@grep -q '^meterflop:' $(@D)/layout.log && { grep '^meterflop:' $(@D)/layout.log; exit 1; } || true
	@rm -f $(@D)/$*.gds
	CELL=$* $(MAGIC) flow/stream_gds.tcl > $(@D)/gds.log 2>&1 || { tail -1 $(@D)/gds.log; exit 1; }
	@grep -q '^meterflop:' $(@D)/gds.log && { grep '^meterflop:' $(@D)/gds.log; exit 1; } || true
	@test -f $(@D)/$*.gds || { echo "meterflop: $*: layout: no GDS written"; exit 1; }
	@touch $@
build/%/netlist.stamp: cells/%/$$*.sch cells/%/$$*.sym flow/netlist.tcl | build/setup.stamp
	@mkdir -p $(@D)
	tclsh flow/netlist.tcl $*
	@touch $@
build/%/extract.stamp: build/%/layout.stamp flow/extract.tcl
	CELL=$* $(MAGIC) flow/extract.tcl > $(@D)/extract.log 2>&1
	@test -s $(@D)/$*.lvs.spice -a -s $(@D)/$*.pex.spice || { echo "meterflop: $*: extract: no netlist written"; exit 1; }
	@touch $@
build/%/lef.stamp: build/%/layout.stamp flow/lef.tcl
	CELL=$* $(MAGIC) flow/lef.tcl > $(@D)/lef.log 2>&1
	@test -s $(@D)/$*.lef || { echo "meterflop: $*: lef: no LEF written"; exit 1; }
	@touch $@
build/%/views.stamp: build/%/layout.stamp build/%/extract.stamp build/%/netlist.stamp build/%/lef.stamp
	@touch $@
char_dicts = $(foreach c,$(ALL_CELLS),build/$(c)/char_$(1).dict)
char_dicts_ci = $(foreach k,$(CORNERS),build/$(1)/char_$(k).dict)
define CHAR_RULE
build/%/char_$(1).dict: build/%/extract.stamp cells/$$$$*/$$$$*.bench $(CHAR) $$$$(call kind_files,$$$$*,char)
	tclsh flow/characterize.tcl $$* $(1)
endef
$(foreach k,$(CORNERS) $(EXTRA_CORNERS),$(eval $(call CHAR_RULE,$(k))))

# ---- library views, regenerated in build/lib; `make` installs them in lib/ ----
build/lib/meterflop.lef: $(foreach c,$(ALL_CELLS),build/$(c)/lef.stamp) flow/lef_lib.tcl tech/template.tcl
	tclsh flow/lef_lib.tcl $@
build/lib/meterflop.v build/lib/meterflop.spice &: $(foreach c,$(ALL_CELLS),build/$(c)/netlist.stamp cells/$(c)/$(c).v) flow/views_lib.tcl
	tclsh flow/views_lib.tcl build/lib
build/lib/meterflop__%.lib: $$(call char_dicts,$$*) flow/liberty.tcl
	tclsh flow/liberty.tcl $* $@
lib: $(LIBFILES:%=build/lib/%)
	@mkdir -p lib
	@for f in $(LIBFILES); do cmp -s build/lib/$$f lib/$$f || cp build/lib/$$f lib/$$f; done
corners: $(EXTRA_CORNERS:%=build/lib/meterflop__%.lib) $(CORNERS:%=build/lib/meterflop__%.lib) flow/report_corners.tcl
	@for k in $(EXTRA_CORNERS); do cmp -s build/lib/meterflop__$$k.lib lib/meterflop__$$k.lib || cp build/lib/meterflop__$$k.lib lib/; done
	tclsh flow/report_corners.tcl $(CORNERS) $(EXTRA_CORNERS)
	@$(MAKE) --no-print-directory $(foreach c,$(ALL_CELLS),build/$(c)/margins_corners.verdict)
	@cat $(foreach c,$(ALL_CELLS),build/$(c)/margins_corners.verdict)
	@for c in $(ALL_CELLS); do tclsh flow/datasheet.tcl $$c; done
sync: $(foreach c,$(ALL_CELLS),build/$(c)/views.stamp)
	@for c in $(ALL_CELLS); do tclsh flow/sync_mag.tcl sync $$c; done

# ---- checks: each writes build/results/<name>.txt ----
CHECKS := mag mag_gds drc_magic drc_klayout lvs ports abut sim margins damage resim hold
cell_results = $(foreach k,$(CHECKS),$(R)/$(1).$(k).txt)
GLOBAL_RESULTS := $(R)/originality.txt $(R)/template.txt $(R)/bad_input.txt $(R)/views.txt $(R)/lef_geometry.txt $(R)/damage_views.txt $(R)/damage_pending.txt $(R)/late_data.txt $(R)/flop_sweep_gates.txt \
  $(R)/lib_power.txt $(R)/power_sim.txt $(R)/leak_settle.txt $(R)/hold_damage.txt $(R)/hold_gates.txt $(R)/resim_damage.txt \
  $(R)/comparator_delays.txt

$(R)/%.mag.txt: build/$$*/views.stamp
	@mkdir -p $(R); tclsh tests/check.tcl $@ "$* mag" tclsh flow/sync_mag.tcl check $* > /dev/null
# shared case c-05: the committed .mag loads cleanly, streams to the drawing's GDS, passes the kit deck in its rows
$(R)/%.mag_gds.txt: build/$$*/layout.stamp cells/$$*/$$*.mag tests/mag_gds.tcl flow/stream_gds.tcl flow/drc_klayout.tcl flow/arrays.py flow/contexts.tcl tests/fixtures/c-05/rows.txt
	@mkdir -p $(R); tclsh tests/check.tcl $@ "$* mag_gds" tclsh tests/mag_gds.tcl $* > /dev/null
$(R)/%.drc_magic.txt: build/$$*/layout.stamp flow/drc_magic.tcl flow/contexts.tcl tests/check_drc.tcl
	@mkdir -p $(R); CELL=$* $(MAGIC) flow/drc_magic.tcl > build/$*/drc_magic.log 2>&1; \
	tclsh tests/check.tcl $@ "$* drc_magic" tclsh tests/check_drc.tcl $* magic > /dev/null
$(R)/%.drc_klayout.txt: build/$$*/layout.stamp flow/drc_klayout.tcl flow/arrays.py flow/contexts.tcl tests/check_drc.tcl
	@mkdir -p $(R); tclsh flow/drc_klayout.tcl $* > build/$*/drc_klayout.log 2>&1; \
	tclsh tests/check.tcl $@ "$* drc_klayout" tclsh tests/check_drc.tcl $* klayout > /dev/null
$(R)/%.lvs.txt: build/$$*/extract.stamp build/$$*/netlist.stamp flow/lvs.tcl
	@mkdir -p $(R); tclsh tests/check.tcl $@ "$* lvs" tclsh flow/lvs.tcl $* > /dev/null
$(R)/%.ports.txt: build/$$*/extract.stamp build/$$*/netlist.stamp tests/check_ports.tcl
	@mkdir -p $(R); tclsh tests/check.tcl $@ "$* ports" tclsh tests/check_ports.tcl $* > /dev/null
$(R)/%.abut.txt: build/$$*/layout.stamp flow/abut.tcl flow/contexts.tcl
	@mkdir -p $(R); CELL=$* tclsh tests/check.tcl $@ "$* abut" $(MAGIC) flow/abut.tcl > /dev/null
build/%/sim.verdict: build/%/extract.stamp cells/$$*/$$*.v cells/$$*/$$*.bench flow/simulate.tcl flow/corners.tcl $$(call kind_files,$$*,benches)
	tclsh tests/check.tcl $@ "$* sim" tclsh flow/simulate.tcl $* > /dev/null
$(R)/%.sim.txt: build/$$*/sim.verdict
	@mkdir -p $(R); cp $< $@
build/%/margins.verdict: build/%/extract.stamp cells/$$*/$$*.bench flow/margins.tcl flow/corners.tcl $$(call kind_files,$$*,margin)
	tclsh tests/check.tcl $@ "$* margins" tclsh flow/margins.tcl $* $(CORNERS) > /dev/null
$(R)/%.margins.txt: build/$$*/margins.verdict
	@mkdir -p $(R); cp $< $@
build/%/margins_corners.verdict: build/%/extract.stamp flow/margins.tcl $$(call kind_files,$$*,margin)
	tclsh tests/check.tcl $@ "$* margins" tclsh flow/margins.tcl $* ss_125C_1v60 ff_125C_1v95 > /dev/null
$(R)/%.damage.txt: build/$$*/views.stamp tests/damage.tcl tests/damage_edit.tcl tests/mag_gds.tcl flow/abut.tcl flow/contexts.tcl cells/$$*/$$*.bench
	@mkdir -p $(R); tclsh tests/check.tcl $@ "$* damage" tclsh tests/damage.tcl $* > /dev/null
# one cell's Liberty (same writer, same numbers as the library's)
build/%/lib.stamp: build/%/char_tt_025C_1v80.dict build/%/char_ss_100C_1v60.dict flow/liberty.tcl
	for k in $(CORNERS); do LIB_CELLS=$* tclsh flow/liberty.tcl $$k build/$*/$*__$$k.lib || exit 1; done
	@touch $@
# every Liberty entry type of the cell re-measured by benches of the test's own (tests/resim.tcl)
RESIM := tests/resim.tcl tests/resim_kinds.tcl
$(R)/%.resim.txt: build/$$*/lib.stamp build/$$*/extract.stamp cells/$$*/$$*.bench $(RESIM)
	@mkdir -p $(R); for k in $(CORNERS); do tclsh tests/check.tcl $@.$$k "$* resim" tclsh tests/resim.tcl $* build/$*/$*__$$k.lib > /dev/null; done; \
	cat $(CORNERS:%=$@.%) > $@; rm -f $(CORNERS:%=$@.%)
# the same against damaged copies of the entries, one cell of each bench kind
RESIM_DAMAGE := me_npmix_xor2_1:tt_025C_1v80 me_err4_1:ss_100C_1v60 me_edff_1:ss_100C_1v60 me_tdlat_1:tt_025C_1v80 me_errlatch_1:tt_025C_1v80 me_dlymon_1:ss_100C_1v60
RESIM_DAMAGE_CELLS := $(foreach d,$(RESIM_DAMAGE),$(word 1,$(subst :, ,$(d))))
$(R)/resim_damage.txt: $(RESIM_DAMAGE_CELLS:%=build/%/lib.stamp) $(RESIM_DAMAGE_CELLS:%=build/%/extract.stamp) $(RESIM)
	@mkdir -p $(R); for d in $(RESIM_DAMAGE); do c=$${d%%:*}; k=$${d##*:}; tclsh tests/check.tcl $@.$$c "$$c resim damage" tclsh tests/resim.tcl $$c build/$$c/$${c}__$$k.lib damage > /dev/null; done; \
	cat $(RESIM_DAMAGE_CELLS:%=$@.%) > $@; rm -f $(RESIM_DAMAGE_CELLS:%=$@.%)
# every hold constraint of the cell's Liberty against a simulation of its own (shared case c-03: me_edff_1)
$(R)/%.hold.txt: build/$$*/lib.stamp tests/hold_check.tcl
	@mkdir -p $(R); for k in $(CORNERS); do tclsh tests/check.tcl $@.$$k "$* hold" tclsh tests/hold_check.tcl $* $$k build/$*/$*__$$k.lib > /dev/null; done; \
	cat $(CORNERS:%=$@.%) > $@; rm -f $(CORNERS:%=$@.%)
$(R)/originality.txt: $(foreach c,$(ALL_CELLS),build/$(c)/layout.stamp) tests/originality.py
	@mkdir -p $(R); tclsh tests/check.tcl $@ originality klayout -b -r tests/originality.py -rd kit_gds=$(KIT_GDS) -rd "gds=$(foreach c,$(ALL_CELLS),build/$(c)/$(c).gds)" > /dev/null
$(R)/template.txt: tech/derive_template.py tech/template_edges.tcl tests/check_template.tcl
	@mkdir -p $(R); tclsh tests/check.tcl $@ template tclsh tests/check_template.tcl > /dev/null
$(R)/bad_input.txt: tests/bad_input.tcl $(FLOW_LAYOUT) Makefile
	@mkdir -p $(R); tclsh tests/check.tcl $@ bad_input tclsh tests/bad_input.tcl > /dev/null
$(R)/views.txt: $(LIBFILES:%=build/lib/%) tests/check_views.tcl $(foreach c,$(ALL_CELLS),cells/$(c)/$(c).sch cells/$(c)/$(c).sym)
	@mkdir -p $(R); tclsh tests/check.tcl $@ views tclsh tests/check_views.tcl > /dev/null
$(R)/lef_geometry.txt: $(foreach c,$(ALL_CELLS),build/$(c)/layout.stamp) tests/lef_geometry.py
	@mkdir -p $(R); tclsh tests/check.tcl $@ lef_geometry klayout -b -r tests/lef_geometry.py -rd lef=lib/meterflop.lef -rd gdsdir=build -rd "cells=$(ALL_CELLS)" > /dev/null
$(R)/damage_views.txt: $(LIBFILES:%=build/lib/%) $(foreach c,$(ALL_CELLS),build/$(c)/layout.stamp cells/$(c)/$(c).sch cells/$(c)/$(c).sym) tests/damage.tcl tests/check_views.tcl tests/originality.py tests/plant_kit.py $(RESIM) $(foreach c,$(ALL_CELLS),build/$(c)/extract.stamp)
	@mkdir -p $(R); tclsh tests/check.tcl $@ damage_views tclsh tests/damage.tcl --views > /dev/null
$(R)/damage_pending.txt: tests/damage.tcl
	@mkdir -p $(R); tclsh tests/check.tcl $@ damage_pending tclsh tests/damage.tcl --pending > /dev/null
$(R)/flop_sweep_gates.txt: tests/flop_sweep_gates.tcl flow/benches/flop.tcl cells/me_edff_1/me_edff_1.bench cells/me_canary_1/me_canary_1.bench
	@mkdir -p $(R); tclsh tests/check.tcl $@ flop_sweep_gates tclsh tests/flop_sweep_gates.tcl > /dev/null
# late data at the error flops: shared case c-01 (tests/fixtures/c-01) and the project's rows
LATE_DATA_ROWS := tests/fixtures/c-01/stimulus.txt tests/cases/late_data.txt
LATE_DATA_CELLS := $(sort $(shell sed -n 's/^\(me_[a-z0-9_]*\) .*/\1/p' $(LATE_DATA_ROWS)))
$(R)/late_data.txt: $(LATE_DATA_CELLS:%=build/%/extract.stamp) $(LATE_DATA_ROWS) tests/late_data.tcl flow/corners.tcl
	@mkdir -p $(R); tclsh tests/check.tcl $@ late_data tclsh tests/late_data.tcl $(LATE_DATA_ROWS) > /dev/null

# Liberty power against shared cases c-02 (report_power) and c-04 (leakage), on the library this run made
$(R)/lib_power.txt: build/lib/meterflop__tt_025C_1v80.lib tests/lib_power.tcl tests/fixtures/c-02/power.tcl tests/fixtures/c-02/netlist.v
	@mkdir -p $(R); tclsh tests/check.tcl $@ lib_power tclsh tests/lib_power.tcl build/lib/meterflop__tt_025C_1v80.lib > /dev/null
# report_power against ngspice on the extraction, one cell of each kind (tests/cases/power_sim.txt)
POWER_SIM_CELLS := $(shell sed -n 's/^\(me_[a-z0-9_]*\) .*/\1/p' tests/cases/power_sim.txt)
$(R)/power_sim.txt: build/lib/meterflop__tt_025C_1v80.lib $(POWER_SIM_CELLS:%=build/%/extract.stamp) tests/power_sim.tcl tests/cases/power_sim.txt flow/corners.tcl
	@mkdir -p $(R); tclsh tests/check.tcl $@ power_sim tclsh tests/power_sim.tcl build/lib/meterflop__tt_025C_1v80.lib tests/cases/power_sim.txt > /dev/null
# the hold check against damaged constraints (swapped edges, each moved past its margin either way):
# a flop at ss (c-03's swap is wider than the margin there) and a comparator with both hold forms at tt
HOLD_DAMAGE := me_edff_1:ss_100C_1v60 me_npmix_xor2_1:tt_025C_1v80
HOLD_DAMAGE_CELLS := $(foreach d,$(HOLD_DAMAGE),$(word 1,$(subst :, ,$(d))))
$(R)/hold_damage.txt: $(HOLD_DAMAGE_CELLS:%=build/%/lib.stamp) tests/hold_check.tcl
	@mkdir -p $(R); for d in $(HOLD_DAMAGE); do c=$${d%%:*}; k=$${d##*:}; tclsh tests/check.tcl $@.$$c "$$c hold damage" tclsh tests/hold_check.tcl $$c $$k build/$$c/$${c}__$$k.lib damage > /dev/null; done; \
	cat $(HOLD_DAMAGE_CELLS:%=$@.%) > $@; rm -f $(HOLD_DAMAGE_CELLS:%=$@.%)
$(R)/hold_gates.txt: tests/hold_gates.tcl flow/corners.tcl
	@mkdir -p $(R); tclsh tests/check.tcl $@ hold_gates tclsh tests/hold_gates.tcl > /dev/null
$(R)/leak_settle.txt: tests/leak_settle.tcl flow/corners.tcl
	@mkdir -p $(R); tclsh tests/check.tcl $@ leak_settle tclsh tests/leak_settle.tcl > /dev/null

check: $(foreach c,$(CELLS),$(call cell_results,$(c)))
	@tclsh tests/summary.tcl $^

# full sign-off: nothing committed is rewritten; the last line counts the checks
test: views
	@rm -rf $(R)
	@$(MAKE) --no-print-directory test-results
test-results: $(GLOBAL_RESULTS) $(foreach c,$(ALL_CELLS),$(call cell_results,$(c)))
	@tclsh tests/summary.tcl $^

COMPARATORS := $(filter me_%xor2_1,$(ALL_CELLS))
FLOPS := $(foreach c,$(ALL_CELLS),$(if $(filter flop,$(call kind_of,$(c))),$(c)))
FLOP_PEERS := sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__dlxtp_1
reports: $(foreach c,$(ALL_CELLS),reports/$(c).md) reports/comparators.md $(if $(FLOPS),reports/flops.md)
reports/%.md: build/%/sim.verdict build/%/char_tt_025C_1v80.dict build/%/char_ss_100C_1v60.dict build/%/margins.verdict flow/datasheet.tcl $$(wildcard cells/$$*/$$*.notes.md)
	tclsh flow/datasheet.tcl $*
# the kit's xor2_1 measured beside ours: cut from the kit GDS, extracted by the same script
build/kit/%.pex.spice: flow/kit_cell.py flow/extract.tcl | build/setup.stamp
	@mkdir -p build/kit
	klayout -b -r flow/kit_cell.py -rd kit_gds=$(KIT_GDS) -rd cell=$* -rd out=$(CURDIR)/build/kit/$*.gds
	CELL=$* GDS=$(CURDIR)/build/kit/$*.gds OUT=$(CURDIR)/build/kit $(MAGIC) flow/extract.tcl > build/kit/$*.extract.log 2>&1
	@test -s $@ || { echo "meterflop: $*: extract: no netlist written"; exit 1; }
# each comparator measured in a job of its own (the input histories take minutes a cell)
build/compare/kit.dict: build/kit/sky130_fd_sc_hd__xor2_1.pex.spice flow/compare_comparators.tcl flow/corners.tcl
	tclsh flow/compare_comparators.tcl measure kit
build/compare/%.dict: build/%/extract.stamp build/%/netlist.stamp flow/compare_comparators.tcl flow/corners.tcl
	tclsh flow/compare_comparators.tcl measure $*
reports/comparators.md: $(COMPARATORS:%=build/compare/%.dict) build/compare/kit.dict
	tclsh flow/compare_comparators.tcl report $(COMPARATORS)
# the committed report's delays against the study's stimulus on this build's extraction (issue 36)
$(R)/comparator_delays.txt: $(COMPARATORS:%=build/%/extract.stamp) tests/comparator_delays.tcl flow/corners.tcl
	@mkdir -p $(R); tclsh tests/check.tcl $@ comparator_delays tclsh tests/comparator_delays.tcl reports/comparators.md $(COMPARATORS) > /dev/null
# the flops and latches beside the kit's dfxtp_1, dfrtp_1, dlxtp_1 (characterized by the same script)
reports/flops.md: $(foreach c,$(FLOPS),build/$(c)/sim.verdict $(call char_dicts_ci,$(c))) $(FLOP_PEERS:%=build/kit/%.pex.spice) \
  $(FLOP_PEERS:%=flow/peers/%.bench) flow/compare_flops.tcl flow/char/flop.tcl flow/characterize.tcl
	tclsh flow/compare_flops.tcl $(FLOPS)
# the error collector beside the kit's or4_1 (extracted by the same script), into its datasheet
build/me_err4_1/compare_or4.dict: build/me_err4_1/extract.stamp build/kit/sky130_fd_sc_hd__or4_1.pex.spice flow/compare_or4.tcl flow/benches/or4.tcl
	tclsh flow/compare_or4.tcl me_err4_1
reports/me_err4_1.md: build/me_err4_1/compare_or4.dict

clean:
	rm -rf build

# ---- demonstration block acc8 (block/, issue 8): `make block` builds and checks it
# into build/block/ and writes reports/block.md; `make test` runs the same checks.
# A library cell the block needs that is missing gives a PENDING line, not a failure.
# the library cells block/acc8.v instantiates (block/run.tcl takes them by the same rule)
BLOCK_CELLS := $(sort $(shell sed -n 's/^ *\(me_[a-z0-9_]*\) .*/\1/p' block/acc8.v))
BLOCK_DEPS := $(wildcard block/*.tcl block/*.v block/*.py block/*.sdc) flow/env.tcl \
  $(wildcard lib/meterflop.lef lib/meterflop.v lib/meterflop.spice lib/meterflop__*.lib) \
  $(foreach c,$(filter $(ALL_CELLS),$(BLOCK_CELLS)),build/$(c)/layout.stamp)
.PHONY: block
block: $(R)/block.txt
	@cat $<
	@if [ -f build/block/block.md ]; then cmp -s build/block/block.md reports/block.md || cp build/block/block.md reports/block.md; fi
$(R)/block.txt: $(BLOCK_DEPS) | build/setup.stamp
	@mkdir -p $(R); tclsh tests/check.tcl $@ block tclsh block/run.tcl > /dev/null
test-results: $(R)/block.txt
