# fuspam build: leaf netlists, channel, harness, checks

PYTHON   := .venv/bin/python
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES   := termination ctle strongarm sr_latch threshold_dac clock_buffer divider thermometer_encoder demux
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists venv test lane bathtub harness
all: venv netlists harness channel frontend

venv: .venv/done

.venv/done: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet -r requirements.txt
	touch $@

netlists: $(NETLISTS)

# xschem comments out the top cell's .subckt lines; the levels above include these files as subcircuits
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem/raw $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(CURDIR)/build/xschem/raw $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/raw/$*.spice > $@

# CHECKS
# Measurement tests first, then the whole sign-off; its verdict is the last line that counts.
test: all
	$(PYTHON) -m pytest -q tests
	tclsh scripts/signoff_all.tcl

# TYPICAL LANE
lane: all
	signoff sim signoff/fuspam.toml lane --corner tt --out build/lane-tt -j 1
	$(PYTHON) model/plot_eye.py build/lane-tt doc/plots/eye_tt.png

# SLOW-CORNER BATHTUB
# The lane's clock phase is swept in 25 ps steps around the model's placement.
bathtub: all
	tclsh scripts/bathtub.tcl slow 25

# TRACKING HARNESS
HARNESS_SOURCES := rtl/fuspam_track.sv tb/harness.sv

harness: build/harness/Vharness

build/harness/Vharness: $(HARNESS_SOURCES)
	@mkdir -p build/harness
	verilator --binary -j 1 --timescale 1ns/1ps --top-module harness -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL \
		-Mdir build/harness -o Vharness $(HARNESS_SOURCES)

# CHANNEL
.PHONY: channel
channel: build/channel/channel.spice

build/channel/channel.spice: channel/make_channel.py channel/channel.toml
	$(PYTHON) channel/make_channel.py channel/channel.toml build/channel

doc/plots/channel_loss.png: channel/make_channel.py channel/channel.toml
	$(PYTHON) channel/make_channel.py channel/channel.toml build/channel --plot $@

# FRONT END BENCH
.PHONY: frontend
frontend: build/frontend/prbs7_driver.spice

build/frontend/prbs7_driver.spice: model/prbs.py
	$(PYTHON) model/prbs.py --out $@ --symbols 56 --delay 1n
