CELLS := pcl_ring_inv pcl_band_bank pcl_fine_array pcl_offset_div pcl_dac6 pcl_ring_supply \
         pcl_div_buf pcl_out_buf pcl_clk_gate pcl_tspc_dff pcl_sample_dff pcl_ref_buf
NETLISTS := $(CELLS:%=build/netlist/%.spice)
PYTHON ?= python3
export SPICE_USERINIT_DIR := $(CURDIR)/build/spiceinit

.PHONY: all netlist spiceinit test loop plots clean model-table

all: loop

-include rtl/rtl.mk

loop: netlist cosim shim spiceinit
	$(PYTHON) benches/loop.py --corner tt

# The lock plot reads the settling run that `make loop` leaves in build/loop/tt.
plots: netlist spiceinit
	$(PYTHON) benches/plots.py --corner tt

# The committed typical table for the logic bench, fitted from the block runs at tt.
model-table: netlist spiceinit shim
	$(PYTHON) benches/model.py --corner tt --table pcl/typical_fit.json

# The OpenROAD flow in build/flow. It writes the loop model's div_clk delays to flow/timing.json, which
# is committed, and draws the routed logic.
.PHONY: flow
flow:
	$(PYTHON) benches/flow.py --folder build/flow --timing flow/timing.json
	$(PYTHON) benches/plots.py --flow-folder build/flow --run "seed 42, make flow in build/flow"

# Range crossings beyond the sign-off corners, outside CI; results in build/crossings/results.md.
.PHONY: crossings
crossings: netlist cosim shim spiceinit
	$(PYTHON) benches/crossings.py

# The tuning bench at ss with the estimated route on each ring node and the capacitors' lower plates,
# outside CI; its log is build/tuning/ss_route/tuning.log.
.PHONY: tuning-route
tuning-route: netlist spiceinit
	@mkdir -p build/tuning/ss_route
	$(PYTHON) benches/tuning.py --corner ss --route --folder build/tuning/ss_route > build/tuning/ss_route/tuning.log 2>&1 \
		|| { cat build/tuning/ss_route/tuning.log; exit 1; }
	@grep -E '^(route |settled ends|least overlap|fmin_ghz|fmax_ghz|overlap|gain_ratio_max|non_rising_points|cpu_s)' \
		build/tuning/ss_route/tuning.log

# SIGN-OFF
# The tests run beside the sign-off and print when they end.
SIGNOFF_JOBS := $(shell nproc)

test: netlist cosim shim spiceinit
	$(PYTHON) -m pytest -q tests > build/pytest.log 2>&1 & tests=$$!; \
	signoff run -j $(SIGNOFF_JOBS) signoff/peptileclock.toml; verdict=$$?; \
	wait $$tests; passed=$$?; \
	echo "== pytest"; cat build/pytest.log; \
	[ $$verdict -eq 0 ] && [ $$passed -eq 0 ]

netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch $(wildcard cells/*.sym cells/devices/*.sym) xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' -o build/netlist -N $*.spice $< >/dev/null
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no .subckt $* into $@"; rm -f $@; exit 1; }

spiceinit: build/spiceinit/.spiceinit

# ngspice expands no variables here, so the kit's path is written in.
build/spiceinit/.spiceinit:
	@mkdir -p $(dir $@)
	printf 'set num_threads=1\nset ng_nomodcheck\nosdi %s/asap7/models/osdi/bsimcmg.osdi\n' "$(PDK_ROOT)" > $@

clean:
	rm -rf build

# One change of the ring's supply to fallback and back at tt, outside CI; its log is build/mode_change/tt.log.
.PHONY: mode-change
mode-change: netlist spiceinit
	@mkdir -p build/mode_change
	$(PYTHON) benches/mode_change.py --corner tt > build/mode_change/tt.log 2>&1 || { cat build/mode_change/tt.log; exit 1; }
	@cat build/mode_change/tt.log
