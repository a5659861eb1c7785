KIT_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KIT_VERILOG := $(addprefix $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/,sg13g2_stdcell.v sg13g2_udp.v)
CONFIGS := $(filter-out %.limits.toml signoff/scratch_%,$(wildcard signoff/*.toml))
PATTERNS := readback access energy leakage
GENERATED := spice/vouchram.sp bench/energy_top.sp spice/array.sp bench/array_preset.sp spice/rowdec.sp bench/readback.pat \
	$(PATTERNS:%=bench/%_stim.sp) $(PATTERNS:%=bench/%.expect)

.PHONY: all build layout layout-png wiring readback test tcltest logic seq-bench seq-reset seq-flow march model-params model-corners signoff crossings mismatch cell-mismatch strike-sweep strike-sweep-transistor plots plots-test results clean

all: readback

build: build/ctrl/ctrl.sp $(GENERATED) build/layout/readpath.mag

build/ctrl/ctrl_mapped.v: rtl/ctrl.sv flow/synth.tcl
	mkdir -p build/ctrl
	TMPDIR=/tmp yosys -q -c flow/synth.tcl

# The transistor benches simulate the flow's final netlist, clock tree included.
build/flow/ctrl_final.v: rtl/ctrl.sv flow/seq_flow.sh flow/config.mk flow/ctrl.sdc $(wildcard flow/*.tcl)
	flow/seq_flow.sh netlist

build/ctrl/ctrl.sp: build/flow/ctrl_final.v scripts/netlist.tcl
	mkdir -p build/ctrl
	tclsh scripts/netlist.tcl -outputs $(word 1,$(KIT_VERILOG)) $< $(KIT_SPICE) $@

spice/vouchram.sp: scripts/gen_top.tcl scripts/generate.tcl
	tclsh scripts/gen_top.tcl $@

bench/energy_top.sp: scripts/gen_top.tcl scripts/generate.tcl
	tclsh scripts/gen_top.tcl -split $@

spice/array.sp: scripts/gen_array.tcl scripts/generate.tcl
	tclsh scripts/gen_array.tcl $@

bench/array_preset.sp: scripts/gen_array.tcl scripts/generate.tcl
	tclsh scripts/gen_array.tcl -preset $@

spice/rowdec.sp: scripts/gen_rowdec.tcl scripts/generate.tcl
	tclsh scripts/gen_rowdec.tcl $@

bench/readback.pat: scripts/patterns.tcl scripts/generate.tcl
	tclsh scripts/patterns.tcl $@

bench/%_stim.sp bench/%.expect: bench/%.pat scripts/stimulus.tcl
	tclsh scripts/stimulus.tcl $< bench/$*_stim.sp bench/$*.expect

layout: build/layout/readpath.mag

build/layout/readpath.mag: layout/readpath.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/readpath.tcl < /dev/null > build/layout/readpath.log 2>&1
	@test -f $@ || { tail -n 5 build/layout/readpath.log; exit 1; }

# wiring capacitance per net of the extracted read path, largest first
wiring: build/layout/readpath.mag
	signoff extract signoff/readpath.toml readpath
	tclsh scripts/wiring.tcl build/extracted/readpath.spice

layout-png: doc/readpath_layout.png

doc/readpath_layout.png: build/layout/readpath.mag layout/png.py
	$(PYTHON_EXE) layout/png.py build/layout/readpath.gds $@

readback: build
	signoff sim signoff/vouchram.toml readback --corner tt_1p20V_27C

test: tcltest logic signoff

tcltest:
	tclsh tests/all.tcl

logic: build/ctrl/ctrl_mapped.v
	iverilog -g2012 -o build/ctrl/ctrl_tb.vvp tests/ctrl_tb.sv rtl/ctrl.sv $(KIT_VERILOG)
	vvp -n build/ctrl/ctrl_tb.vvp
	iverilog -g2012 -o build/ctrl/ctrl_tb_mapped.vvp tests/ctrl_tb.sv build/ctrl/ctrl_mapped.v $(KIT_VERILOG)
	vvp -n build/ctrl/ctrl_tb_mapped.vvp

# benches around the real-number model
CORNER ?= tt_1p20V_27C
PARAMS ?= model/params/$(CORNER).svh

# Icarus skips the ifnone paths of the kit models with a note for each.
# Those notes are dropped and every other message is kept.
COMPILE = iverilog -g2012 -o $(1) $(2) $(KIT_VERILOG) 2> $(1).notes; status=$$?; \
	grep -v 'sorry: ifnone with an edge-sensitive path' $(1).notes >&2; [ $$status -eq 0 ]

model-params:
	mkdir -p build/model
	cmp -s $(PARAMS) build/model/vouchram_params.svh || cp $(PARAMS) build/model/vouchram_params.svh

# The signoff benches exit 0 when a check fails, because signoff judges the
# printed figures. A failed compile, a crash or a missing figure stops make.
seq-bench: model-params
	mkdir -p build/seq
	$(call COMPILE,build/seq/seq_tb.vvp,-I build/model bench/seq_tb.sv model/vouchram.sv rtl/ctrl.sv)
	vvp -n build/seq/seq_tb.vvp > build/seq/seq_tb.txt; status=$$?; cat build/seq/seq_tb.txt; \
	    [ $$status -eq 0 ] && grep -q '^failures = [0-9][0-9]*$$' build/seq/seq_tb.txt && grep -q '^checks = [1-9][0-9]*$$' build/seq/seq_tb.txt

# renamed so that the reset test runs it beside the RTL
build/seq/ctrl_mapped_renamed.v: build/ctrl/ctrl_mapped.v
	mkdir -p build/seq
	sed 's/^module ctrl(/module ctrl_mapped(/' $< > $@.tmp
	grep -q '^module ctrl_mapped(' $@.tmp
	mv $@.tmp $@

seq-reset: build/seq/ctrl_mapped_renamed.v
	$(call COMPILE,build/seq/seq_reset_tb.vvp,bench/seq_reset_tb.sv rtl/ctrl.sv $<)
	vvp -n build/seq/seq_reset_tb.vvp > build/seq/seq_reset_tb.txt; status=$$?; cat build/seq/seq_reset_tb.txt; \
	    [ $$status -eq 0 ] && grep -q '^unknown_outputs = [0-9][0-9]*$$' build/seq/seq_reset_tb.txt && grep -q '^checks = [1-9][0-9]*$$' build/seq/seq_reset_tb.txt

# a March miss fails the target, after every failing address is printed
march: model-params
	mkdir -p build/march
	$(call COMPILE,build/march/march_tb.vvp,-I build/model bench/march_tb.sv model/vouchram.sv rtl/ctrl.sv)
	vvp -n build/march/march_tb.vvp > build/march/$(CORNER).txt; status=$$?; cat build/march/$(CORNER).txt; \
	    [ $$status -eq 0 ] && grep -q '^march_reads = 640$$' build/march/$(CORNER).txt && grep -q '^march_failures = 0$$' build/march/$(CORNER).txt

seq-flow:
	flow/seq_flow.sh

signoff: build
	@echo "signoff/pending:"; cat signoff/pending
	@for config in $(CONFIGS); do \
	    start=$$(date +%s); \
	    signoff run $$config > build/$$(basename $$config .toml).signoff.txt 2>&1; status=$$?; \
	    cat build/$$(basename $$config .toml).signoff.txt; \
	    echo "$$config: $$(tail -n 1 build/$$(basename $$config .toml).signoff.txt) in $$(( $$(date +%s) - start )) s"; \
	    [ $$status -eq 0 ] || exit $$status; \
	done

# runs outside CI, recorded in doc/
CROSSINGS := ss_1p08V_m40C,ff_1p08V_125C,ss_1p08V_125C_bcs,ff_1p32V_m40C_wcs
SWEEP_NODES := n0,n1,n2,n3,xdice_atb,xdice_btb,c1a,c1ak,c1b,c1bk,oeba,oebb,oebq,xc1a_pe,xc1a_pa,xc1a_ne,xc1a_na,xc1b_pe,xc1b_pa,xc1b_ne,xc1b_na,xc2_pe,xc2_pa,xc2_ne,xc2_na,xkq_pe,xkq_pa,xkq_ne,xkq_na,at,af,bt,bf,xsaa_x,xsaa_xb,xsab_x,xsab_xb
JOBS ?= 4

# a missed row here is a result to record, so every run goes on after one
crossings: build
	-signoff sim -j $(JOBS) bench/crossings.toml penalty access --corner $(CROSSINGS) --out build/crossings
	-signoff sim -j $(JOBS) bench/crossings.toml strike --at qstrike=1e-13 --corner $(CROSSINGS) --out build/crossings_strike
	-signoff sim -j $(JOBS) bench/crossings.toml offset --samples 20 --corner $(CROSSINGS) --out build/crossings_offset

MISMATCH_STRIKE_CORNERS ?= tt_1p20V_27C,ss_1p08V_125C,sf_1p08V_m40C

mismatch: build
	signoff sim -j $(JOBS) bench/mismatch.toml penalty --corner tt_1p20V_27C,ss_1p08V_125C --out build/mismatch_penalty
	signoff sim -j $(JOBS) bench/mismatch.toml strike --samples 10 --corner $(MISMATCH_STRIKE_CORNERS) --at qstrike=1e-13 --out build/mismatch_strike

# bit-cell margins at the corners of their rows, nominal and with 100 samples
CELL_CORNERS := fs_1p32V_125C,ff_1p32V_m40C,sf_1p08V_m40C,ss_1p08V_125C

cell-mismatch:
	signoff sim -j $(JOBS) signoff/vouchram.toml cell --samples 0 --corner $(CELL_CORNERS) --out build/cell_nominal
	signoff sim -j $(JOBS) signoff/vouchram.toml cell --samples 100 --out build/cell_mismatch
	grep -v "^read_disturb," build/cell_mismatch/spec/values.csv

strike-sweep-transistor: build
	signoff sim -j $(JOBS) signoff/vouchram.toml strike_sweep --corner tt_1p20V_27C,ss_1p08V_125C --at only=$(SWEEP_NODES) --out build/strike_sweep
	tclsh scripts/strikelog.tcl doc/strike_sweep_table.rst $$(for log in build/strike_sweep/spec/strike_sweep/*/run.log; do \
	    run=$$(basename $$(dirname $$log)); echo "$${run%%_only*}=$$log"; done)

# model bench at every corner, sf and fs included; its parameter files are
# committed under model/params
MODEL_CORNERS := tt_1p20V_27C,ss_1p08V_125C,ff_1p32V_m40C,sf_1p08V_m40C,fs_1p32V_125C

model-corners: build
	-signoff sim -j $(JOBS) signoff/vouchram.toml model --corner $(MODEL_CORNERS) --out build/model_corners
	mkdir -p model/params
	for corner in $$(echo $(MODEL_CORNERS) | tr , ' '); do \
	    cp build/model_corners/spec/model/$$corner/vouchram_params.svh model/params/$$corner.svh || exit 1; \
	done

# strike time swept through a read on the model at tt and ss, with the
# worst strike delay of the transistor strike bench at the same corner
STRIKE_CORNERS := tt_1p20V_27C ss_1p08V_125C
SWEEP := build/strike_sweep_model

strike-sweep: build
	signoff sim -j $(JOBS) signoff/vouchram.toml strike --corner $$(echo $(STRIKE_CORNERS) | tr ' ' ,) --at qstrike=1e-13 --out $(SWEEP)/transistor
	for corner in $(STRIKE_CORNERS); do \
	    delay=$$(tclsh scripts/figure.tcl $$(ls $(SWEEP)/transistor/spec/strike/$$corner*/run.log) strike_delay_ps) || exit 1; \
	    $(MAKE) -s model-params CORNER=$$corner || exit 1; \
	    $(call COMPILE,$(SWEEP)/$$corner.vvp,-I build/model bench/strike_sweep_tb.sv model/vouchram.sv rtl/ctrl.sv) || exit 1; \
	    vvp -n $(SWEEP)/$$corner.vvp +strike_delay_ps=$$delay +table=$(SWEEP)/$$corner.txt > $(SWEEP)/$$corner.log || exit 1; \
	    echo "$$corner: strike_delay_ps = $$delay"; grep ' = ' $(SWEEP)/$$corner.log; \
	    gnuplot -e "table='$(SWEEP)/$$corner.txt'; output='doc/strike_sweep_model_$$corner.png'; \
	        caption=\"model at $$corner, 100 fC, late Q delayed $$(printf %.0f $$delay) ps (transistor strike bench), make strike-sweep\"" \
	        doc/plots/strike_timeline.gp || exit 1; \
	done

# datasheet plots in doc/, and the strike-timeline script run on its test table
PLOTS_CONFIG ?= signoff/vouchram.toml
PLOT_CORNERS := tt_1p20V_27C,ss_1p08V_125C,ff_1p32V_m40C,sf_1p08V_m40C,fs_1p32V_125C
WAVE_CORNERS := tt_1p20V_27C,ss_1p08V_125C
comma := ,
WAVES := 'v(clk)' 'v(xdut.sae)' 'v(xdut.xreadpath0.n0)' 'v(xdut.xreadpath0.n2)' 'v(xdut.xreadpath0.c1a)' 'v(q0)'

plots: build plots-test
	signoff sim -j 2 $(PLOTS_CONFIG) readwave --corner $(WAVE_CORNERS) --out build/plots/readwave
	signoff sim -j 2 signoff/vouchram.toml penalty access --corner $(PLOT_CORNERS) --out build/plots/corners
	@commit=$$(git describe --always --dirty); \
	for corner in $(subst $(comma), ,$(WAVE_CORNERS)); do \
	    run=build/plots/readwave/spec/readwave/$$corner; \
	    fall=$$(tclsh scripts/figure.tcl $$run/run.log tck_q0_fall_ns) || exit 1; \
	    rise=$$(tclsh scripts/figure.tcl $$run/run.log tck_q0_rise_ns) || exit 1; \
	    tclsh scripts/rawdata.tcl $$run/readwave.raw build/plots/read_$$corner.dat $(WAVES) || exit 1; \
	    caption="Read of bit 0 at $$corner: Q falls $$(printf %.2f $$fall) ns and rises $$(printf %.2f $$rise) ns after the CLK rise, CLK 2.0 ns high in 4.4 ns\nsignoff sim of bench/readwave.sp at commit $$commit, read path extracted from its layout"; \
	    gnuplot -e "data='build/plots/read_$$corner.dat'; output='doc/read_$$corner.png'; caption=\"$$caption\"" doc/plots/readwave.gp || exit 1; \
	    echo "doc/read_$$corner.png: $$(printf %.2f $$fall) ns fall, $$(printf %.2f $$rise) ns rise"; \
	done; \
	caption="Hardening penalty and access time at the five corners, Q loaded with 20 fF\nsignoff sim of bench/penalty.sp and bench/access.sp at commit $$commit, read path extracted from its layout"; \
	gnuplot -e "values='build/plots/corners/spec/values.csv'; output='doc/penalty_access_corners.png'; caption=\"$$caption\"" doc/plots/corners.gp
	cat build/plots/corners/spec/values.csv

plots-test:
	mkdir -p build/plots
	gnuplot -e "table='tests/cases/strike_timeline.txt'; output='build/plots/strike_timeline_case.png'" doc/plots/strike_timeline.gp
	@if gnuplot -e "table='tests/cases/strike_timeline_garbled.txt'; output='build/plots/strike_timeline_garbled.png'" doc/plots/strike_timeline.gp 2>/dev/null; then \
	    echo "plots-test: the garbled strike table was plotted"; exit 1; fi
	@echo "plots-test: strike timeline drawn from tests/cases/strike_timeline.txt, garbled table refused"

# results table of a signoff run, named by RUN (RUN="CI run of 4766314")
REPORTS ?= build/signoff/vouchram/report.json build/signoff/readpath/report.json
RUN ?=

results:
	tclsh scripts/results.tcl doc/results.rst "$(RUN)" $(REPORTS)

clean:
	rm -rf build
