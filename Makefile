# sikel-strip build: schematic netlists and the sequencer's Icarus image

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK = ihp-sg13g2
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS = protection preamp shaper postamp discriminator bias
NETLISTS = $(CELLS:%=build/xschem/%.spice)
DRAWN = preamp shaper
# each KLayout run gets its own TMPDIR: the kit's PCell library writes fixed-name files in the temporary
# folder at start-up and deletes them, so two runs at once (two fault copies) can remove each other's
KLAYOUT = mkdir -p build/tmp/$(@F) && TMPDIR=$(CURDIR)/build/tmp/$(@F) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all xschem rtl layout extract pictures special noise-budget crossings mismatch datasheet model-records test pytest signoff channel clean

all: xschem rtl extract

xschem: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(CURDIR)/build/xschem $(notdir $<)
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# the drawn core, from the schematic netlists
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/core.py build/xschem/%.spice
	$(KLAYOUT) -r layout/core.py -rd cell=$*

# Magic's extraction of the drawn cells, with each device's fingers merged so that benches run at schematic speed
extract: $(DRAWN:%=build/extracted/%.merged.spice)

build/extracted/%.merged.spice: build/layout/%.gds layout/merge.py build/xschem/%.spice
	signoff extract signoff/sikel_core.toml $*
	python3 layout/merge.py build/extracted/$*.spice $@ build/xschem/$*.spice

# committed pictures of the drawn cells
pictures: $(DRAWN:%=doc/layout_%.png)

doc/layout_%.png: build/layout/%.gds layout/render.py
	$(KLAYOUT) -r layout/render.py -rd cell=$*

rtl: build/rtl/wakeup_cosim.vvp

# the image that d_cosim loads into ngspice
build/rtl/wakeup_cosim.vvp: rtl/wakeup.sv rtl/wakeup_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# the README's test command
test: all pytest signoff

pytest:
	python3 -m pytest -q tests

# every configuration in signoff/, the channel's and the drawn core's
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status
	@echo "open items:"; cat signoff/pending

# the channel at the typical corner: gain, peaking, ENC and hits
channel: all
	signoff sim signoff/sikel_strip.toml pulse --corner tt
	signoff sim signoff/sikel_strip.toml noise --corner tt
	signoff sim signoff/sikel_strip.toml channel --corner tt

clean:
	rm -rf build

# special cases on the drawn core, recorded in doc/special_cases.md and not judged: all at tt, the overload
# at slow_cold and fast_hot as well
special: all
	signoff sim runs/special.toml leakage overload pd_pulse pd_short trim_change vth_low --corner tt -j 3 --out build/special
	signoff sim runs/special.toml overload --corner slow_cold,fast_hot -j 2 --out build/special_overload

# doc/noise_budget.md from the noise and front_op benches at tt, slow_cold and fast_hot
noise-budget: all
	python3 doc/noise_budget.py

# each block's shortest bench once at the crossings of the specification's ranges, on the drawn core
comma := ,
space := $(subst ,, )
CROSSINGS = slow_cold fast_hot_low slow_cold_bcs fast_hot_wcs
crossings: all
	signoff sim runs/crossings.toml preamp_loop shaper_loop pulse noise channel front_op --corner $(subst $(space),$(comma),$(CROSSINGS)) -j 3 --out build/crossings

# 30 fixed-seed mismatch samples of pulse and channel at tt, on the drawn core; about 40 minutes on 4 cores
mismatch: all
	signoff sim runs/mismatch.toml pulse channel --corner tt --samples 30 -j 4 --out build/mismatch

# the datasheet's plots in doc/, from runs/datasheet.toml at tt, slow_cold and fast_hot
datasheet: all
	python3 doc/datasheet_plots.py

# the model's long records at the three corners, recorded in doc/model_records.md and not judged
model-records: all
	signoff sim signoff/sikel_strip.toml model_records --corner tt,slow_cold,fast_hot -j 2 --out build/model_records
