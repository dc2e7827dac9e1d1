# PureBandFront: tables, benches and sign-off
CONFIG := signoff/purebandfront.toml
CORNERS := tt ss_hot ff_cold ss_cold

# The post scripts that signoff runs call python3, so the project's venv goes first on PATH.
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: typ tables lna-sweep corners mismatch test signoff clean

$(PYTHON):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest

# whole chain at the typical corner, with its results table
typ: $(PYTHON)
	signoff sim $(CONFIG) chain --corner tt

tables: $(PYTHON)
	$(PYTHON) -m purebandfront.tables tables build/tables

lna-sweep: $(PYTHON)
	$(PYTHON) -m purebandfront.lna_sweep tables/lna_width_sweep.csv build/lna_sweep

corners: $(PYTHON)
	for corner in $(CORNERS); do \
	  for bench in chain lna bias; do \
	    signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; \
	  done; \
	done

mismatch: $(PYTHON)
	for corner in tt ss_hot; do \
	  signoff sim $(CONFIG) irr --corner $$corner --samples 20 || exit 1; \
	done

test: $(PYTHON)
	$(PYTHON) -m pytest -q tests
	$(MAKE) signoff

signoff: $(PYTHON)
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
