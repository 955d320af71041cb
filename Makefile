# CAYDS: second-order switched-capacitor delta-sigma modulator on SKY130.
#   make run     every bench at tt, misses marked, the table printed
#   make layout  the drawn core's GDS into build/gds
#   make test    pytest of the measurement code, the whole sign-off, the pending list
#   make tables  remake the gm/ID and delay tables from the kit
#   make spectra, linearity  the model's long records in doc/records
#   make plots   the datasheet's plots in doc/
# Both run and test install what they need first (setup).

PYTHON ?= python3
CONFIG := signoff/cayds.toml
CORE := signoff/int1_core.toml
# bench:minutes at tt on one core beside other runs, longest first (the
# order make run starts them in), measured on this 8-core machine on 25
# December 2026 and rounded up
BENCHES_TT := dcmean:15 dcmean_modes:8 overload:8 model:7 flow:4 dcmean_kick:3 startup:3 \
  int1_offset:2 int1_cm:2 int1_step:1 ota2_ac:1 int2_dac:1 dac:1 clkgen:1 clkgen_rst:1 \
  ota1_ac:1 int1_switch:1 switch_ron:1 bias:1 ota1_op:1 ota1_cm:1 ota2_step:1 comp:1 \
  ota1_noise:1 decimator:1
# make run's budget: 1.2 units, a unit being dcmean's own time in the run
RUN_UNITS := 1.2
RUN_JOBS ?= $(shell nproc 2>/dev/null || echo 2)
bench_name = $(firstword $(subst :, ,$(1)))
bench_min = $(lastword $(subst :, ,$(1)))

.PHONY: setup run layout png test pytest signoff pending tables clean \
  model_runs step_runs spectra linearity plots

