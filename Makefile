# rf32x8_2r1w -- SKY130 32x8 2R1W dynamic register file with conditional keeper
#
#   make        the main job: preflight, hand analysis, spec table check, the macro layout signed off
#               (DRC, LVS), the hand-over views, then the short spec check (last: it exits non-zero while
#               any row fails, and names the row)
#   make test   the CI form; last line "N passed, N failed", non-zero exit on any failure
#
# Every tool comes from the machine image; nothing is downloaded.

SHELL    := /bin/sh
ROOT     := $(abspath .)
SHARED   ?= $(abspath $(ROOT)/../shared)
B        := $(ROOT)/build
NPROC    := $(shell nproc 2>/dev/null || echo 2)

# tools the flow uses (each checked by the preflight)
TOOLS    ?= ngspice magic netgen klayout verilator iverilog tclsh sta
# sky130A files the flow reads
PDK_FILES := sky130A/libs.tech/combined/sky130.lib.spice \
             sky130A/libs.tech/magic/sky130A.magicrc \
             sky130A/libs.tech/netgen/sky130A_setup.tcl \
             sky130A/libs.tech/klayout/drc/sky130A_mr.drc

export PDK_ROOT SHARED

.PHONY: all preflight refs hand spec-table rtl-test cosim macro post-macro post-energy lef lib views datasheet layout-cell layout drc lvs pex post-short mc mc500 bench-short sweep spec-short spec-report ckp-report faults-brief faults test clean
.DELETE_ON_ERROR:

all: preflight hand spec-table layout drc lvs views spec-short

# ---------------------------------------------------------------- preflight
preflight:
	@test -n "$(PDK_ROOT)" || { echo "preflight: PDK_ROOT is not set (point it at the folder holding sky130A)"; exit 1; }
	@test -d "$(PDK_ROOT)/sky130A" || { echo "preflight: PDK_ROOT=$(PDK_ROOT) has no sky130A folder"; exit 1; }
	@for f in $(PDK_FILES); do test -r "$(PDK_ROOT)/$$f" || { echo "preflight: missing PDK file $(PDK_ROOT)/$$f"; exit 1; }; done
	@for t in $(TOOLS); do command -v $$t >/dev/null 2>&1 || { echo "preflight: tool '$$t' not found on PATH (it comes from the machine image)"; exit 1; }; done
	@test -r "$(SHARED)/brief/customer_brief.md" || { echo "preflight: $(SHARED)/brief/customer_brief.md not found (../shared must sit beside the checkout)"; exit 1; }
	@echo "preflight: ok (PDK_ROOT=$(PDK_ROOT); $(TOOLS))"

