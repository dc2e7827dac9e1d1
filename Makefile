# PureBandFront: tables, benches and sign-off
CONFIG := signoff/purebandfront.toml
CORNERS := tt ss_hot ff_cold ss_cold ff_hot
comma := ,
space := $(subst ,, )
CROSSINGS := ss_cold_1v98,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc,tt_high_rc,tt_low_rc,sf_cold,sf_hot,fs_cold,fs_hot

# The post scripts that signoff runs call python3, so the project's venv goes first on PATH.
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: typ tables lna-sweep corners model crossings mismatch shares readme datasheet datasheet-runs datasheet-doc test signoff layout extracted layout-plot pex clean

$(PYTHON):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest gdstk matplotlib

# whole chain at the typical corner, once, with its results table
typ: $(PYTHON) extracted
	signoff sim $(CONFIG) chain --corner tt --samples 0

tables: $(PYTHON)
	$(PYTHON) -m purebandfront.tables tables build/tables

lna-sweep: $(PYTHON)
	$(PYTHON) -m purebandfront.lna_sweep tables/lna_width_sweep.csv build/lna_sweep

corners: $(PYTHON) extracted
	for corner in $(CORNERS); do \
	  for bench in chain lna bias; do \
	    signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; \
	  done; \
	done

# the front-end model fitted from block runs at the five corners, against one chain transient each
model: $(PYTHON) extracted
	signoff sim $(CONFIG) model --corner $(subst $(space),$(comma),$(CORNERS)) --out build/model

# crossings outside the locked corners, once; the pages record misses too
crossings: $(PYTHON) extracted
	signoff sim benches/crossings.toml bias lna chain vlow --corner $(CROSSINGS) --samples 0 \
	  --out build/crossings; status=$$?; \
	$(PYTHON) -m purebandfront.report crossings build/crossings benches/crossings.toml \
	  doc/crossings.rst || exit 1; \
	signoff sim benches/lo_crossings.toml lo --corner $(CROSSINGS) --out build/lo_crossings \
	  || status=1; \
	$(PYTHON) -m purebandfront.report lo-crossings build/lo_crossings benches/lo_crossings.toml \
	  doc/lo_crossings.rst || exit 1; exit $$status

# 100 draws at ss_hot and ss_cold, 50 at tt, 20 at the cold skew corners; the page records
# the worst draw, the refused draws and the sigmas
mismatch: $(PYTHON) extracted
	signoff sim $(CONFIG) irr --corner tt --samples 50 --out build/mismatch/tt; \
	status=$$?; \
	signoff sim $(CONFIG) irr --corner ss_hot,ss_cold --samples 100 --out build/mismatch/slow \
	  || status=1; \
	signoff sim benches/crossings.toml irr --corner fs_cold,sf_cold --samples 20 \
	  --out build/mismatch/skew || status=1; \
	$(PYTHON) -m purebandfront.mismatch build/mismatch/tt build/mismatch/slow build/mismatch/skew \
	  doc/mismatch.rst || exit 1; \
	exit $$status

# each block's share of the phase and gain errors: draws 1 to 20 of make mismatch at ss_cold,
# run again with one group's MOSFET mismatch off at a time (220 irr runs)
shares: $(PYTHON)
	$(PYTHON) -m purebandfront.shares build/mismatch/slow ss_cold 1 20 doc/shares.rst

# README results table from the last whole run
readme: $(PYTHON)
	$(PYTHON) -m purebandfront.report readme build/signoff/purebandfront $(CONFIG)

# datasheet sweeps: the model bench over temperature and supply at tt, and the LNA and IF curves
datasheet-runs: $(PYTHON) extracted
	signoff sim $(CONFIG) model --corner tt --at temp=-40,25,85,125 --at vdd=1.62,1.8,1.98 \
	  --out build/datasheet/model
	signoff sim benches/datasheet.toml lna_curves if_response --corner tt,ss_hot,ff_cold \
	  --out build/datasheet/curves

# doc/datasheet.rst and its plots from the last whole run and the sweeps; never starts a whole run
datasheet: datasheet-runs
	$(MAKE) datasheet-doc

datasheet-doc: $(PYTHON)
	$(PYTHON) -m purebandfront.datasheet build/signoff/purebandfront build/datasheet doc

test: $(PYTHON)
	$(PYTHON) -m pytest -q tests
	$(MAKE) signoff

signoff: $(PYTHON) extracted
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

# drawn LO core; the plot needs the klayout module, which the venv does not carry
layout: $(PYTHON)
	$(PYTHON) layout/lo_core.py build/gds/lo_core.gds

# Magic's extraction of the drawn core (signoff extract, with its LVS match), and the same
# netlist with each device's parallel fingers as one multiplied device, which the models
# configuration simulates
extracted: layout
	signoff extract signoff/lo_core.toml lo_core
	$(PYTHON) -m purebandfront.fingers build/extracted/lo_core.spice build/merged/lo_core.spice

# the lo bench on Magic's own netlist of the drawn core and on the merged one, side by side
pex: $(PYTHON) extracted
	signoff sim signoff/lo_core.toml lo --out build/pex/magic; status=$$?; \
	signoff sim benches/pex.toml lo --out build/pex/merged || status=1; \
	$(PYTHON) -m purebandfront.report pex build/pex/magic build/pex/merged doc/pex.rst || exit 1; \
	exit $$status

layout-plot: layout
	$${PYTHON_EXE:-python3} layout/plot.py build/gds/lo_core.gds doc/lo_core_layout.png

clean:
	rm -rf build
