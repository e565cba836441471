# Huitra build: netlists from xschem, the sequencer's gate netlist, benches and sign-off.

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
BLOCKS := huitra_nmem huitra_namp huitra_pmem huitra_pamp huitra_ncell huitra_pcell huitra_boot huitra_bref huitra_dcell \
  huitra_bias huitra_ls huitra_phases huitra_pdn
NETLISTS := $(BLOCKS:%=build/xschem/%.spice)

.PHONY: all netlists seq layout layout-rules test measure-tests signoff func dcell clean gds layout-check layout-png \
  model-params linearity fft flow
all: netlists seq layout

-include rtl/Makefile.seq
-include flow/Makefile.flow

netlists: $(NETLISTS)

# xschem comments out the top cell's .subckt lines; we restore them so that
# every netlist can be included by a plain deck.
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch)
	@mkdir -p build/xschem/$* $(HOME)/.xschem
	cd xschem && PDK=ihp-sg13g2 XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem \
	  xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o $(CURDIR)/build/xschem/$* $*.sch
	test -s build/xschem/$*/$*.spice
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e 's/^\*+/+/' -e '/^\.end$$/d' \
	  build/xschem/$*/$*.spice > $@

# Tests of the benches' own measurements, then the whole sign-off run
test: all measure-tests layout-rules signoff

measure-tests:
	tclsh tests/test_measure.tcl

# every configuration in signoff/, each in full, all at the same time (each
# writes only under build/signoff/its name); each one's output goes to
# build/logs/signoff-NAME.log, and every log is printed whole once all have
# ended. Fails if any run fails.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: all
	@mkdir -p build/logs
	@pids=(); for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config > build/logs/signoff-$$name.log"; \
	  signoff run $$config > build/logs/signoff-$$name.log 2>&1 & pids+=($$!); \
	done; \
	status=0; i=0; for config in $(CONFIGS); do \
	  if wait $${pids[$$i]}; then rc=0; else rc=$$?; status=1; fi; i=$$((i + 1)); \
	  results+=("$$config: exit $$rc"); \
	done; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "==== signoff run $$config (build/logs/signoff-$$name.log)"; \
	  cat build/logs/signoff-$$name.log; \
	done; \
	printf '%s\n' "$${results[@]}"; \
	exit $$status

# The main job: the macro stores and returns its pattern at typical
func: all
	signoff sim signoff/huitra.toml func --corner tt

# The double cell alone at typical, the bench on which the core is designed
dcell: all
	signoff sim signoff/huitra_dcell.toml dcell --corner tt

# Records of the real-number model, outside CI: the model bench at tt fits
# e0, g and f (its run folder keeps model.params), then the model plays the
# 25 to 75 uA sweep in 0.5 uA steps (linearity) or a 4,096-sample record of
# the THD tone (fft); each prints its figures and verdict, and the plots go
# to doc/ (gnuplot).
MODEL_RUN := build/signoff/huitra.sim.model/spec/model/tt

# signoff sim exits 1 when a row is missed, which model_error is at tt; the
# run folder is emptied first, so a failed fit leaves no model.params
model-params: all
	rm -f $(MODEL_RUN)/model.params
	-signoff sim signoff/huitra.toml model --corner tt
	test -s $(MODEL_RUN)/model.params

linearity: model-params
	tclsh benches/model_records.tcl linearity $(MODEL_RUN)/model.params build/records
	gnuplot -e "records='build/records'; corner='tt'" doc/plots/linearity.gp

fft: model-params
	tclsh benches/model_records.tcl fft $(MODEL_RUN)/model.params build/records

# Layout of the double cell.  Magic draws it with the kit's device
# generators (build/gds/huitra_dcell.gds); signoff/huitra_dcell.toml signs
# it off (drc, lvs, and the dcell bench on its extraction).  It is compared
# with the schematic netlist less its estimated wire loads (cparasitic
# lines), which LVS refuses as ideal elements and which the extraction
# replaces: build/layout/huitra_dcell.spice, made here from the xschem
# netlist.  The macro's own configuration (huitra.toml) still simulates the
# schematic with the wire loads.  layout-check runs the tie-distance rule
# (15 um), the kit's antenna rules, and signoff's drc and lvs alone;
# layout-png draws doc/huitra_dcell_layout.png.
MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

layout: gds build/layout/huitra_dcell.spice

gds: build/gds/huitra_dcell.gds

build/gds/huitra_dcell.gds: layout/huitra_dcell.tcl
	rm -rf build/magic && mkdir -p build/gds build/magic
	rm -f $@
	cd build/magic && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/huitra_dcell.tcl \
	  > huitra_dcell.log 2>&1 < /dev/null
	! grep -E '^error|^Error' build/magic/huitra_dcell.log
	test -s $@

build/layout/huitra_dcell.spice: build/xschem/huitra_dcell.spice
	@mkdir -p build/layout
	grep -v ' cparasitic ' $< > $@

# The layout rules that signoff does not run: substrate and well ties within
# 15 um of every diffusion, and the kit's antenna rules (its KLayout deck,
# antenna part only; the run must say that it found no violation).
layout-rules: layout
	$(PYTHON_EXE) layout/tap_check.py build/gds/huitra_dcell.gds 15
	rm -rf build/layout/antenna && mkdir -p build/layout/antenna
	cd $(KIT)/libs.tech/klayout/tech/drc && python3 run_drc.py --path=$(CURDIR)/build/gds/huitra_dcell.gds \
	  --topcell=huitra_dcell --antenna_only --mp=1 --run_dir=$(CURDIR)/build/layout/antenna \
	  > $(CURDIR)/build/layout/antenna.log 2>&1 || { tail -5 $(CURDIR)/build/layout/antenna.log; exit 1; }
	grep -q 'Check Passed: No DRC violations' build/layout/antenna.log || { tail -5 build/layout/antenna.log; exit 1; }
	@echo "antenna rules (kit deck): no violation"

layout-check: netlists layout-rules
	signoff run signoff/huitra_dcell.toml --only drc
	signoff run signoff/huitra_dcell.toml --only lvs

layout-png: gds
	$(PYTHON_EXE) layout/layout_png.py build/gds/huitra_dcell.gds \
	  $(KIT)/libs.tech/klayout/tech/sg13g2.lyp doc/huitra_dcell_layout.png

clean:
	rm -rf build spec
