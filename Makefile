# eskewsampler build

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_TCL := set top_is_subckt 1; set undo_type memory
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCHEMATICS))

.PHONY: all netlist blocks test whole signoff trim-repeat first-sample trim-settle wake-phases sfdr-sweep trim-codes crossings skew-sensitivity skew-records clean layout core core-netlist core-extracted layout-picture layout-feeds

all: netlist

netlist: $(NETLISTS)

# Make xschem's user folder first: without it, runs that start together can exit with no netlist.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl '$(XSCHEM_TCL)' -o $(@D) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# Whole circuit at typical on the drawn core's extraction: hold error, SFDR and power
whole: netlist core-netlist core-extracted
	signoff sim signoff/eskewsampler.toml whole --corner tt

# Tests, some of which simulate the netlists and the extraction
test: netlist core-netlist core-extracted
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

# Time a trim code change takes to settle and the wander of settled reads, at the corners and at tt process
# with -40 C and 1.08 V (tt_cold) and with 85 C and 1.32 V (tt_hot). RECORDS=1 rewrites the table from kept runs.
trim-settle: netlist
	python3 -m eskewsampler.sweeps trim-settle $(SWEEP_OPTIONS) $(if $(RECORDS),--records)

# Wake-up at four release phases and two clock common modes, ss_cold and ff_hot; RECORDS=1 keeps
# the runs already finished and only rewrites the table
wake-phases: netlist
	python3 -m eskewsampler.sweeps wake-phases $(SWEEP_OPTIONS) $(if $(RECORDS),--records)

# Single-channel SFDR and the H3 terms from 100 to 480 MHz, ss_cold and ff_hot
sfdr-sweep: netlist
	python3 -m eskewsampler.sweeps sfdr-sweep $(SWEEP_OPTIONS) $(if $(RECORDS),--records)

clean:
	rm -rf build

