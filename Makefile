PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
STDCELL_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
STDCELLS := buf_1 buf_2 inv_1 inv_2 dfrtp_1
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
export TMPDIR := /tmp

.PHONY: all netlists rtl stdcells clean
all: netlists rtl stdcells

netlists: $(NETLISTS)

# LEAF NETLISTS
# xschem exits 0 on a broken schematic, so the subcircuit line is checked.
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/xschem/raw $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/xschem/raw $<
	grep -q '^\.subckt $* ' build/xschem/raw/$*.spice
	sed '/^\.end$$/d' build/xschem/raw/$*.spice > $@

# CONTROLLER FOR CO-SIMULATION
rtl: build/rtl/controller.vvp

build/rtl/controller.vvp: $(wildcard rtl/*.sv)
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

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
	signoff sim signoff/channel.toml pulse --corner tt

test:
	python3 -m pytest -q tests

check: all test
	@echo "PENDING (signoff/pending)"
	@cat signoff/pending
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; signoff run $$config || exit 1; \
	done

# SCHEMATICS WRITTEN FROM DEVICE LISTS
.PHONY: schematics
schematics:
	for list in xschem/lists/*.list; do \
	  name=$$(basename $$list .list); \
	  python3 scripts/xschem_from_list.py $$list xschem/$$name.sch xschem/$$name.sym; \
	done
	python3 scripts/controller_wrapper.py spice/controller.spice
	for script in gen_sink gen_mirror gen_benches; do python3 scripts/core/$$script.py . >/dev/null; done
