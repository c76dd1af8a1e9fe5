# eskewsampler build

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_TCL := set top_is_subckt 1; set undo_type memory
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCHEMATICS))

.PHONY: all netlist blocks test whole signoff trim-repeat trim-codes clean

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

# Trim codes 0, 1, 126 and 127 at both ends of the input swing, at tt, ss_cold and ff_hot
trim-codes: netlist
	@{ echo "Written by make trim-codes from benches/blocks/trim_codes.sp"; \
	  for corner in tt ss_cold ff_hot; do \
	    echo; echo "$$corner"; \
	    $(MAKE) -s block-trim_codes CORNER=$$corner | grep -v '^cd \|^sed ' || exit 1; \
	    grep -E '^side -?1 full scale:' build/blocks/trim_codes$$( [ $$corner = tt ] || echo -$$corner )/run.log; \
	  done; } > doc/trim_codes.txt
	@cat doc/trim_codes.txt
