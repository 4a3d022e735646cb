IVERILOG ?= iverilog
TCLSH ?= tclsh
SIGNOFF ?= signoff
KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk
export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

RTL_SOURCES = rtl/ctrl.sv rtl/ctrl_cosim.sv
CONFIGS = $(wildcard signoff/*.toml)

# drawn cells, each from its own script layout/CELL.py
LAYOUT_CELLS = vm dac
LAYOUT_GDS = $(LAYOUT_CELLS:%=build/gds/%.gds)
LAYOUT_PNG = $(LAYOUT_CELLS:%=doc/%-layout.png)

# lvs netlists: the schematic without its estimated wire loads, which only the
# channel's simulations of the schematic use
LVS_NETLISTS = $(LAYOUT_CELLS:%=build/lvs/%.sp)

# the extractions that the channel simulates: the dac's with its parallel
# fingers folded, the modulator's with its npn13G2 units as drawn
PEX_NETLISTS = build/pex/dac.spice build/pex/vm.spice

.PHONY: all rtl layout layout-png spacing sim check signoff test cal-ripple split-samples crossed clean

all: rtl

rtl: build/rtl/ctrl.vvp

build/rtl/ctrl.vvp: $(RTL_SOURCES)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -s ctrl_cosim -o $@ $(RTL_SOURCES)

layout: $(LAYOUT_GDS) $(LVS_NETLISTS) $(PEX_NETLISTS)

build/lvs/%.sp: cells/%.sp
	mkdir -p $(dir $@)
	grep -v '^cw_' $< > $@

build/pex/dac.spice: build/gds/dac.gds build/lvs/dac.sp layout/merge.tcl layout/extracted.tcl
	mkdir -p $(dir $@)
	$(SIGNOFF) extract signoff/dac.toml dac
	$(TCLSH) layout/merge.tcl build/extracted/dac.spice $@

build/pex/vm.spice: build/gds/vm.gds build/lvs/vm.sp layout/units.tcl layout/extracted.tcl
	mkdir -p $(dir $@)
	$(SIGNOFF) extract signoff/vm.toml vm
	$(TCLSH) layout/units.tcl build/extracted/vm.spice build/gds/vm.units $@

build/gds/%.gds: layout/%.py
	mkdir -p $(dir $@)
	$(KLAYOUT) -zz -rd output=$@ -r $<

# the wide-line space rules, which the kit's deck misses between two wide lines
spacing: $(LAYOUT_GDS)
	@for gds in $(LAYOUT_GDS); do $(KLAYOUT) -b -r layout/spacing.drc -rd gds=$$gds || exit 1; done

# pictures for the documents, in the kit's layer colours
layout-png: $(LAYOUT_PNG)

doc/%-layout.png: build/gds/%.gds layout/png.py
	$(KLAYOUT) -zz -rd gds=$< -rd png=$@ -r layout/png.py

# the whole channel at typical: calibration, then the sixteen states one a clock
sim: rtl layout
	$(SIGNOFF) sim signoff/mekvane.toml cal function --corner tt --samples 0

check:
	$(TCLSH) tests/all.tcl

# every configuration whole; the last line of each run is its verdict
signoff: rtl layout
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  echo "== $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

test: rtl check spacing signoff

# calibration with the 10 mhz ripple at its peaks and at its zero crossings on the holds
cal-ripple: rtl layout
	mkdir -p build
	status=0; pids=""; \
	for phase in 0 90; do \
	  SIGNOFF_RIPPLE_DEG=$$phase $(SIGNOFF) sim signoff/mekvane.toml cal --corner tt --samples 0 -j 1 \
	    --out build/cal-ripple/$$phase > build/cal-ripple-$$phase.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	grep -h "^cal" build/cal-ripple-0.log build/cal-ripple-90.log; exit $$status

# the balance split over twenty mismatch samples at tt, outside ci
split-samples: rtl layout
	mkdir -p build
	$(SIGNOFF) sim corners/samples.toml split --corner tt --samples 20 -j 8 --out build/split-samples

# each block's shortest bench at the crossings of corners/crossed.toml, outside ci;
# a bench that fails does not stop the others, and the target fails at the end
CROSSED_CORNERS = ss_cold_high,ff_hot_low,ff_passives_wcs,ss_passives_bcs
CROSSED_BENCHES = vmgain startup stability budget vce det cmp states trimstep

crossed: rtl layout
	mkdir -p build/crossed
	@status=0; for bench in $(CROSSED_BENCHES); do \
	  echo "== $$bench"; \
	  $(SIGNOFF) sim corners/crossed.toml $$bench --corner $(CROSSED_CORNERS) --samples 0 -j 2 \
	    --out build/crossed/$$bench > build/crossed/$$bench.log 2>&1 || status=1; \
	  cat build/crossed/$$bench.log; \
	done; exit $$status

clean:
	rm -rf build
