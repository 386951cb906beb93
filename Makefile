PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
STDCELL_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
STDCELLS := buf_1 buf_2 inv_1 inv_2 dfrtp_1
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
export TMPDIR := /tmp

.PHONY: all netlists rtl stdcells layout extracted model clean
all: netlists rtl stdcells layout extracted model

netlists: $(NETLISTS)

# LEAF NETLISTS
# xschem exits 0 on a broken schematic, so the subcircuit line is checked. Each file keeps its
# own subcircuit only: the copies of child leaves that xschem appends would go stale.
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/xschem/raw $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/xschem/raw $<
	grep -q '^\.subckt $* ' build/xschem/raw/$*.spice
	awk '/^\.subckt $* / { keep = 1 } keep { print } keep && /^\.ends/ { exit }' \
	  build/xschem/raw/$*.spice > $@

# CORE LAYOUT
# Magic reports a script error or a DRC error only in its log, so the log is checked.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(basename $(notdir $(wildcard layout/*.tcl)))
layout: $(LAYOUTS:%=build/layout/%.mag)

build/layout/%.mag: layout/%.tcl
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< > $*.log 2>&1
	! grep -E '^(ERR|DRC):' build/layout/$*.log
	test -s $@

# EXTRACTED CORES FOR THE CHANNEL RUNS
# signoff extract writes Magic's netlist of a core; the channel runs use it with the units of
# a group merged into one device and the shorted dummies dropped, which keeps every run short.
extracted: $(LAYOUTS:%=build/extracted/%.reduced.spice)

build/extracted/%.reduced.spice: build/layout/%.mag build/xschem/%.spice scripts/merge_parallel.py
	signoff extract signoff/$*.toml $*
	python3 scripts/merge_parallel.py build/extracted/$*.spice > $@

# CONTROLLER FOR CO-SIMULATION
rtl: build/rtl/controller.vvp

build/rtl/controller.vvp: $(wildcard rtl/*.sv)
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

# VERILOG-A MODEL OF DAC, MIRROR AND TRIM
MODELS := $(basename $(notdir $(wildcard model/*.va)))
model: $(MODELS:%=build/model/%.osdi)

build/model/%.osdi: model/%.va
	@mkdir -p build/model
	openvaf $< -o $@

# KIT STANDARD CELLS USED AROUND THE CONTROLLER
stdcells: build/spice/stdcells.spice

build/spice/stdcells.spice: $(STDCELL_SPICE) Makefile
	@mkdir -p build/spice
	awk -v cells="$(STDCELLS)" 'BEGIN { n = split(cells, c, " "); for (i = 1; i <= n; i++) want["sky130_fd_sc_hd__" c[i]] = 1 } \
	  /^\.subckt / { keep = ($$2 in want); if (keep) found++ } keep { print } /^\.ends/ { keep = 0 } \
	  END { if (found != n) exit 1 }' $< > $@

clean:
	rm -rf build

# MAIN JOB AND TESTS
.PHONY: pulse test check
pulse: all
	signoff sim signoff/channel.toml pulse --corner tt --samples 0

test:
	python3 -m pytest -q tests

check: all test
	@echo "PENDING (signoff/pending)"
	@cat signoff/pending
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; signoff run $$config || exit 1; \
	done

# CONTROLLER THROUGH THE STOCK OPENROAD FLOW
.PHONY: flow
flow:
	bash flow/run.sh

# CROSSINGS
# Each block's shortest bench once at the crossings of the specification's ranges. Benches run
# side by side, the corners of one bench one after another (a bench's run folder is shared).
CROSSING_CORNERS := fast_hot_low slow_passive_fast fast_passive_slow
CROSSING_BENCHES := integrator reference comparator level_shifter legs trim dnl headroom stress \
  untrimmed deglitch phase_timer por
.PHONY: crossings
crossings: all
	@mkdir -p build/crossings
	printf '%s\n' $(CROSSING_BENCHES) | xargs -P 4 -I{} sh -c \
	  'for corner in $(CROSSING_CORNERS); do \
	     signoff sim crossings/crossings.toml {} --corner $$corner --samples 0; \
	   done > build/crossings/{}.log 2>&1'
	cat build/crossings/*.log
