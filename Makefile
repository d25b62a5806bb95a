# ============================================================================
# Makefile    Build and check the LLA timing channel
# ============================================================================

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON   ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3

LEAVES   := wake bias tia follower disc inject
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Drawn blocks, one Magic script each, and the channel placed from them
BLOCKS   := tia follower bias wake disc inject
LAYOUTS  := $(BLOCKS) channel
GDS      := $(LAYOUTS:%=build/layout/%.gds)

.PHONY: all netlists layout layout-plots test typical drawn-record power-corners offset-300 testpulse-20 calibration crossings model-sweep plots datasheet clean

CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES  := hit jitter power standby wake front model offset loop startup powerdown mode arm noise walk headroom linearity testpulse

all: netlists layout

netlists: $(NETLISTS)

layout: $(GDS)

# ----------------------------------------------------------------------------
# Leaf netlists from the xschem schematics
# ----------------------------------------------------------------------------

# xschem keeps its state under $HOME/.xschem, which CI starts without.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/netlist -N $*.spice $<
	@test -s $@

# ----------------------------------------------------------------------------
# Layouts from the Magic scripts
# ----------------------------------------------------------------------------

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 < /dev/null
	@test -s $@ || { tail -20 build/layout/$*.log; exit 1; }

# The channel reads the built blocks and writes its LEF beside its GDS.
build/layout/channel.gds: $(BLOCKS:%=build/layout/%.gds)
build/layout/channel.lef: build/layout/channel.gds

# The jitter and walk decks for the channel drawn whole, whose extraction is flat: its inner
# nets are probed as xopen_NET, not xopen.NET
DRAWN_DECKS := build/drawn/jitter.sp build/drawn/walk.sp

build/drawn/%.sp: benches/%.sp
	@mkdir -p build/drawn
	sed -e 's/xdut\.xopen\./xdut.xopen_/g' -e 's|^\.include fixture\.spice|.include benches/fixture.spice|' $< > $@

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

# Unit tests and every sign-off configuration whole. Open items are printed first. The unit tests
# and the blocks' configurations run beside the channel's, whose benches keep every core busy,
# and their logs are printed after it; any one that fails fails the target.
BLOCK_CONFIGS := $(filter-out signoff/channel.toml,$(CONFIGS))

test: netlists layout $(DRAWN_DECKS)
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@mkdir -p build/logs
	@jobs=""; \
	$(PYTHON) -m pytest -q tests > build/logs/pytest.log 2>&1 & jobs="$$! pytest"; \
	for config in $(BLOCK_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    signoff run $$config > build/logs/$$name.log 2>&1 & jobs="$$jobs $$! $$name"; \
	done; \
	echo "signoff run signoff/channel.toml"; \
	signoff run signoff/channel.toml; status=$$?; \
	set -- $$jobs; \
	while [ $$# -gt 0 ]; do \
	    if [ $$2 = pytest ]; then echo "pytest"; else echo "signoff run signoff/$$2.toml"; fi; \
	    wait $$1 || status=1; \
	    cat build/logs/$$2.log; \
	    shift 2; \
	done; \
	exit $$status

# Every bench of the channel at the typical corner, with its figures
typical: netlists layout
	signoff sim signoff/channel.toml $(BENCHES) --corner tt

# Supply power and standby at every corner, for the datasheet
power-corners: netlists
	signoff sim signoff/channel.toml power standby --corner tt,ss_cold,ss_hot,ff_hot

# Offset sigma on 300 seeded samples at the worst corner and mode of the 30-sample row
OFFSET_CORNER ?= ff_hot
OFFSET_SPEED  ?= 1
offset-300: netlists layout
	signoff sim signoff/channel.toml offset --corner $(OFFSET_CORNER) --at speed=$(OFFSET_SPEED) \
	    --samples 300 --out build/offset-300

# Test pulse beside a sensor pulse of the same charge at 20 fC, every corner and mode, for the
# datasheet's record of their arrival and width
testpulse-20: netlists layout
	signoff sim signoff/channel.toml testpulse --corner tt,ss_cold,ss_hot,ff_hot --at speed=0,1 --at charge=20 \
	    --out build/testpulse-20

# Spread of the 11 fC arrival over 30 mismatch samples at the worst corner and mode, before and
# after each sample's own test-pulse arrival is taken off
calibration: netlists layout
	signoff sim signoff/calibration/calibration.toml calibration --corner ss_hot --at speed=0 \
	    --out build/calibration

# Each block's shortest bench at the crossings of the ranges, recorded in doc/crossings.rst
CROSSINGS := ff_hot_low,ff_cold,ss_passive_low,ff_passive_high
crossings: netlists layout
	signoff sim signoff/crossings/crossings.toml hit walk loop headroom power startup mode \
	    --corner $(CROSSINGS) --out build/crossings

# The model's jitter and walk from 2 to 40 fC at every corner and mode, beside the hit and jitter
# benches at 8, 11 and 40 fC, and its walk corrected from HIT's width beside the walk bench's,
# written to doc/model_sweep.rst. Rows missed in these runs are printed and recorded there; the
# tables are written from the same runs.
SIGNOFF_CORNERS := tt,ss_cold,ss_hot,ff_hot
model-sweep: netlists layout
	signoff sim signoff/channel.toml model --corner $(SIGNOFF_CORNERS) --out build/model-sweep || true
	signoff sim signoff/channel.toml hit jitter --corner $(SIGNOFF_CORNERS) --at charge=8,11,40 \
	    --out build/model-points || true
	signoff sim signoff/channel.toml walk --corner $(SIGNOFF_CORNERS) --out build/model-walk || true
	$(PYTHON) -m lla.model_sweep build/model-sweep build/model-points build/model-walk doc/model_sweep.rst

# Jitter and walk of the channel drawn whole, every corner and mode, recorded in the README
# beside the figures of the blocks extracted one by one
drawn-record: netlists layout $(DRAWN_DECKS)
	signoff sim signoff/channel_drawn.toml drawn_jitter drawn_walk --corner $(SIGNOFF_CORNERS) --at speed=0,1 \
	    --out build/drawn-record

# Datasheet curves, committed in doc/plots. Rows missed at tt are printed above; the curves are
# drawn from the same runs.
plots: netlists layout
	signoff sim signoff/channel.toml hit jitter --corner tt --at charge=8,11,40 --out build/plots/points || true
	signoff sim signoff/channel.toml loop model wake walk --corner tt --out build/plots/blocks || true
	$(PYTHON) -m lla.plots build/plots doc/plots

# Electrical characteristics of the datasheet, from the last whole run of each configuration
datasheet:
	$(PYTHON) -m lla.datasheet doc/datasheet_rows.rst $(CONFIGS)

# Pictures of the drawn blocks, committed in doc/plots; klayout's module is in PYTHON_EXE
layout-plots: layout
	for cell in $(LAYOUTS); do $(PYTHON_EXE) lla/layout_picture.py build/layout/$$cell.gds doc/plots/$${cell}_layout.png || exit 1; done

clean:
	rm -rf build