setup:
	@command -v ngspice >/dev/null || { echo "ngspice is needed (45 or newer)"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff, the project's sign-off tool, is needed"; exit 1; }
	@test -n "$$PDK_ROOT" && test -d "$$PDK_ROOT/sky130A" || { echo "PDK_ROOT must hold sky130A"; exit 1; }
	@$(PYTHON) -c "import numpy, pytest, gdstk, matplotlib" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

# The drawn core (layout/int1.py): GDS of both leaves and the assembly in build/gds
layout: setup
	$(PYTHON) layout/int1.py

# The layout picture in doc/ (needs the klayout Python module)
png: layout
	$(PYTHON) layout/png.py

# Every bench at tt, nominal, side by side on the machine's cores (one
# ngspice a core), the longest first, each bench's rows as it ends; a missed row is
# printed as missed; only a bench whose simulation cannot run fails the target.
# It ends with the benches run, those that could not run, the configuration's
# benches left out, and its time in units of dcmean's (budget RUN_UNITS).
run: layout
	@mkdir -p build/run; rm -f build/run/*.failed build/run/*.ran build/run/*.sec
	@for b in $(BENCHES_TT); do n=$${b%%:*}; m=$${b##*:}; \
	  if [ -f benches/$$n.sp ]; then what=$$(head -n 1 benches/$$n.sp); \
	  else what=$$(grep -A2 "^name = \"$$n\"" $(CONFIG) | sed -n 's/^command = //p'); fi; \
	  echo "== $$n, about $$m min: $$what"; done
	@echo "$(foreach b,$(BENCHES_TT),$(call bench_min,$(b)))" | awk -v j=$(RUN_JOBS) \
	  '{ s = 0; for (i = 1; i <= NF; i++) s += $$i; m = s / j; if ($$1 > m) m = $$1; \
	     printf "== on %d cores, about %d min in all\n\n", j, m + 0.999 }'
	@date +%s > build/run/start
	@$(MAKE) --no-print-directory -j $(RUN_JOBS) --output-sync=target \
	  $(foreach b,$(BENCHES_TT),run-$(call bench_name,$(b)))
	@echo; for b in $(BENCHES_TT); do n=$${b%%:*}; t=build/signoff/cayds.sim.$$n/spec/table.md; \
	  if [ -f $$t ]; then echo "### $$n"; cat $$t; echo; fi; done; \
	list() { (cd build/run && ls *.$$1 2>/dev/null | sed "s/\.$$1$$//" | tr '\n' ' '); }; \
	ran=$$(list ran); fail=$$(list failed); \
	out=$$(sed -n '/^\[\[bench\]\]/{n;s/^name = "\(.*\)"/\1/p}' $(CONFIG) | \
	  while read n; do case " $(foreach b,$(BENCHES_TT),$(call bench_name,$(b))) " in \
	  *" $$n "*) ;; *) printf '%s ' $$n;; esac; done); \
	echo "benches run: $${ran:-none}"; echo "benches that could not run: $${fail:-none}"; \
	echo "benches of $(CONFIG) that make run leaves out: $${out:-none}"; \
	all=$$(( $$(date +%s) - $$(cat build/run/start) )); \
	if [ -f build/run/dcmean.sec ] && [ -f build/run/dcmean.ran ]; then \
	  awk -v a=$$all -v u=$$(cat build/run/dcmean.sec) -v b=$(RUN_UNITS) 'BEGIN { \
	    printf "make run took %.1f min, %.2f units (dcmean %.1f min; budget %.1f units)%s\n", \
	      a / 60, a / u, u / 60, b, (a / u > b ? ": over budget" : "") }'; \
	else echo "make run took $$(( all / 60 )) min; dcmean did not run, so no units"; fi; \
	if [ -n "$$fail" ]; then exit 1; fi

# one bench of make run, on one core, nominal (--samples 0: the mismatch
# rows are make test's); a bench whose every row has samples prints its figures
run-%:
	@s=$$(date +%s); signoff sim $(CONFIG) $* --corner tt -j 1 \
	  --samples 0 --out build/signoff/cayds.sim.$* \
	  > build/run/$*.log 2>&1; \
	sec=$$(( $$(date +%s) - s )); echo $$sec > build/run/$*.sec; \
	echo "== $* ended after $$(( (sec + 30) / 60 )) min"; grep -E '^(row |$* tt: )' build/run/$*.log || true; \
	if grep -q 'not measured' build/run/$*.log || ! grep -q '^$* tt: ' build/run/$*.log; then \
	  echo "$* did not run: see build/run/$*.log"; touch build/run/$*.failed; \
	else touch build/run/$*.ran; fi

pytest: setup
	$(PYTHON) -m pytest -q

# both configurations; signoff run also compares the locked limits with
# their copies (check 'lock')
signoff: layout
	@status=0; signoff run $(CORE) || status=$$?; \
	signoff run $(CONFIG) || status=$$?; exit $$status

pending:
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending

# pytest, then the whole sign-off; the pending list is printed whatever the verdict
test: pytest
	@status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

tables: setup
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/delay.py

# ---- the model's records (model/records.py) and the datasheet's plots (doc/plots.py)
RECORDS ?= build/records

# the blocks fitted afresh at the four corners, on 4 cores, about 3 minutes;
# a corner that fails leaves no blocks.json and becomes a failed row
model_runs: layout
	@mkdir -p $(RECORDS); rm -rf $(RECORDS)/model
	signoff sim $(CONFIG) model --corner tt,ss_cold,ss_hot,ff_cold -j 4 --out $(RECORDS)/model \
	  > $(RECORDS)/model.log 2>&1 || echo "the model failed at a corner: see $(RECORDS)/model.log"

# the first integrator's step on the extracted core at tt and ss_cold, under a minute
step_runs: layout
	@mkdir -p $(RECORDS); rm -rf $(RECORDS)/int1_step
	signoff sim $(CONFIG) int1_step --corner tt,ss_cold -j 2 --out $(RECORDS)/int1_step \
	  > $(RECORDS)/int1_step.log 2>&1 || { echo "int1_step failed: see $(RECORDS)/int1_step.log"; exit 1; }

# 2^20 decisions at -6 dBFS at every corner: doc/records/spectra.csv, .png
spectra: model_runs
	$(PYTHON) -m model.records spectra $(RECORDS)/model

# SNDR against level and the corrected mean against DC input at tt and the
# worst corner: doc/records/linearity.csv, linearity_dc.csv, linearity.png
linearity: model_runs
	$(PYTHON) -m model.records linearity $(RECORDS)/model

# doc/spectrum.png, doc/sndr_level.png (from doc/records/linearity.csv), doc/int1_step.png
plots: linearity step_runs
	$(PYTHON) -m doc.plots $(RECORDS)/model $(RECORDS)/int1_step

clean:
	rm -rf build
