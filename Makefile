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

.PHONY: all netlists rtl flow layout layout-image cases sim crossings check test signoff signoff-core clean
all: netlists rtl layout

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

# trim search through the stock OpenROAD flow, into build/flow
flow:
	bash flow/run.sh

# Cherry-Hooper core, drawn by Magic from the kit's generators
# Magic exits 0 when its script fails, so the GDS is removed first and checked after.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
layout:
	@mkdir -p build/layout
	@rm -f build/layout/ch_core.gds
	$(MAGIC) layout/ch_core.tcl </dev/null >build/layout/magic.log 2>&1
	@test -s build/layout/ch_core.gds || { echo "layout script failed, see build/layout/magic.log"; exit 1; }

layout-image: layout
	$${PYTHON_EXE:-$(PYTHON)} layout/plot_core.py build/layout/ch_core.gds doc/img/ch_core_layout.png

# PRBS7 photocurrent of the link bench (committed; this checks that it is current)
cases:
	$(PYTHON) tests/cases/make_prbs7.py
	git diff --exit-code -- tests/cases/prbs7_link.spice tests/cases/prbs7_link.json

# whole channel at typical: power-up, trim search and PRBS7
sim: all
	signoff sim signoff/rxfe.toml link --corner tt

# each block's shortest bench at the crossings, once and outside CI
crossings: all
	$(PYTHON) benches/crossings.py

test:
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/ is signed off. Only SIGNOFF PASS is signed off;
# OPEN means every failure is on signoff/pending.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: all
	@mkdir -p build
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config 2>&1 | tee build/signoff-$$name.log; \
	  case "$$(tail -n 1 build/signoff-$$name.log)" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	done; \
	echo "Pending items (signoff/pending):"; sed 's/^/  /' signoff/pending; \
	exit $$status

# the drawn core alone: DRC, LVS, extraction, its loop margin and its planted fault
signoff-core: all
	signoff run signoff/ch_core.toml

check: all cases test signoff

clean:
	rm -rf build
