# sikel-strip build: schematic netlists and the sequencer's Icarus image

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK = ihp-sg13g2
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS = protection preamp shaper postamp discriminator bias
NETLISTS = $(CELLS:%=build/xschem/%.spice)

.PHONY: all xschem rtl test pytest signoff channel clean

all: xschem rtl

xschem: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(CURDIR)/build/xschem $(notdir $<)
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

rtl: build/rtl/wakeup_cosim.vvp

# the image that d_cosim loads into ngspice
build/rtl/wakeup_cosim.vvp: rtl/wakeup.sv rtl/wakeup_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# the README's test command
test: all pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: all
	signoff run signoff/sikel_strip.toml
	@echo "open items:"; cat signoff/pending

# the channel at the typical corner: gain, peaking, ENC and hits
channel: all
	signoff sim signoff/sikel_strip.toml pulse --corner tt
	signoff sim signoff/sikel_strip.toml noise --corner tt
	signoff sim signoff/sikel_strip.toml channel --corner tt

clean:
	rm -rf build
