#-------------------------------------------------------------------------------
# Makefile    Netlists, cosim library, layouts, tests and records
#-------------------------------------------------------------------------------

PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON     ?= python3
JOBS       ?= $(shell nproc)

CELLS      := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS   := $(CELLS:%=build/xschem/%.spice)
COSIM      := build/cosim/flecam_seq_top.so build/cosim/flecam_seq_model_top.so
CONFIGS    := $(wildcard signoff/*.toml)
CONFIGS    := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup netlists cosim test pytest pulse crossings long-pulse clock-phase power-up \
        electrode-faults logic reset-test flow clean

all: netlists cosim layout

#------------------------------------------------------------------ set-up
# The simulators, xschem, Verilator and signoff come with the machine; a
# missing one stops here rather than in a bench.
setup:
	$(PYTHON) -m pip install -q -r requirements.txt
	@for tool in ngspice xschem verilator iverilog magic klayout signoff; do \
	    command -v $$tool >/dev/null || { echo "setup: $$tool not found"; exit 1; }; \
	done
	@test -d $(PDK_ROOT)/ihp-sg13g2 || { echo "setup: no ihp-sg13g2 under $(PDK_ROOT)"; exit 1; }

#------------------------------------------------------------------ netlists
# xschem keeps the top cell's .subckt lines as comments; they are restored so
# that hand-run decks can include the netlist as it is.
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	    build/xschem/$*.raw.spice > $@
	rm -f build/xschem/$*.raw.spice


#------------------------------------------------------------------ cosim
# vlnggen builds in its working folder and names the library after the first
# .v file, so the top goes first. It exits 0 on a failed build, hence the test.
# The model bench runs an 8-packet pulse on its own top, built the same way.
cosim: $(COSIM)

build/cosim/%.so: rtl/%.v rtl/flecam_seq.sv
	verilator --lint-only -Wall --top-module $* $^
	@mkdir -p build/cosim
	rm -f $@
	cd build/cosim && ngspice vlnggen $(^:%=$(CURDIR)/%)
	test -f $@

#------------------------------------------------------------------ sequencer tests
# Each builds into its own folder from the sources as they are, so that a
# planted fault in a copy of the tree is always rebuilt. Tool output goes to a
# log, and only the figures reach the terminal.
LOGIC_DIR  ?= build/logic
RESET_DIR  ?= build/reset
LOGIC_TB   := tests/logic/sequencer_bench.cpp tests/logic/sequencer_model.cpp

# The port named short matches a C++ keyword; Verilator renames it, so its
# warning is turned off.
logic:
	@rm -rf $(LOGIC_DIR) && mkdir -p $(LOGIC_DIR)
	@verilator --cc --exe --build -j 2 -O2 -Wall -Wno-SYMRSVDWORD --top-module flecam_seq \
	    -CFLAGS "-std=c++20 -O2 -I$(CURDIR)/tests/logic" -Mdir $(LOGIC_DIR)/obj \
	    $(CURDIR)/rtl/flecam_seq.sv $(LOGIC_TB:%=$(CURDIR)/%) -o sequencer_bench \
	    > $(LOGIC_DIR)/build.log 2>&1 || { tail -30 $(LOGIC_DIR)/build.log; exit 1; }
	@$(LOGIC_DIR)/obj/sequencer_bench

reset-test:
	@rm -rf $(RESET_DIR) && mkdir -p $(RESET_DIR)
	@iverilog -g2012 -o $(RESET_DIR)/reset_test.vvp \
	    rtl/flecam_seq_top.v rtl/flecam_seq.sv tests/logic/reset_test.sv
	@vvp -n $(RESET_DIR)/reset_test.vvp

# The stock OpenROAD flow, with its results, logs and objects in build/flow
flow:
	@sh flow/run_flow.sh

#------------------------------------------------------------------ tests
# Every configuration is run whole; signoff's exit status decides. The list of
# open items is printed first, so that every run shows what is not met yet.
test: all
	$(PYTHON) -m pytest -q tests
	@echo "open items (signoff/pending):" && cat signoff/pending
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config -j $(JOBS) || exit 1; \
	done

pytest:
	$(PYTHON) -m pytest -q tests

#------------------------------------------------------------------ main job
pulse: all
	signoff sim signoff/flecam.toml pulse --corner typical --out build/pulse -j $(JOBS)
	$(PYTHON) model/plot_pulse.py build/pulse doc/pulse_typical.png

#------------------------------------------------------------------ recorded runs
# Outside CI. Every run is kept in doc/ as signoff printed it, a bench that
# fails at a corner too. make -j 3 crossings runs three corners side by side.
CROSSINGS  := slow_hot fast_cold fast_hot_low slow_fast_passives fast_slow_passives

crossings: $(CROSSINGS:%=build/crossings/%.txt)
	{ echo "Written by make crossings: signoff sim benches/records.toml with the drawn cells extracted"; \
	  cat $^; } > doc/crossings.txt
	@echo "wrote doc/crossings.txt"

build/crossings/%.txt: all
	@mkdir -p build/crossings
	{ for bench in loop wake standby; do \
	      echo; echo "== $$bench at $*"; \
	      signoff sim benches/records.toml $$bench --corner $* --samples 0 \
	          --out build/crossings/$*-$$bench -j 2 2>&1 || echo "signoff sim exited with $$?"; \
	  done; } > $@

# 64 packets from a precharged electrode stand in for a 4095-packet pulse.
long-pulse: all
	@mkdir -p build
	@{ echo "Written by make long-pulse: signoff sim benches/records.toml with the drawn cells extracted"; \
	   signoff sim benches/records.toml pulse_precharged --corner typical --at rail=1 --samples 0 \
	       --out build/long-pulse -j $(JOBS) 2>&1 || echo "signoff sim exited with $$?"; } > doc/long_pulse.txt
	@echo "wrote doc/long_pulse.txt"

# A shifted clock moves the whole pulse with it, so the packet period is
# stepped instead. Each 1.3 % of electrode resistance delays the terminal PKT
# edge by about 7 ns at rail 1, and six steps spread it over the 50 ns clock.
PHASE_OHMS := 10000,10130,10260,10390,10520,10650

clock-phase: all
	@mkdir -p build
	@{ echo "Written by make clock-phase: signoff sim benches/records.toml with the drawn cells extracted"; \
	   signoff sim benches/records.toml pulse_phase --corner typical --at rail=1 --at r_electrode=$(PHASE_OHMS) \
	       --samples 0 --out build/clock-phase -j 2 2>&1 || echo "signoff sim exited with $$?"; } > doc/clock_phase.txt
	@echo "wrote doc/clock_phase.txt"

# VDDH and VSTIM before VDD, at both ends of the corners and both rails.
power-up: all
	@mkdir -p build
	@{ echo "Written by make power-up: signoff sim benches/records.toml with the drawn cells extracted"; \
	   signoff sim benches/records.toml power_up --corner fast_hot,slow_cold --at rail=0,1 --samples 0 \
	       --out build/power-up -j 2 2>&1 || echo "signoff sim exited with $$?"; } > doc/power_up.txt
	@echo "wrote doc/power_up.txt"

# The shorted electrode, and electrodes of 1 to 10 kOhm with 100 nF at every
# corner, at rail 1, with the over-rate and timeout aborts of the sequencer.
ELECTRODE_OHMS := 1000,2000,3000,4000,5000,6000,7000,8000,9000,10000

electrode-faults: all
	@mkdir -p build
	@{ echo "Written by make electrode-faults: signoff sim benches/records.toml with the drawn cells extracted"; \
	   echo; echo "== electrode_short"; \
	   signoff sim benches/records.toml electrode_short --corner typical,slow_cold,fast_hot --at rail=1 --samples 0 \
	       --out build/electrode-faults/electrode_short -j $(JOBS) 2>&1 || echo "signoff sim exited with $$?"; \
	   echo; echo "== electrode_range"; \
	   signoff sim benches/records.toml electrode_range --corner typical,slow_cold,fast_hot --at rail=1 \
	       --at r_electrode=$(ELECTRODE_OHMS) --samples 0 \
	       --out build/electrode-faults/electrode_range -j $(JOBS) 2>&1 || echo "signoff sim exited with $$?"; \
	 } > doc/electrode_faults.txt
	@echo "wrote doc/electrode_faults.txt"

clean:
	rm -rf build

#------------------------------------------------------------------ layout
# Each cell is one Magic Tcl script, run headless; the .mag files of the
# generated devices and the flat GDS land in build/layout.
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS    := $(basename $(filter-out layout/common.tcl,$(wildcard layout/*.tcl)))
RESISTORS  := sense_resistor clamp flecam_core
GDS        := $(LAYOUTS:layout/%=build/layout/%.gds)

.PHONY: layout layout-png
layout: $(GDS)

build/layout/%.gds: layout/%.tcl layout/common.tcl layout/extblock.py
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > $*.log 2>&1
	test -f $@
	$(if $(filter $*,$(RESISTORS)),klayout -b -r layout/extblock.py -rd gds=$@)

# The core places the leaves' .mag files, which their own scripts write.
build/layout/flecam_core.gds: $(filter-out build/layout/flecam_core.gds,$(GDS))

# The picture in the README, written from the built GDS.
layout-png: build/layout/flecam_core.gds
	klayout -zz -r layout/plot.py -rd gds=$< -rd png=doc/layout_flecam_core.png
