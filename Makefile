# PureBandFront: tables, benches and sign-off
PYTHON ?= python3
CONFIG := signoff/purebandfront.toml
CORNERS := tt ss_hot ff_cold ss_cold

.PHONY: typ tables lna-sweep corners mismatch test signoff clean

# whole chain at the typical corner, with its results table
typ:
	signoff sim $(CONFIG) chain --corner tt

tables:
	$(PYTHON) -m purebandfront.tables tables build/tables

lna-sweep:
	$(PYTHON) -m purebandfront.lna_sweep tables/lna_width_sweep.csv build/lna_sweep

corners:
	for corner in $(CORNERS); do \
	  for bench in chain lna bias; do \
	    signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; \
	  done; \
	done

mismatch:
	for corner in tt ss_hot; do \
	  signoff sim $(CONFIG) irr --corner $$corner --samples 20 || exit 1; \
	done

test:
	$(PYTHON) -m pytest -q tests
	$(MAKE) signoff

signoff:
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
