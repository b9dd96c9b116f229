# Aitenna build and checks

CELLS := aitenna_bias aitenna_cg aitenna_cs aitenna_buffer aitenna_squarer aitenna_core aitenna_biasgen
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
MAIN_BENCHES := ac noise power function
PYTHON ?= python3

.PHONY: all netlist layout model bench plots crossings noise-budget iip2-check test check clean

all: netlist bench

# netlist the leaf schematics
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem "$(HOME)/.xschem"
	@echo "netlisting $*"
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile xschem/xschemrc -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# the core netlist carries its leaves, so it follows them
build/xschem/aitenna_core.spice: xschem/aitenna_cg.sch xschem/aitenna_cs.sch xschem/aitenna_buffer.sch \
  xschem/aitenna_squarer.sch xschem/aitenna_cg.sym xschem/aitenna_cs.sym xschem/aitenna_buffer.sym \
  xschem/aitenna_squarer.sym
build/xschem/aitenna_biasgen.spice: xschem/aitenna_bias.sch xschem/aitenna_bias.sym

# draw the core, then the bias, whose script keeps the core's cells; a script that stops early leaves no GDS
DRAWN := aitenna_core:aitenna_core aitenna_bias:aitenna_biasgen

layout:
	@mkdir -p build/layout
	@for pair in $(DRAWN); do \
	  script=$${pair%%:*}; cell=$${pair##*:}; \
	  echo "drawing $$cell from layout/$$script.tcl"; \
	  magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/$$script.tcl < /dev/null || exit 1; \
	  test -s build/layout/$$cell.gds || { echo "layout/$$script.tcl wrote no GDS"; exit 1; }; \
	done

# real-number model in Verilator and Icarus, from the same sources
MODEL_SOURCES := $(wildcard model/*.sv)
MODEL_VERILATOR := build/model/verilator/aitenna_model
MODEL_ICARUS := build/model/aitenna_model.vvp

model: $(MODEL_VERILATOR) $(MODEL_ICARUS)

# Verilator keeps the old binary when the generated C++ is unchanged, so touch it to mark it current
$(MODEL_VERILATOR): $(MODEL_SOURCES)
	@mkdir -p $(@D)
	verilator --binary -j 1 --timescale 1ns/1ps --top-module aitenna_model_bench -Mdir $(@D) -o $(@F) $(MODEL_SOURCES)
	@touch $@

$(MODEL_ICARUS): $(MODEL_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -s aitenna_model_bench -o $@ $(MODEL_SOURCES)

# main benches at the typical corner, each run once, then the table of the specification's rows at tt
bench: netlist layout
	@for bench in $(MAIN_BENCHES); do \
	  echo "bench $$bench at tt"; \
	  signoff sim benches/main.toml $$bench --corner tt || exit 1; \
	done
	@head -n 2 build/signoff/main.sim.ac/spec/table.md
	@for bench in $(MAIN_BENCHES); do tail -n +3 build/signoff/main.sim.$$bench/spec/table.md; done

# datasheet curves at tt
plots: netlist layout model
	signoff sim signoff/aitenna.toml ac --corner tt
	signoff sim signoff/aitenna.toml noise --corner tt
	signoff sim signoff/aitenna.toml model --corner tt
	$(PYTHON) doc/plot_curves.py
	$(PYTHON) doc/plot_model.py

# transistor two-tone IIP2 of the whole circuit at both tone pairs against the model's at tt, outside CI
iip2-check: netlist layout model
	signoff sim benches/iip2_check.toml iip2 --corner tt
	signoff sim benches/iip2_check.toml iip2_fm --corner tt
	signoff sim benches/iip2_check.toml model_iip2 --corner tt --samples 0

# shortest benches at the crossing corners, outside CI; a miss is printed, not fatal
CROSSINGS := ff_hot_low ff_hot_high ss_cold_high ff_cold_high tt_high tt_low
crossings: netlist layout
	@for corner in $(CROSSINGS); do \
	  for bench in ac noise bias_loop startup; do \
	    signoff sim benches/crossings.toml $$bench --corner $$corner > build/crossing.log || echo "missed or failed:"; \
	    head -n 1 build/crossing.log; \
	  done; \
	done

# excess noise factor by block at 500 MHz and 1 GHz, outside CI
NOISE_BUDGET_CORNERS := tt ss_hot_lowres
NOISE_BUDGET_SPOTS := 500e6 1e9

# finger gate resistance of all CS and of all CG units, estimated from the drawn units (Core layout, Gate resistance)
NOISE_BUDGET_RG_CS := 1.5
NOISE_BUDGET_RG_CG := 6.3
NOISE_BUDGET_GATE := build/noise_budget/gate
NOISE_BUDGET_LEAVES := $(patsubst %,$(NOISE_BUDGET_GATE)/%.spice,aitenna_bias aitenna_cg aitenna_cs aitenna_buffer aitenna_squarer)

# move the gates on net $(1) onto a piece of it (NET__fingers) behind one ideal resistor of $(2) ohm
define noise_budget_gate
	@mkdir -p $(@D)
	sed -E -e 's/^(XM[0-9]+ [^ ]+ )$(1) /\1$(1)__fingers /' -e '/^\.ends/i Rgate $(1) $(1)__fingers $(2)' $< > $@.tmp
	@grep -q '^XM[0-9]* [^ ]* $(1)__fingers ' $@.tmp || { echo "no gate on $(1) in $<"; exit 1; }
	@test "$$(grep -c '^Rgate ' $@.tmp)" = 1 || { echo "$< must hold exactly one .ends"; exit 1; }
	@mv $@.tmp $@
endef

$(NOISE_BUDGET_GATE)/aitenna_cs.spice: build/xschem/aitenna_cs.spice Makefile
	$(call noise_budget_gate,gcs,$(NOISE_BUDGET_RG_CS))

$(NOISE_BUDGET_GATE)/aitenna_cg.spice: build/xschem/aitenna_cg.spice Makefile
	$(call noise_budget_gate,vg_cg,$(NOISE_BUDGET_RG_CG))

$(NOISE_BUDGET_GATE)/%.spice: build/xschem/%.spice
	@mkdir -p $(@D)
	cp $< $@

# form of each configuration, as its table headings name it
NOISE_BUDGET_FORM_noise_budget := schematic leaves
NOISE_BUDGET_FORM_noise_budget_gate := schematic leaves with $(NOISE_BUDGET_RG_CS) ohm in series with the CS gates and $(NOISE_BUDGET_RG_CG) ohm with the CG gates
NOISE_BUDGET_FORM_noise_budget_extracted := whole circuit with the extracted core and bias and their wiring by net

# simulate one noise-budget configuration at the corner of the loop and print a table a frequency, headed by corner, form and frequency
noise_budget_run = echo "running benches/$(1).toml at $$corner"; \
  signoff sim benches/$(1).toml noise_budget --corner $$corner > build/noise_budget/$(1).log 2>&1 \
  || { cat build/noise_budget/$(1).log; exit 1; }; \
  sed -n -e 's/^F - 1 by block at /noise budget at '"$$corner"', $(NOISE_BUDGET_FORM_$(1)), /p' -e '/^|/p' -e '/^no rule/p' \
    build/signoff/$(1).sim.noise_budget/spec/noise_budget/$$corner/post.log > build/noise_budget/$(1).tables; \
  test "$$(grep -c '^noise budget at ' build/noise_budget/$(1).tables)" = $(words $(NOISE_BUDGET_SPOTS)) \
  || { cat build/noise_budget/$(1).log; echo "benches/$(1).toml printed no table at some of $(NOISE_BUDGET_SPOTS) Hz"; exit 1; }; \
  cat build/noise_budget/$(1).tables;

noise-budget: netlist layout $(NOISE_BUDGET_LEAVES)
	@test -s build/layout/aitenna_core.mag || { echo "no drawn core in build/layout (make layout)"; exit 1; }
	@for corner in $(NOISE_BUDGET_CORNERS); do \
	  $(call noise_budget_run,noise_budget) \
	  echo "The gate resistances are estimates from the drawn geometry. Their ideal resistors exist only in the simulation copy of the leaf netlists in $(NOISE_BUDGET_GATE)."; \
	  $(call noise_budget_run,noise_budget_gate) \
	  $(PYTHON) -m measure.noise_budget --label "gate resistance" --spot $(NOISE_BUDGET_SPOTS) --compare \
	    build/signoff/noise_budget.sim.noise_budget/spec/noise_budget/$$corner/post.log \
	    build/signoff/noise_budget_gate.sim.noise_budget/spec/noise_budget/$$corner/post.log \
	    > build/noise_budget/gate_resistance.tables || exit 1; \
	  sed -e 's/^\(F - 1 with and without .*\) at /\1 at '"$$corner"', /' build/noise_budget/gate_resistance.tables; \
	  $(call noise_budget_run,noise_budget_extracted) \
	done

test:
	$(PYTHON) -m pytest -q tests

# everything from source, then every configuration in full
check: clean netlist layout model test
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
