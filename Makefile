CELLS := tia ch_core cmfb_ota obuf offset_dac sa_latch bias dc_cancel pd_replica
ifeq ($(PDK_ROOT),)
$(error PDK_ROOT must name the folder that holds the SKY130 kit)
endif
export PDK ?= sky130A
PYTHON ?= python3

XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc
SIM_TCL := set top_is_subckt 1; set undo_type memory
LVS_TCL := set top_is_subckt 1; set lvs_ignore 1; set lvs_netlist 1; set undo_type memory

SIM_NETLISTS := $(CELLS:%=build/sim/%.spice)
LVS_NETLISTS := $(CELLS:%=build/lvs/%.spice)

.PHONY: all netlists rtl cases sim check test signoff clean
all: netlists rtl

netlists: $(SIM_NETLISTS) $(LVS_NETLISTS)

# xschem exits 0 on some failures, so each netlist is checked for its subcircuit
build/sim/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) --tcl '$(SIM_TCL)' -o $(@D) --netlist_filename $(@F) $< >/dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

build/lvs/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) --tcl '$(LVS_TCL)' -o $(@D) --netlist_filename $(@F) $< >/dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

# trim search, compiled for ngspice's d_cosim
rtl: build/rtl/trim_sar.vvp
build/rtl/trim_sar.vvp: rtl/trim_sar.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# PRBS7 photocurrent of the link bench (committed; this checks that it is current)
cases:
	$(PYTHON) tests/cases/make_prbs7.py
	git diff --exit-code -- tests/cases/prbs7_link.spice tests/cases/prbs7_link.json

# whole channel at typical: power-up, trim search and PRBS7
sim: all
	signoff sim signoff/rxfe.toml link --corner tt

test:
	$(PYTHON) -m pytest -q tests

# only SIGNOFF PASS is signed off; OPEN means every failure is on signoff/pending
signoff: all
	@mkdir -p build
	signoff run signoff/rxfe.toml 2>&1 | tee build/signoff.log
	@echo "Pending items (signoff/pending):"; sed 's/^/  /' signoff/pending
	@case "$$(tail -n 1 build/signoff.log)" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) exit 1 ;; esac

check: all cases test signoff

clean:
	rm -rf build