# ---------------------------------------------------------------- references
refs:
	@mkdir -p docs/references
	cp $(SHARED)/references/* docs/references/

# ---------------------------------------------------------------- hand analysis
HAND_SRC := analysis/hand.tcl analysis/devices.tcl analysis/design.tcl analysis/wires.tcl spec/spec.tcl
HANDRES  := $(B)/hand/hand_results.tcl
hand: $(HANDRES)
	cp $(B)/hand/hand_analysis.md reports/hand_analysis.md
$(HANDRES): $(HAND_SRC) | preflight
	@mkdir -p $(B)/hand
	tclsh analysis/hand.tcl $(B)/hand $(B)/hand/hand_analysis.md

# ---------------------------------------------------------------- layout
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYGEOM  := $(B)/layout/rf_bitcell_2r1w.geom.tcl
# the bitcell (and its 3x3 tile, rule in MACRO_CHAIN below); its pitch and bitline spacing also feed
# the benches' wire estimates
NETLISTS := $(wildcard netlist/*.sp)
layout-cell: $(LAYGEOM)
LBL_SCH  := netlist/lbl16.sp netlist/lbl_periph.sp netlist/read_path.sp netlist/drivers.sp netlist/rf_bitcell_2r1w.sp
LBLGEOM  := $(B)/layout/lbl16.geom.tcl
$(LBLGEOM): layout/lbl16.tcl layout/lib.tcl $(LAYGEOM) $(LBL_SCH)
	@rm -f $@   # a failed generator leaves no stale geometry behind
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/lbl16.tcl < /dev/null > $(B)/layout/lbl16.log 2>&1 && ! grep -q "^Error parsing" $(B)/layout/lbl16.log || { cat $(B)/layout/lbl16.log; exit 1; }
	@test -s $@ || { echo "layout: generator wrote no $@"; exit 1; }

# the macro: periphery strip (colstrip), driver column (drvcol), top (rf32x8_2r1w); the trimmed 16-word
# macro rf16x8_2r1w (pattern test, co-simulation) from the same generators in build/layout16/
PERI_SCH := netlist/lbl_periph.sp netlist/read_path.sp netlist/drivers.sp netlist/col_periph.sp
MAC_SCH  := netlist/rf_col.sp netlist/drivers.sp netlist/lbl_periph.sp netlist/read_path.sp netlist/rf_bitcell_2r1w.sp
define MACRO_CHAIN
# $(1) folder, $(2) words, $(3) top cell
$(1)/rf_bitcell_2r1w.geom.tcl: layout/rf_bitcell_2r1w.tcl layout/lib.tcl netlist/rf_bitcell_2r1w.sp | preflight
	@mkdir -p $(1)
	@rm -f $$@   # a failed generator leaves no stale geometry behind
	RF_LAYOUT_OUT=$(1) magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/rf_bitcell_2r1w.tcl < /dev/null > $(1)/rf_bitcell_2r1w.log 2>&1 && ! grep -q "^Error parsing" $(1)/rf_bitcell_2r1w.log || { cat $(1)/rf_bitcell_2r1w.log; exit 1; }
	@test -s $$@ || { echo "layout: generator wrote no $$@"; exit 1; }
$(1)/periph.geom.tcl: layout/periph.tcl layout/cellgen.tcl layout/lib.tcl $(1)/rf_bitcell_2r1w.geom.tcl $(PERI_SCH)
	@rm -f $$@   # a failed generator leaves no stale geometry behind
	RF_LAYOUT_OUT=$(1) magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/periph.tcl < /dev/null > $(1)/periph.log 2>&1 && ! grep -q "^Error parsing" $(1)/periph.log || { cat $(1)/periph.log; exit 1; }
	@test -s $$@ || { echo "layout: generator wrote no $$@"; exit 1; }
$(1)/drvcol.geom.tcl: layout/drvcol.tcl layout/lib.tcl $(1)/periph.geom.tcl netlist/drivers.sp
	@rm -f $$@   # a failed generator leaves no stale geometry behind
	RF_WORDS=$(2) RF_LAYOUT_OUT=$(1) magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/drvcol.tcl < /dev/null > $(1)/drvcol.log 2>&1 && ! grep -q "^Error parsing" $(1)/drvcol.log || { cat $(1)/drvcol.log; exit 1; }
	@test -s $$@ || { echo "layout: generator wrote no $$@"; exit 1; }
$(1)/$(3).geom.tcl: layout/rf32x8_2r1w.tcl layout/lib.tcl $(1)/drvcol.geom.tcl netlist/rf32x8_2r1w.sp
	@rm -f $$@   # a failed generator leaves no stale geometry behind
	RF_WORDS=$(2) RF_LAYOUT_OUT=$(1) magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/rf32x8_2r1w.tcl < /dev/null > $(1)/$(3).log 2>&1 && ! grep -q "^Error parsing" $(1)/$(3).log || { cat $(1)/$(3).log; exit 1; }
	@test -s $$@ || { echo "layout: generator wrote no $$@"; exit 1; }
endef
$(eval $(call MACRO_CHAIN,$(B)/layout,32,rf32x8_2r1w))
$(eval $(call MACRO_CHAIN,$(B)/layout16,16,rf16x8_2r1w))
MACGEOM   := $(B)/layout/rf32x8_2r1w.geom.tcl
MAC16GEOM := $(B)/layout16/rf16x8_2r1w.geom.tcl
W16DIR    := $(B)/netdir/w16
$(W16DIR)/rf16x8_2r1w.sp: bench/trimdir.tcl bench/gen_col.tcl bench/gen_macro.tcl $(NETLISTS)
	tclsh bench/trimdir.tcl $(W16DIR)
layout: $(LAYGEOM) $(LBLGEOM) $(MACGEOM) $(MAC16GEOM)
macro: $(MACGEOM)
LAYOUT_CELLS := rf_bitcell_2r1w rf_bitcell_tile dly lbl16_ckp lbl16_pk0 colstrip drvcol rf32x8_2r1w
drc: layout
	@rc=0; for c in $(LAYOUT_CELLS); do tclsh signoff/drc.tcl $$c || rc=1; done; \
	 tclsh signoff/drc.tcl rf16x8_2r1w -dir $(B)/layout16 || rc=1; exit $$rc
lvs: layout $(W16DIR)/rf16x8_2r1w.sp
	@rc=0; tclsh signoff/lvs.tcl rf_bitcell_2r1w || rc=1; \
	 tclsh signoff/lvs.tcl rf_bitcell_tile -sch $(B)/layout/rf_bitcell_tile.sp || rc=1; \
	 for c in lbl16_ckp lbl16_pk0; do tclsh signoff/lvs.tcl $$c -sch "$(LBL_SCH)" || rc=1; done; \
	 tclsh signoff/lvs.tcl colstrip -sch "$(PERI_SCH)" -subckt col_periph || rc=1; \
	 tclsh signoff/lvs.tcl drvcol -sch "$(B)/layout/drvcol.sp netlist/drivers.sp" || rc=1; \
	 tclsh signoff/lvs.tcl rf32x8_2r1w -sch "netlist/rf32x8_2r1w.sp $(MAC_SCH)" || rc=1; \
	 tclsh signoff/lvs.tcl rf16x8_2r1w -dir $(B)/layout16 -sch "$(W16DIR)/rf16x8_2r1w.sp $(W16DIR)/rf_col.sp netlist/drivers.sp netlist/lbl_periph.sp netlist/read_path.sp netlist/rf_bitcell_2r1w.sp" || rc=1; \
	 exit $$rc
$(B)/pex/lbl16_ckp/lbl16_ckp.spice: $(LBLGEOM) signoff/pex.tcl
	tclsh signoff/pex.tcl lbl16_ckp
$(B)/pex/lbl16_pk0/lbl16_pk0.spice: $(LBLGEOM) signoff/pex.tcl
	tclsh signoff/pex.tcl lbl16_pk0
# the extracted trimmed macro as a netlist folder (the co-simulation's and the pattern test's DUT):
# capacitance extraction with coupling (cthresh 0.01 fF), no wire R (signoff/pex.tcl -rc 0: the RC
# network made the 68 ns proof run over 30 min; the wires' R is a few ohm against kohm drivers)
W16PEX := $(B)/netdir/w16pex
$(W16PEX)/rf16x8_2r1w.sp: $(MAC16GEOM) $(W16DIR)/rf16x8_2r1w.sp signoff/pex.tcl
	tclsh signoff/pex.tcl rf16x8_2r1w -dir $(B)/layout16 -sch $(W16DIR)/rf16x8_2r1w.sp -net RCLK0 -rc 0 -cthresh 0.01 -check 0
	@mkdir -p $(W16PEX)
	cp $(B)/pex/rf16x8_2r1w/rf16x8_2r1w.spice $@.tmp && mv $@.tmp $@
pex: $(B)/pex/lbl16_ckp/lbl16_ckp.spice $(B)/pex/lbl16_pk0/lbl16_pk0.spice $(W16PEX)/rf16x8_2r1w.sp

# ---------------------------------------------------------------- benches (schematic)
# One bench = one file that takes CORNER TEMP VDD; results in build/results/sch/<bench>/<corner>.txt.
BENCHES  := read ugnm bitcell leakage energy
CORNERS_ALL := $(foreach p,tt ss ff,$(foreach t,-40 27 110,$(foreach v,1.62 1.80 1.98,$(p)_$(t)_$(v))))
CORNERS_SHORT := tt_27_1.80 ss_110_1.62 ff_110_1.98 ss_-40_1.62 ff_-40_1.98
R := $(B)/results/sch
define BENCH_RULE
$(R)/$(1)/$(2).txt: bench/$(1).tcl bench/lib.tcl spec/spec.tcl $(NETLISTS) $(HANDRES) $(LAYGEOM)
	@mkdir -p $$(dir $$@)
	@echo "bench $(1) $(2)"
	@tclsh bench/$(1).tcl $(subst _, ,$(2)) -out $$@ > $$@.log 2>&1 || { cat $$@.log; exit 1; }
endef
$(foreach b,$(BENCHES),$(foreach c,$(CORNERS_ALL),$(eval $(call BENCH_RULE,$(b),$(c)))))
$(foreach c,$(CORNERS_ALL),$(eval $(call BENCH_RULE,tkeeper,$(c))))
# the T_keeper sweep reads the standard keeper's UGN level of its corner from the UGNM bench
$(foreach c,$(CORNERS_ALL),$(eval $(R)/tkeeper/$(c).txt: $(R)/ugnm/$(c).txt))
TK_SHORT := ss_110_1.62 ff_110_1.98
# short form: the benches of rows held at every corner run at all five short corners; UGNM and
# leakage (rows held at ff/110 C) at typical and ff/110/1.98; the T_keeper sweep at the two hot extremes
SHORT_ALL5 := read bitcell energy
SHORT_TWO  := ugnm leakage
SHORT_RESULTS := $(foreach b,$(SHORT_ALL5),$(foreach c,$(CORNERS_SHORT),$(R)/$(b)/$(c).txt)) \
                 $(foreach b,$(SHORT_TWO),$(R)/$(b)/tt_27_1.80.txt $(R)/$(b)/ff_110_1.98.txt) \
                 $(foreach c,$(TK_SHORT),$(R)/tkeeper/$(c).txt) $(R)/layout/-_-_-.txt
ALL_RESULTS   := $(foreach b,$(BENCHES) tkeeper,$(foreach c,$(CORNERS_ALL),$(R)/$(b)/$(c).txt)) $(R)/layout/-_-_-.txt
# the layout rows (bitcell and macro area), read off the generated layout
$(R)/layout/-_-_-.txt: bench/layout.tcl $(MACGEOM)
	@mkdir -p $(dir $@)
	tclsh bench/layout.tcl -out $@ > $@.log 2>&1 || { cat $@.log; exit 1; }

# all-LVT comparison variant (reports/ckp_vs_pk0.md only)
LVTDIR := $(B)/variants/lvt
$(LVTDIR)/.done: bench/variants.tcl $(NETLISTS)
	tclsh bench/variants.tcl lvt netlist $(LVTDIR) && touch $@
define LVT_RULE
$(B)/results/lvt/$(1)/$(2).txt: bench/$(1).tcl bench/lib.tcl $(LVTDIR)/.done $(HANDRES) $(LAYGEOM)
	@mkdir -p $$(dir $$@)
	@echo "bench $(1) $(2) (lvt variant)"
	@tclsh bench/$(1).tcl $(subst _, ,$(2)) -netdir $(LVTDIR) -out $$@ > $$@.log 2>&1 || { cat $$@.log; exit 1; }
endef
$(eval $(call LVT_RULE,read,ss_110_1.62))
$(eval $(call LVT_RULE,ugnm,ff_110_1.98))
$(eval $(call LVT_RULE,leakage,ff_110_1.98))
CKP_INPUTS := $(B)/results/lvt/read/ss_110_1.62.txt $(B)/results/lvt/ugnm/ff_110_1.98.txt $(B)/results/lvt/leakage/ff_110_1.98.txt \
              $(R)/read/ss_110_1.62.txt $(R)/read/ff_110_1.98.txt $(R)/ugnm/ff_110_1.98.txt $(R)/leakage/ff_110_1.98.txt \
              $(R)/tkeeper/ss_110_1.62.txt $(R)/tkeeper/ff_110_1.98.txt
ckp-report: $(CKP_INPUTS) bench/report_ckp.tcl bench/plot.tcl
	tclsh bench/report_ckp.tcl $(B)/results reports

# ---------------------------------------------------------------- mismatch Monte Carlo (issue 4)
MCJOBS  ?= $(NPROC)
MCR     := $(B)/results/mc
MC_DEPS := bench/mc.tcl bench/bitcell.tcl bench/lib.tcl spec/spec.tcl $(NETLISTS) $(HANDRES) $(LAYGEOM)
define MC_RULE
$(MCR)/$(1)/$(2).txt: $(MC_DEPS) tests/cases/mc_seeds_$(1).txt
	@mkdir -p $$(dir $$@)
	tclsh bench/mc.tcl $(2) $(3) -seeds tests/cases/mc_seeds_$(1).txt -jobs $(MCJOBS) -out $$@
endef
$(foreach n,30 500,$(eval $(call MC_RULE,$(n),ugnm,ff 110 1.98)))
$(foreach n,30 500,$(eval $(call MC_RULE,$(n),snm,ss -40 1.62)))
$(foreach n,30 500,$(eval $(call MC_RULE,$(n),wtrip,ss -40 1.62)))
$(foreach n,30 500,$(eval $(call MC_RULE,$(n),tlbl,ss 110 1.62)))
MC_FIGS := ugnm snm wtrip tlbl
# 30 fixed seeds (CI): the report goes to build/; make mc500 writes reports/mc.md
mc: $(foreach f,$(MC_FIGS),$(MCR)/30/$(f).txt)
	tclsh bench/mc_report.tcl -title "Mismatch Monte Carlo, 30 seeds (CI)" -out $(B)/mc30/mc.md $^
mc500: $(foreach f,$(MC_FIGS),$(MCR)/500/$(f).txt)
	tclsh bench/mc_report.tcl -title "Mismatch Monte Carlo, 500 seeds (make mc500)" -out reports/mc.md $^

# planted circuit faults: the brief's three (report) and the checker's own (test)
# brief faults 1 (PK1 at a quarter) and 2 (delay element halved) do not break their rows in this design
# (porting note 3b): -benign reports them as such instead of as missed; their benches must still run and
# their figures pass. The delay element shorted out (faults_circuit) must be caught.
BRIEF_BENIGN := pk1_quarter dly_half
faults-brief: $(HANDRES) $(LAYGEOM)
	tclsh tests/t_faults_circuit.tcl -brief -benign "$(BRIEF_BENIGN)" -report reports/faults_brief_circuit.md
# the planted-fault table (issue 9): each fault is applied and checked by the test that owns its check;
# tests/t_faults.tcl reads their logs -> reports/faults.md
FAULT_TESTS := faults_brief faults_circuit layout_macro layout_lbl16 layout_bitcell layout_strip layout_drvcol cosim bench_guards
faults:
	@mkdir -p $(B)/tests
	@$(MAKE) --no-print-directory -k $(addprefix t-,$(FAULT_TESTS)) || true
	tclsh tests/t_faults.tcl $(B)/tests -report reports/faults.md

# post-layout: the column with its port-0 half A replaced by the RC-extracted LBL slice
PEXDIR := $(B)/netdir/pex
$(PEXDIR)/EXTRACTED: $(B)/pex/lbl16_ckp/lbl16_ckp.spice $(B)/pex/lbl16_pk0/lbl16_pk0.spice bench/pexdir.tcl bench/gen_col.tcl $(NETLISTS)
	tclsh bench/pexdir.tcl $(PEXDIR)
define PEX_RULE
$(B)/results/pex/$(1)/$(2).txt: bench/$(1).tcl bench/lib.tcl spec/spec.tcl $(PEXDIR)/EXTRACTED $(HANDRES) $(LAYGEOM)
	@mkdir -p $$(dir $$@)
	@echo "bench $(1) $(2) (post-layout)"
	@tclsh bench/$(1).tcl $(subst _, ,$(2)) -netdir $(PEXDIR) -out $$@ > $$@.log 2>&1 || { cat $$@.log; exit 1; }
endef
$(foreach c,$(CORNERS_ALL),$(eval $(call PEX_RULE,read,$(c))))
$(foreach c,$(CORNERS_ALL),$(eval $(call PEX_RULE,ugnm,$(c))))
POST_SHORT := $(foreach c,$(CORNERS_SHORT),$(B)/results/pex/read/$(c).txt) $(B)/results/pex/ugnm/ff_110_1.98.txt

# the whole macro through its pins (bench/macro.tcl): schematic (netlist/) and extracted
# (bench/macropex.tcl: the signed-off layout, flat C extraction with coupling, probe labels)
MACPEX := $(B)/netdir/macropex
$(MACPEX)/rf32x8_2r1w.sp: $(MACGEOM) bench/macropex.tcl signoff/pex.tcl
	tclsh bench/macropex.tcl $(MACPEX)
define MACRO_RULE
$(B)/results/$(1)/macro/$(2).txt: bench/macro.tcl bench/lib.tcl $(3)
	@mkdir -p $$(dir $$@)
	@echo "bench macro $(2) ($(1))"
	@tclsh bench/macro.tcl $(subst _, ,$(2)) -netdir $(4) -out $$@ > $$@.log 2>&1 || { cat $$@.log; exit 1; }
endef
$(foreach c,$(CORNERS_ALL),$(eval $(call MACRO_RULE,sch,$(c),$(NETLISTS),$(ROOT)/netlist)))
$(foreach c,$(CORNERS_ALL),$(eval $(call MACRO_RULE,pex,$(c),$(MACPEX)/rf32x8_2r1w.sp,$(MACPEX))))
MACRO_SHORT := $(foreach c,$(CORNERS_SHORT),$(B)/results/sch/macro/$(c).txt $(B)/results/pex/macro/$(c).txt)
# reports/post_layout_macro.md: column benches (pre-layout), macro schematic, macro extracted, per row and corner
post-macro: $(MACRO_SHORT) bench/report_macro.tcl
	tclsh bench/report_macro.tcl -results $(B)/results -out reports/post_layout_macro.md
# reports/post_layout_energy.md: where the extracted macro's read energy goes, by net class (wire
# capacitance x VDD x rising steps; signoff/wire_energy.py on a transient of bench/macro.tcl -raw)
ENERGY_CORNERS := tt_27_1.80 ff_110_1.98
$(B)/post_energy/%.md: $(MACPEX)/rf32x8_2r1w.sp bench/macro.tcl bench/lib.tcl signoff/wire_energy.py
	@mkdir -p $(dir $@)
	@tclsh bench/macro.tcl $(subst _, ,$*) -netdir $(MACPEX) -raw $(B)/post_energy/$*.raw -out $(B)/post_energy/$*.txt > $(B)/post_energy/$*.log 2>&1 || { tail -5 $(B)/post_energy/$*.log; exit 1; }
	python3 signoff/wire_energy.py $(B)/post_energy/$*.raw $(MACPEX)/rf32x8_2r1w.sp $(word 3,$(subst _, ,$*)) $@ $*
	@rm -f $(B)/post_energy/$*.raw
post-energy: $(foreach c,$(ENERGY_CORNERS),$(B)/post_energy/$(c).md)
	@{ printf '# Post-layout read energy by net class\n\n'; cat $^; } > reports/post_layout_energy.md.tmp && mv reports/post_layout_energy.md.tmp reports/post_layout_energy.md
	@echo "post-energy: reports/post_layout_energy.md"
post-short: $(POST_SHORT)

bench-short: $(SHORT_RESULTS)
sweep: $(ALL_RESULTS)
# the short check (CI): every row at typical and the extreme corners, report in build/
spec-short: bench-short post-short
	tclsh spec/check.tcl -mode short -results $(R) -post $(B)/results/pex -report $(B)/spec_check_short.md
# the full check over the 27 PVT points: reports/spec_check.md
# post-layout column: the extracted macro (bench/macro.tcl) for the read and energy rows at the short
# corners, the extracted LBL slice for UGNM; exits non-zero while any row fails
spec-report: sweep post-short $(MACRO_SHORT)
	tclsh spec/check.tcl -mode full -results $(R) -post $(B)/results/pex -postbenches "read energy ugnm" -postmap "read macro energy macro" -report reports/spec_check.md

spec-table:
	tclsh tests/spec_table.tcl spec/spec.tcl $(SHARED)/brief/customer_brief.md

# ---------------------------------------------------------------- controller (Icarus unit tests only)
rtl-test: preflight
	tclsh tests/t_rtl.tcl

# ---------------------------------------------------------------- co-simulation (issue 7)
# rf_ctrl (Verilator, d_cosim) against the extracted trimmed 16-word macro: proof pattern at tt,
# ss/110/1.62 and ff/-40/1.98 (also the macro's pattern test), malformed pattern files, planted
# predecoder fault (tests/t_cosim.tcl)
cosim: $(W16PEX)/rf16x8_2r1w.sp $(W16DIR)/rf16x8_2r1w.sp
	tclsh tests/t_cosim.tcl

# ---------------------------------------------------------------- hand-over views (issue 8)
lef: $(MACGEOM)
	tclsh views/gen_lef.tcl
# every hand-over view from its sources (the Liberty files from the committed characterisation results;
# `make lib` re-characterises): each generator's test checks the committed files equal its output
views: lef
	tclsh views/gen_views.tcl
	@if ls views/lib/*.char >/dev/null 2>&1; then tclsh views/gen_lib.tcl; else echo "views: no views/lib/*.char yet (make lib)"; fi
	tclsh views/gen_datasheet.tcl
datasheet:
	tclsh views/gen_datasheet.tcl
# Liberty per corner: ngspice characterisation of the extracted macro (views/char.tcl, about 50 CPU-minutes
# per corner), results committed beside the .lib (views/lib/*.char); gen_lib writes the .lib from them
LIB_CORNERS := tt_27_1.80 ss_110_1.62 ff_-40_1.98 ff_110_1.98
lib: $(MACPEX)/rf32x8_2r1w.sp
	@for c in $(LIB_CORNERS); do set -- $$(echo $$c | tr _ ' '); tclsh views/char.tcl $$1 $$2 $$3 -jobs $(CHAR_JOBS) || exit 1; done
	tclsh views/gen_lib.tcl
CHAR_JOBS ?= 4

# ---------------------------------------------------------------- tests
RT    := tclsh $(ROOT)/tests/runtest.tcl $(B)/tests
TESTS := preflight_ok preflight_badpdk preflight_notool refs spec_table spec_faults hand readme rtl bitcell bench_guards plan layout_bitcell layout_lbl16 spec_short faults_circuit faults_brief mc mc_tests cosim views_beh layout_strip layout_drvcol layout_macro views_lef views_datasheet views_lib faults

# The t-* rules that run a sub-make name the build products they share (hand analysis, layouts) as
# prerequisites, so that the top-level make builds each once: two sub-makes must never write the same
# file at the same time (that race broke the hand analysis in CI).
test:
	@rm -rf $(B)/tests; mkdir -p $(B)/tests
	@$(MAKE) --no-print-directory -k $(addprefix t-,$(TESTS)) || true
	@tclsh tests/summary.tcl $(B)/tests $(TESTS)

t-preflight_ok:
	@$(RT) preflight_ok '$(MAKE) --no-print-directory preflight'
t-preflight_badpdk:
	@$(RT) preflight_badpdk 'tclsh tests/t_preflight.tcl badpdk'
t-preflight_notool:
	@$(RT) preflight_notool 'tclsh tests/t_preflight.tcl notool'
t-refs:
	@$(RT) refs '$(MAKE) --no-print-directory refs && for f in $(SHARED)/references/*; do cmp "$$f" "docs/references/$$(basename $$f)" || exit 1; done && test $$(ls docs/references | wc -l) -eq $$(ls $(SHARED)/references | wc -l)'
t-spec_table:
	@$(RT) spec_table 'tclsh tests/spec_table.tcl spec/spec.tcl $(SHARED)/brief/customer_brief.md'
t-spec_faults:
	@$(RT) spec_faults 'tclsh tests/t_spec_faults.tcl'
t-hand:
	@$(RT) hand 'tclsh tests/t_hand.tcl'
t-rtl:
	@$(RT) rtl 'tclsh tests/t_rtl.tcl'
t-bitcell: $(HANDRES) $(LAYGEOM)
	@$(RT) bitcell 'tclsh tests/t_bitcell.tcl'
t-spec_short: $(HANDRES) $(LAYGEOM) $(LBLGEOM) $(MACGEOM)
	@$(RT) spec_short '$(MAKE) --no-print-directory spec-short'
t-bench_guards:
	@$(RT) bench_guards 'tclsh tests/t_bench_guards.tcl'
t-faults_circuit: $(HANDRES) $(LAYGEOM)
	@$(RT) faults_circuit 'tclsh tests/t_faults_circuit.tcl'
t-faults_brief: $(HANDRES) $(LAYGEOM)
	@$(RT) faults_brief 'tclsh tests/t_faults_circuit.tcl -brief -benign "$(BRIEF_BENIGN)"'
t-faults: $(addprefix t-,$(FAULT_TESTS))
	@$(RT) faults 'tclsh tests/t_faults.tcl $(B)/tests'
t-plan: $(HANDRES)
	@$(RT) plan 'tclsh tests/t_plan.tcl'
t-layout_bitcell:
	@$(RT) layout_bitcell 'tclsh tests/t_layout_bitcell.tcl'
t-layout_lbl16:
	@$(RT) layout_lbl16 'tclsh tests/t_layout_lbl16.tcl'
t-mc: $(HANDRES) $(LAYGEOM)
	@$(RT) mc '$(MAKE) --no-print-directory mc'
t-mc_tests: $(HANDRES) $(LAYGEOM)
	@$(RT) mc_tests 'tclsh tests/t_mc.tcl'
t-cosim: $(W16PEX)/rf16x8_2r1w.sp $(W16DIR)/rf16x8_2r1w.sp
	@$(RT) cosim 'tclsh tests/t_cosim.tcl'
t-views_beh:
	@$(RT) views_beh 'tclsh tests/t_views_beh.tcl'
t-layout_strip:
	@$(RT) layout_strip 'tclsh tests/t_layout_strip.tcl'
t-layout_drvcol:
	@$(RT) layout_drvcol 'tclsh tests/t_layout_drvcol.tcl'
t-layout_macro:
	@$(RT) layout_macro 'tclsh tests/t_layout_macro.tcl'
t-views_lef: $(MACGEOM)
	@$(RT) views_lef 'tclsh tests/t_views_lef.tcl'
t-views_datasheet:
	@$(RT) views_datasheet 'tclsh tests/t_views_datasheet.tcl'
t-views_lib:
	@$(RT) views_lib 'tclsh tests/t_views_lib.tcl'
t-readme:
	@$(RT) readme 'tclsh tests/t_readme.tcl'

clean:
	rm -rf $(B)
