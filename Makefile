# ------------------------------------------------------------------------------
# Makefile    build, test and sign off the low-swing link
# ------------------------------------------------------------------------------

PYTHON_BASE ?= $(shell command -v python3.11 || command -v python3)
VENV        := build/venv
PYTHON      := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
export PDK  := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

SIZES    := design/sizes.toml
CELLS    := swing_drv swing_rx swing_link
NETLISTS := $(CELLS:%=cells/%.spice)
DECKS    := benches/prbs.sp benches/hold.sp benches/idle.sp benches/psrr.sp \
            benches/prbs_drawn.sp benches/psrr_drawn.sp
GDS      := $(CELLS:%=build/gds/%.gds)
LAYOUT_LIB := layout/common.py layout/rows.py

.PHONY: all install netlists layout test pi3check drawncheck run signoff clean

all: netlists layout

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

$(VENV)/.installed: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e .
	touch $@

install: $(VENV)/.installed

# ------------------------------------------------------------------------------
# Netlists and decks
# ------------------------------------------------------------------------------

$(NETLISTS) &: $(SIZES) $(wildcard misa_swing/templates/swing_*.j2 misa_swing/templates/drivers/*.j2 misa_swing/templates/receivers/*.j2) misa_swing/netlist.py | install
	$(PYTHON) -m misa_swing.netlist $(SIZES) cells

benches/wire_pi3.sp: $(SIZES) misa_swing/wire.py misa_swing/kit.py | install
	$(PYTHON) -m misa_swing.wire $(SIZES) $@

$(DECKS) &: $(wildcard misa_swing/templates/*.sp.j2) misa_swing/templates/batch.j2 misa_swing/benches.py misa_swing/prbs.py misa_swing/post.py | install
	$(PYTHON) -m misa_swing.benches benches

netlists: $(NETLISTS) benches/wire_pi3.sp $(DECKS)

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

build/gds/%.gds: layout/%.py $(LAYOUT_LIB) $(SIZES) cells/%.spice
	mkdir -p build/gds
	klayout -zz -r layout/$*.py -rd sizes=$(SIZES) -rd netlist=cells/$*.spice -rd out=$@

build/gds/swing_drv.gds: layout/drv_ddc.py
build/gds/swing_rx.gds: layout/rx_inverter.py
build/gds/swing_link.gds: build/gds/swing_drv.gds build/gds/swing_rx.gds

layout: $(GDS)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: install
	$(PYTHON) -m pytest -q

# the drawn wire is the link's wire net less the cells' own, read from
# signoff's extraction
pi3check: netlists layout
	signoff extract signoff/swing_link.toml
	$(PYTHON) -m misa_swing.pi3check benches/wire_pi3.sp build/extracted cells/swing_link.spice

# the drawn wire between the cells' pins, held to length_um and end_um
drawncheck: layout
	$(PYTHON) -m misa_swing.drawn_length build/gds/swing_link.gds $(SIZES)

signoff: netlists layout
	signoff run signoff/swing_link.toml

run: install signoff

clean:
	rm -rf build/gds build/signoff
