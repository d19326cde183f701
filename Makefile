# hacladderweight: 8-bit multiplying M-2M weight cell on IHP SG13G2.
#   make          set up, then run the whole-cell benches at the typical corner and print the table
#   make check    the tests, then `signoff run` whole on each configuration in signoff/
#   make ratio-mc the code-128 ratio over Iin on the 30 mismatch samples (outside CI; recorded)
CONFIG  := signoff/hacladderweight.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := func dc ratio sine ac stab idd mismatch
PYTHON  ?= python3

.PHONY: all setup typ test check ratio-mc clean

all: setup typ

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

typ:
	@for b in $(TYPICAL); do \
	  echo "== $$b (typical)"; \
	  signoff sim $(CONFIG) $$b --corner typ || exit 1; \
	done

test:
	$(PYTHON) -m pytest -q tests

check: test
	@for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  signoff run $$c || exit 1; \
	done

ratio-mc:
	signoff sim $(CONFIG) ratio --corner typ --samples 30 | tee docs/runs/ratio_mc.txt

clean:
	rm -rf build
