# hacladderweight: 8-bit multiplying M-2M weight cell on IHP SG13G2.
#   make          set up, then run the whole-cell benches at the typical corner without mismatch
#                 samples (the mismatch fit with its row's two), side by side, and print their
#                 figures; a missed row is printed, not fatal
#   make layout   build/gds/hlw_ladder.gds from layout/hlw_ladder.py (the kit's PCell unit, placed and wired)
#   make model    build/model/hlw_cell.osdi from model/hlw_cell.va (OpenVAF); the model bench loads it
#   make model-params  model/params_<corner>.sp: the model bench at typ, slow_cold and fast_hot, its
#                 cards with the command and commit on their first line (outside CI; committed)
#   make rules    the project's own rule script (LU.b, wide-line spacing) on the built ladder
#   make check    the tests, the layout and its rules, then `signoff run` whole on each configuration
#   make ratio-mc the code-128 ratio over Iin on the 30 mismatch samples (outside CI; recorded)
#   make datasheet-records  the datasheet's curves (doc/runs/datasheet/) from the last whole run in
#                 build/signoff/hacladderweight (after make check), and the mismatch model's against area
#   make datasheet-plots    the datasheet's PNGs (doc/plots/) from those records
#   make datasheet-figures  the datasheet's user figures (settle, compliance, two_tone, idd, func at
#                 typ, slow_cold, fast_hot; outside CI) into doc/runs/datasheet_figures.txt
#   make crossings  the shortest benches at the crossings of the ranges (outside CI; recorded):
#                 func (every block at work, start-up), stab (both loops), driver_leak (the driver),
#                 sine (THD at code 200 and the 1 MHz amplitude, whose gate drive follows the corner)
#   make model    build/model/hlw_cell.osdi from model/hlw_cell.va (OpenVAF)
#   make two-tone / model-linearity / combiner   the model's records (outside CI; the Verilog-A
#                 model with the card of model/params_typ.sp; doc/runs/<record>.txt)
#   make model-plots  the datasheet's model curves in doc/plots from those records' runs
CONFIG  := signoff/hacladderweight.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := func dc ratio sine ac stab idd mismatch model
PYTHON  ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
GDS     := build/gds/hlw_ladder.gds
OSDI    := build/model/hlw_cell.osdi

.PHONY: all setup typ test layout model rules check ratio-mc crossings datasheet-figures model-params two-tone model-linearity combiner model-plots datasheet-records datasheet-plots clean

all: setup typ

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

typ: layout model
	@mkdir -p build/signoff; for b in $(TYPICAL); do \
	  s=0; [ $$b = mismatch ] && s=2; \
	  ( signoff sim $(CONFIG) $$b --corner typ --samples $$s --out build/signoff/typ-$$b > build/signoff/typ-$$b.log 2>&1; \
	    echo $$? > build/signoff/typ-$$b.rc ) & \
	done; wait; \
	failed=""; for b in $(TYPICAL); do \
	  echo "== $$b (typical, nominal$$( [ $$b = mismatch ] && echo ": its row's 2 mismatch samples, which the fit needs" || echo ": no mismatch samples"))"; \
	  cat build/signoff/typ-$$b.log; \
	  [ "$$(cat build/signoff/typ-$$b.rc)" = 0 ] || failed="$$failed $$b"; \
	done; \
	if [ -n "$$failed" ]; then echo "== benches with a missed row or a failed run at typical:$$failed (their lines above say which; signoff/pending lists the rows still open; only make check signs off)"; fi

test:
	$(PYTHON) -m pytest -q tests

layout: $(GDS)

$(GDS): layout/hlw_ladder.py ip/hlw_ladder.sp
	$(PYTHON) layout/hlw_ladder.py $@

model: $(OSDI)

$(OSDI): model/hlw_cell.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

rules: $(GDS)
	$(PYTHON_EXE) layout/rules.py $(GDS)

check: test layout model rules
	@failed=""; for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  signoff run $$c || failed="$$failed $$c"; \
	done; \
	if [ -n "$$failed" ]; then echo "== sign-off failed:$$failed"; exit 1; fi