# Block testbenches at typical, one run folder each, for the designer's own checks
BLOCK_BENCHES := $(basename $(notdir $(wildcard benches/blocks/*.sp)))

blocks: netlist $(addprefix block-,$(BLOCK_BENCHES))

# Pass CORNER=ss_cold or CORNER=ff_hot to run a block testbench at that corner instead of tt.
CORNER ?= tt
CORNER_SED_tt :=
CORNER_SED_ss_cold := -e 's/mos_tt/mos_ss/; s/cap_typ/cap_wcs/; s/res_typ/res_wcs/' \
  -e 's/^\.temp 27/.temp -40/; s/^\(\.param v\{0,1\}supply *= *\)1\.2/\11.08/'
CORNER_SED_ff_hot := -e 's/mos_tt/mos_ff/; s/cap_typ/cap_bcs/; s/res_typ/res_bcs/' \
  -e 's/^\.temp 27/.temp 85/; s/^\(\.param v\{0,1\}supply *= *\)1\.2/\11.32/'
BLOCK_DIR = build/blocks/$*$(if $(filter tt,$(CORNER)),,-$(CORNER))

block-%: netlist
	@test -n "$(filter tt ss_cold ff_hot,$(CORNER))" || { echo "unknown corner $(CORNER)"; exit 1; }
	@mkdir -p $(BLOCK_DIR)
	@cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(BLOCK_DIR)/
	sed $(CORNER_SED_$(CORNER)) -e 's|\.\./\.\./\.\./|$(CURDIR)/|' benches/blocks/$*.sp > $(BLOCK_DIR)/bench.sp
	cd $(BLOCK_DIR) && PDK=ihp-sg13g2 ngspice -b bench.sp > run.log 2>&1; \
	  status=$$?; grep -E '^[A-Za-z_0-9]+ *= *[-+0-9.eE]+' run.log; exit $$status

# Drawn core: the Magic script places the kit's PCells and draws the wires
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
# Netlist folders of the core: the leaves from xschem and the SPICE levels (CORE_NETLIST=... CORE_SPICE=... to draw others)
CORE_NETLIST ?= build/netlist
CORE_SPICE ?= spice
CORE_LEAVES := $(CORE_NETLIST)/esk_drv.spice $(CORE_NETLIST)/esk_sf.spice $(CORE_NETLIST)/esk_tdac.spice
CORE_LEVELS := $(CORE_SPICE)/esk_ch.spice $(CORE_SPICE)/esk_pair.spice

layout: build/layout/esk_pair.gds

build/layout/esk_pair.gds: layout/esk_pair.tcl layout/pcell.py $(CORE_LEAVES) $(CORE_LEVELS)
	@mkdir -p $(@D)
	@rm -f $@
	ESK_NETLIST=$(CORE_NETLIST) ESK_SPICE=$(CORE_SPICE) magic -dnull -noconsole -rcfile $(MAGICRC) layout/esk_pair.tcl > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@grep '^layout:' build/layout/magic.log
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

# Schematic of the core for LVS: the leaf netlists and the SPICE levels, without their includes and
# without the estimated wire loads, which the layout draws
core-netlist: build/core/esk_pair.spice

build/core/esk_pair.spice: $(CORE_LEAVES) $(CORE_LEVELS)
	@mkdir -p $(@D)
	for file in $^; do grep -v -e '^\.include' -e ' cparasitic ' $$file; echo; done > $@

# Extracted core with its parallel fingers merged, as the benches simulate it
core-extracted: build/core/esk_pair.merged.spice

build/core/esk_pair.merged.spice: build/layout/esk_pair.gds build/core/esk_pair.spice layout/parallel.py
	signoff extract layout/extract.toml esk_pair
	python3 layout/parallel.py build/extracted/esk_pair.spice $@

core: layout core-netlist core-extracted
	signoff run signoff/core.toml

# Picture of the drawn core for the documents
layout-picture: build/layout/esk_pair.gds
	$(PYTHON_EXE) layout/picture.py build/layout/esk_pair.gds doc/esk_pair_layout.png

# Capacitance of each feed's halves to channels A and B, from a flat extraction of the core cut at its
# entries, then of each channel's P and N halves, from the flat extraction that LVS matches
layout-feeds: build/layout/esk_pair.gds build/core/esk_pair.spice
	$(PYTHON_EXE) layout/feeds.py build/layout/esk_pair.gds build/layout/feeds
	signoff extract layout/extract.toml esk_pair
	python3 layout/halves.py build/extracted/esk_pair.spice

# Trim codes 0, 1, 126 and 127 at both ends of the input swing, at tt, ss_cold and ff_hot
trim-codes: netlist
	@{ echo "Written by make trim-codes from benches/blocks/trim_codes.sp"; \
	  for corner in tt ss_cold ff_hot; do \
	    echo; echo "$$corner"; \
	    $(MAKE) -s block-trim_codes CORNER=$$corner | grep -v '^cd \|^sed ' || exit 1; \
	    grep -E '^side -?1 full scale:' build/blocks/trim_codes$$( [ $$corner = tt ] || echo -$$corner )/run.log; \
	  done; } > doc/results/trim-codes.txt
	@cat doc/results/trim-codes.txt

# Block testbenches once at the crossings of the specification's ranges and at the three corners
crossings: netlist
	python3 -m eskewsampler.crossings > doc/results/crossings.txt
	@cat doc/results/crossings.txt

# Sampling-instant change of one driver cell and its channel for each device's mismatch step, at tt and
# ss_cold, combined with the kit's sigmas into each group's share of the skew
skew-sensitivity: netlist
	$(MAKE) -s block-skew_sensitivity CORNER=tt > /dev/null
	$(MAKE) -s block-skew_sensitivity CORNER=ss_cold > /dev/null
	python3 -m eskewsampler.skew tt=build/blocks/skew_sensitivity/run.log \
	  ss_cold=build/blocks/skew_sensitivity-ss_cold/run.log > doc/results/skew-sensitivity.rst
	@cat doc/results/skew-sensitivity.rst

# Mismatch records of trimmed offset and skew on the drawn core, RECORD=tt (30 samples), ss_cold or ff_hot (8),
# seed 1, a trim bench run with one ngspice thread a sample and RECORD_JOBS samples at once. RECORDS=1 only
# rewrites the table and histograms from the run kept in build/skew-records; SAMPLES=N and SEED=S try others.
RECORD ?= tt
RECORD_JOBS ?= 2

skew-records: $(if $(RECORDS),,netlist core-extracted)
	python3 -m eskewsampler.records $(RECORD) --jobs $(RECORD_JOBS) $(if $(SAMPLES),--samples $(SAMPLES)) \
	  $(if $(SEED),--seed $(SEED)) $(if $(RECORDS),--records)

# Trimmed offset at the ends of supply and temperature: the nominal die and DRIFT_DICE mismatch dice (seeds 1 to
# N) are trimmed at tt, 27 C and 1.2 V, and their codes are held and read at -40 C, 1.08 V and at 85 C, 1.32 V.
# DRIFT_JOBS sets the dice run at once, and RECORDS=1 rewrites the table from the runs kept in build/trim-drift.
.PHONY: trim-drift
DRIFT_DICE ?= 2
DRIFT_JOBS ?= 2

trim-drift: $(if $(RECORDS),,netlist core-extracted)
	python3 -m eskewsampler.drift --dice $(DRIFT_DICE) --jobs $(DRIFT_JOBS) $(if $(RECORDS),--records)
