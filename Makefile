# WILO build

SHELL := /bin/bash
PYTHON := .venv/bin/python
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC = TCLLIBPATH=$(CURDIR)/tcl magic -dnull -noconsole -rcfile $(MAGICRC)

LAYOUT_SCRIPTS := $(wildcard layout/wilo_*.tcl)
CELLS := $(basename $(notdir $(LAYOUT_SCRIPTS))) wilo_coil
GDS := $(CELLS:%=build/gds/%.gds)
MODELS := build/models/inductor2.spice build/extracted/wilo_coil.spice build/models/pair_table.tcl \
	build/models/core_sizing.txt build/models/wilo_bank_lumped.spice
PACKAGE := $(wildcard tcl/wilo/*.tcl)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv layouts netlists models benches check check-layout check-rules study-short test signoff kit clean

all: venv layouts netlists models

kit:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set; it must point at the folder that holds ihp-sg13g2" >&2; exit 1; }
	@test -f "$(MAGICRC)" || { echo "no Magic set-up for ihp-sg13g2 under PDK_ROOT ($(PDK_ROOT))" >&2; exit 1; }

# Python environment
venv: .venv/ready

.venv/ready: requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Layouts
layouts: $(GDS)

# Magic writes rhigh and rppd resistors without their nSD and EXTBlock,
# which a KLayout script adds to the GDS before anything reads it.
build/gds/%.gds: layout/%.tcl $(PACKAGE) layout/resistor_layers.py | kit .venv/ready
	@mkdir -p build/gds build/log
	@echo "layout $*"
	@$(MAGIC) $< < /dev/null > build/log/$*.magic.log 2>&1 || { grep -A3 "wilo: error" build/log/$*.magic.log >&2; exit 1; }
	@test -f $@ || { echo "layout $* wrote no GDS" >&2; exit 1; }
	@$(PYTHON) layout/resistor_layers.py $@ > build/log/$*.layers.log 2>&1 || { cat build/log/$*.layers.log >&2; rm -f $@; exit 1; }

# npn13G2 cells from the kit's PCells, which the npn pair generator reads.
# The kit's PCell library writes its preprocessed modules under fixed names
# in the temporary folder, so each klayout run gets a folder of its own and
# parallel runs of make do not remove each other's files.
NPN_DEVICES := $(foreach count,1 2 4,build/gds/npn/wilo_npn13g2_nx$(count).gds)

build/gds/npn/wilo_npn13g2_nx%.gds: layout/npn_devices.py layout/kit_pcells.py | kit
	@mkdir -p build/gds/npn build/log
	@mkdir -p build/tmp/npn_nx$*
	@TMPDIR=build/tmp/npn_nx$* WILO_NPN_NX=$* WILO_OUT=build/gds/npn klayout -b -r layout/npn_devices.py > build/log/npn_nx$*.log 2>&1 || { cat build/log/npn_nx$*.log >&2; exit 1; }
	@test -f $@ || { cat build/log/npn_nx$*.log >&2; echo "layout/npn_devices.py wrote no $@" >&2; exit 1; }

build/gds/wilo_npnpair_s.gds build/gds/wilo_npnpair_m.gds build/gds/wilo_npnpair_l.gds: $(NPN_DEVICES)

# Coil from the kit's inductor2 PCell, with pads and a substrate ring
build/gds/wilo_coil.gds: layout/inductor2.py layout/kit_pcells.py layout/coil.json | kit
	@mkdir -p build/gds build/log
	@echo "layout wilo_coil"
	@mkdir -p build/tmp/coil
	@TMPDIR=build/tmp/coil WILO_COIL=layout/coil.json WILO_OUT=build/gds klayout -b -r layout/inductor2.py > build/log/wilo_coil.log 2>&1 || { cat build/log/wilo_coil.log >&2; exit 1; }
	@test -f $@ || { cat build/log/wilo_coil.log >&2; echo "layout/inductor2.py wrote no $@" >&2; exit 1; }

# Closed-form model of the coil, which the kit does not have, and the
# coil's extraction from it
models: $(MODELS)

build/models/inductor2.spice: models/inductor2.tcl layout/coil.json $(PACKAGE)
	@mkdir -p build/models
	TCLLIBPATH=$(CURDIR)/tcl tclsh models/inductor2.tcl layout/coil.json $@

# The coil's own extraction, from the same model
build/extracted/wilo_coil.spice: models/wilo_coil.tcl layout/coil.json $(PACKAGE)
	@mkdir -p build/extracted
	TCLLIBPATH=$(CURDIR)/tcl tclsh models/wilo_coil.tcl layout/coil.json $@

# Complementary pair table and the core's sizing from it
build/models/pair_table.tcl: models/pair_table.py | kit
	@mkdir -p build/models
	python3 models/pair_table.py $@

build/models/core_sizing.txt: models/sizing.tcl build/models/pair_table.tcl layout/coil.json $(PACKAGE)
	TCLLIBPATH=$(CURDIR)/tcl tclsh models/sizing.tcl layout/coil.json build/models/pair_table.tcl $@

# Lumped view of the extracted bank for transient runs, from the sign-off's
# extraction of the bank and its cells
BANK_CELLS := $(foreach weight,1 2 4 8 16 32,wilo_bank_w$(weight))
BANK_EXTRACTED := build/extracted/wilo_bank.spice $(BANK_CELLS:%=build/extracted/%.spice)

$(BANK_EXTRACTED) &: build/gds/wilo_bank.gds $(BANK_CELLS:%=build/gds/%.gds) build/netlist/exported signoff/oscillator.toml
	signoff extract signoff/oscillator.toml wilo_bank wilo_bank_w1 wilo_bank_w2 wilo_bank_w4 wilo_bank_w8 wilo_bank_w16 wilo_bank_w32

build/models/wilo_bank_lumped.spice: models/bank_view.py $(BANK_EXTRACTED)
	python3 models/bank_view.py build/extracted $@

# Netlists from the schematics
netlists: build/netlist/exported

build/netlist/exported: $(wildcard xschem/*.sch xschem/*.sym) xschem/export.sh | kit
	bash xschem/export.sh build/netlist
	touch $@

# Benches of every configuration
benches: all
	@for config in $(CONFIGS); do signoff run $$config --only spec || exit 1; done

# Matched groups against their guard rings and dummies
check-layout: venv layouts
	$(PYTHON) checks/layout_check.py $(GDS)

# Latch-up distance and wide-line spaces of every built layout
check-rules: venv layouts $(NPN_DEVICES)
	@mkdir -p build/rules
	$(PYTHON) checks/rule_measure.py --json build/rules/rules.json $(GDS) $(NPN_DEVICES)

# Short forms of the tail sweep (four currents at tt) and of the virtual
# damping (one level of four members against the recorded study)
study-short: all
	CORES=2 python3 studies/core/tail_sweep.py --short
	$(PYTHON) studies/virtual_damping/run.py --short --cores 2 --dir build/studies/virtual_damping_short

# Tests and sign-off
test: all
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each printing its log when it ends, so
# that one fills the cores that the other's serial stages leave idle
signoff: all
	@mkdir -p build/log; status=0; pids=""; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    rm -f build/log/signoff-$$name.rc; \
	    ( signoff run $$config -j $$(nproc) > build/log/signoff-$$name.log 2>&1; echo $$? > build/log/signoff-$$name.rc ) & \
	    pids="$$pids $$!"; \
	done; \
	wait $$pids; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    cat build/log/signoff-$$name.log; \
	    test "$$(cat build/log/signoff-$$name.rc 2>/dev/null)" = 0 || status=1; \
	done; \
	exit $$status

# The checks run side by side on the cores that nproc gives, each target's
# output kept together
check: all
	$(MAKE) -j$$(nproc) --output-sync=target test check-layout check-rules study-short signoff

clean:
	rm -rf build