ratio-mc:
	@echo "# make ratio-mc at commit $$(git rev-parse --short HEAD)" > doc/runs/ratio_mc.txt
	signoff sim $(CONFIG) ratio --corner typ --samples 30 --out build/signoff/ratio-mc | tee -a doc/runs/ratio_mc.txt

# the commit that a simulation record names, and whether the netlists, benches, posts or
# configurations differed from it; read when the runs start and again when they end
RUNREV   = $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- ip benches hlw signoff || echo " with uncommitted changes")
CROSS   := signoff/crossings/hacladderweight-crossings.toml
XCORNERS := x_ss_cold_hiv x_ff_hot_lov x_ss_hot_lov x_ff_cold_hiv x_ss_cold_rbcs x_ff_hot_rwcs \
            x_ss_hot_hiv x_ff_cold_lov x_tt_cold_lov x_tt_cold_hiv x_tt_hot_lov x_tt_hot_hiv
XBENCHES := func stab driver_leak sine
# runs side by side (each signoff sim may start a run per input current)
CROSS_JOBS ?= 3
crossings: layout
	@mkdir -p doc/runs build/signoff; rm -rf build/signoff/crossings-logs; mkdir -p build/signoff/crossings-logs; \
	rev0="$(RUNREV)"; \
	for c in $(XCORNERS); do for b in $(XBENCHES); do echo "$$b $$c"; done; done | \
	  xargs -P $(CROSS_JOBS) -L 1 sh -c 'signoff sim $(CROSS) $$0 --corner $$1 --samples 0 --out build/signoff/crossings-$$0-$$1 > build/signoff/crossings-logs/$$0-$$1.log 2>&1; true'; \
	rev1="$(RUNREV)"; echo "# make crossings at commit $$rev0$$( [ "$$rev1" = "$$rev0" ] || echo " (at its end: $$rev1)")" > doc/runs/crossings.txt; \
	for c in $(XCORNERS); do for b in $(XBENCHES); do \
	  echo "== $$b at $$c"; cat build/signoff/crossings-logs/$$b-$$c.log; \
	done; done >> doc/runs/crossings.txt; cat doc/runs/crossings.txt

# the datasheet's user figures (settling, glitch, compliance, two-tone IM3, supply current against
# Iin, start-up): the benches side by side, then doc/runs/datasheet_figures.txt, whose '#' lines
# (the definitions) are kept and whose figure lines hlw.runs_record writes again
DS_CORNERS := typ slow_cold fast_hot
DS_JOBS ?= 6
DS      := build/signoff/ds
datasheet-figures: layout
	@rm -rf $(DS); mkdir -p $(DS); rev0="$(RUNREV)"; \
	for c in $(DS_CORNERS); do \
	  for b in settle compliance two_tone; do echo "$$b-$$c $$b --corner $$c"; done; \
	  echo "idd-$$c idd --corner $$c --at iin=2e-7,1e-6,5e-6,1e-5,2e-5"; \
	  if [ $$c = typ ]; then echo "func-$$c func --corner $$c"; else echo "func-$$c func --corner $$c --at iin=1e-5"; fi; \
	done > $(DS).jobs; \
	xargs -P $(DS_JOBS) -L 1 sh -c 'o=$$0; cmd="signoff sim $(CONFIG) $$* --samples 0 -j 1 --out $(DS)/$$o"; echo "$$cmd" > $(DS)/$$o.cmd; $$cmd > $(DS)/$$o.log 2>&1; true' < $(DS).jobs; \
	grep '^#' doc/runs/datasheet_figures.txt > $(DS)/record.txt; \
	rev1="$(RUNREV)"; $(PYTHON) -m hlw.runs_record "$$rev0$$( [ "$$rev1" = "$$rev0" ] || echo " (at its end: $$rev1)")" $$(cut -d' ' -f1 $(DS).jobs | sed 's|^|$(DS)/|') >> $(DS)/record.txt && \
	  mv $(DS)/record.txt doc/runs/datasheet_figures.txt && echo "doc/runs/datasheet_figures.txt written"

