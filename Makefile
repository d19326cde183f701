# hacladderweight: 8-bit multiplying M-2M weight cell on IHP SG13G2.
#   make          set up, then run the whole-cell benches at the typical corner without mismatch
#                 samples and print their figures; a missed row is printed, not fatal
#   make layout   build/gds/hlw_ladder.gds from layout/hlw_ladder.py (the kit's PCell unit, placed and wired)
#   make rules    the project's own rule script (LU.b, wide-line spacing) on the built ladder
#   make check    the tests, the layout and its rules, then `signoff run` whole on each configuration
#   make ratio-mc the code-128 ratio over Iin on the 30 mismatch samples (outside CI; recorded)
#   make datasheet-records  the datasheet's curves (doc/runs/datasheet/) from the last whole run in
#                 build/signoff/hacladderweight (after make check), and the mismatch model's against area
#   make datasheet-plots    the datasheet's PNGs (doc/plots/) from those records
#   make crossings  the shortest benches at the crossings of the ranges (outside CI; recorded):
#                 func (every block at work, start-up), stab (both loops), driver_leak (the driver)
CONFIG  := signoff/hacladderweight.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := func dc ratio sine ac stab idd mismatch
PYTHON  ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
GDS     := build/gds/hlw_ladder.gds

.PHONY: all setup typ test layout rules check ratio-mc crossings datasheet-records datasheet-plots clean

all: setup typ

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

typ: layout
	@failed=""; for b in $(TYPICAL); do \
	  echo "== $$b (typical, nominal: no mismatch samples)"; \
	  signoff sim $(CONFIG) $$b --corner typ --samples 0 --out build/signoff/typ-$$b || failed="$$failed $$b"; \
	done; \
	if [ -n "$$failed" ]; then echo "== benches with a missed row or a failed run at typical:$$failed (their lines above say which; signoff/pending lists the rows still open; only make check signs off)"; fi

test:
	$(PYTHON) -m pytest -q tests

layout: $(GDS)

$(GDS): layout/hlw_ladder.py ip/hlw_ladder.sp
	$(PYTHON) layout/hlw_ladder.py $@

rules: $(GDS)
	$(PYTHON_EXE) layout/rules.py $(GDS)

check: test layout rules
	@failed=""; for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  signoff run $$c || failed="$$failed $$c"; \
	done; \
	if [ -n "$$failed" ]; then echo "== sign-off failed:$$failed"; exit 1; fi

ratio-mc:
	@echo "# make ratio-mc at commit $$(git rev-parse --short HEAD)" > doc/runs/ratio_mc.txt
	signoff sim $(CONFIG) ratio --corner typ --samples 30 --out build/signoff/ratio-mc | tee -a doc/runs/ratio_mc.txt

CROSS   := signoff/crossings/hacladderweight-crossings.toml
XCORNERS := x_ss_cold_hiv x_ff_hot_lov x_ss_hot_lov x_ff_cold_hiv x_ss_cold_rbcs x_ff_hot_rwcs
crossings: layout
	@mkdir -p doc/runs; echo "# make crossings at commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- ip benches hlw signoff || echo " with uncommitted changes")" > doc/runs/crossings.txt; \
	for c in $(XCORNERS); do for b in func stab driver_leak; do \
	  echo "== $$b at $$c" | tee -a doc/runs/crossings.txt; \
	  signoff sim $(CROSS) $$b --corner $$c --samples 0 --out build/signoff/crossings-$$b-$$c 2>&1 | tee -a doc/runs/crossings.txt; \
	done; done

datasheet-records:
	$(PYTHON) -m hlw.datasheet records build/signoff/hacladderweight/spec doc/runs/datasheet "whole run at $$(git rev-parse --short HEAD) (build/signoff/hacladderweight/spec)"
	OMP_NUM_THREADS=1 $(PYTHON) -m hlw.datasheet mismatch-records doc/runs/datasheet

datasheet-plots:
	$(PYTHON) -m hlw.datasheet plots doc/runs/datasheet doc/plots

clean:
	rm -rf build
