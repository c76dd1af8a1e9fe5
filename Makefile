# eskewsampler build

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_TCL := set top_is_subckt 1; set undo_type memory
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCHEMATICS))

.PHONY: all netlist blocks test whole signoff trim-repeat first-sample trim-settle wake-phases sfdr-sweep clean

all: netlist

netlist: $(NETLISTS)

# Make xschem's user folder first: without it, runs that start together can exit with no netlist.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl '$(XSCHEM_TCL)' -o $(@D) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# Whole circuit at typical: hold error, SFDR and power
whole: netlist
	signoff sim signoff/eskewsampler.toml whole --corner tt

test:
	python3 -m pytest -q tests

signoff: netlist
	signoff run signoff/eskewsampler.toml

# Two mid-code trim reads of one mismatch sample, which must agree
trim-repeat: netlist
	python3 -m eskewsampler.repeat build/trim-repeat

# Sweeps outside the sign-off, one folder and one ngspice thread a run; each writes its table to doc/results
SWEEP_JOBS ?= 3
SWEEP_OPTIONS = --jobs $(SWEEP_JOBS) $(if $(STOP),--stop $(STOP)) $(if $(ONLY),--only $(ONLY))

# First sample after which the bias moves no held sample by 0.05 mV, at every corner
first-sample: netlist
	python3 -m eskewsampler.sweeps first-sample $(SWEEP_OPTIONS)

# Time a trim code change takes to settle
trim-settle: netlist
	python3 -m eskewsampler.sweeps trim-settle $(SWEEP_OPTIONS)

# Wake-up at four release phases and two clock common modes, ss_cold and ff_hot
wake-phases: netlist
	python3 -m eskewsampler.sweeps wake-phases $(SWEEP_OPTIONS)

# Single-channel SFDR and the H3 terms from 100 to 480 MHz, ss_cold and ff_hot
sfdr-sweep: netlist
	python3 -m eskewsampler.sweeps sfdr-sweep $(SWEEP_OPTIONS)

clean:
	rm -rf build

# Block testbenches at typical, one run folder each, for the designer's own checks
BLOCK_BENCHES := $(basename $(notdir $(wildcard benches/blocks/*.sp)))

blocks: netlist $(addprefix block-,$(BLOCK_BENCHES))

block-%: netlist
	@mkdir -p build/blocks/$*
	@cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/blocks/$*/
	cd build/blocks/$* && PDK=ihp-sg13g2 ngspice -b ../../../benches/blocks/$*.sp > run.log 2>&1; \
	  status=$$?; grep -E '^[A-Za-z_0-9]+ *= *[-+0-9.eE]+' run.log; exit $$status