# the model bench at each corner; each card gets its command and commit on its first line
MODEL_CORNERS := typ slow_cold fast_hot
MODEL_OUT ?= build/signoff/model-params
model-params: layout model
	@for c in $(MODEL_CORNERS); do \
	  echo "== model at $$c"; \
	  signoff sim $(CONFIG) model --corner $$c --samples 0 --out $(MODEL_OUT)-$$c; \
	  card=$$(find $(MODEL_OUT)-$$c -name hlw_cell_model.sp | head -n 1); \
	  if [ -z "$$card" ]; then echo "== no model card from the run at $$c"; exit 1; fi; \
	  { echo "* generated by: make model-params (signoff sim $(CONFIG) model --corner $$c --samples 0) at commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- ip benches hlw model/hlw_cell.va signoff Makefile || echo " with uncommitted changes")"; \
	    cat "$$card"; } > model/params_$$c.sp; \
	done

REC     := build/records
# the commit that a record names, and whether its sources differed from it
REV      = $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- model benches hlw Makefile || echo " with uncommitted changes")


two-tone: $(OSDI)
	@rm -rf $(REC)/two_tone; mkdir -p $(REC)/two_tone doc/runs
	ngspice -b benches/model_two_tone.sp > $(REC)/two_tone/run.log 2>&1
	OMP_NUM_THREADS=1 $(PYTHON) -m hlw.twotone $(REC)/two_tone > $(REC)/two_tone/figures.txt
	@{ echo "# make two-tone at commit $(REV) (ngspice -b benches/model_two_tone.sp; python3 -m hlw.twotone $(REC)/two_tone)"; \
	  cat $(REC)/two_tone/figures.txt; } > doc/runs/two_tone.txt; cat doc/runs/two_tone.txt

model-linearity: $(OSDI)
	@rm -rf $(REC)/model_linearity; mkdir -p $(REC)/model_linearity doc/runs
	ngspice -b benches/model_linearity.sp > $(REC)/model_linearity/run.log 2>&1
	OMP_NUM_THREADS=1 $(PYTHON) -m hlw.model_linearity $(REC)/model_linearity > $(REC)/model_linearity/figures.txt
	@{ echo "# make model-linearity at commit $(REV) (ngspice -b benches/model_linearity.sp; python3 -m hlw.model_linearity $(REC)/model_linearity)"; \
	  cat $(REC)/model_linearity/figures.txt; } > doc/runs/model_linearity.txt; cat doc/runs/model_linearity.txt

combiner: $(OSDI)
	@rm -rf $(REC)/combiner; mkdir -p $(REC)/combiner doc/runs
	OMP_NUM_THREADS=1 $(PYTHON) -m hlw.combiner search benches/model_combiner.sp $(REC)/combiner/codes.sp
	ngspice -b benches/model_combiner.sp > $(REC)/combiner/run.log 2>&1
	OMP_NUM_THREADS=1 $(PYTHON) -m hlw.combiner post benches/model_combiner.sp $(REC)/combiner > $(REC)/combiner/figures.txt
	@{ echo "# make combiner at commit $(REV) (python3 -m hlw.combiner search benches/model_combiner.sp $(REC)/combiner/codes.sp; ngspice -b benches/model_combiner.sp; python3 -m hlw.combiner post benches/model_combiner.sp $(REC)/combiner)"; \
	  cat $(REC)/combiner/figures.txt; } > doc/runs/combiner.txt; cat doc/runs/combiner.txt

model-plots:
	OMP_NUM_THREADS=1 $(PYTHON) -m hlw.model_plots doc/plots

datasheet-records:
	$(PYTHON) -m hlw.datasheet records build/signoff/hacladderweight/spec doc/runs/datasheet "whole run at $$(git rev-parse --short HEAD) (build/signoff/hacladderweight/spec)"
	OMP_NUM_THREADS=1 $(PYTHON) -m hlw.datasheet mismatch-records doc/runs/datasheet

datasheet-plots:
	$(PYTHON) -m hlw.datasheet plots doc/runs/datasheet doc/plots

clean:
	rm -rf build
