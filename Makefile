# CAYDS: second-order switched-capacitor delta-sigma modulator on SKY130.
#   make run     every bench at tt, misses marked, the table printed
#   make layout  the drawn core's GDS into build/gds
#   make test    pytest of the measurement code, the whole sign-off, the pending list
#   make tables  remake the gm/ID and delay tables from the kit
# Both run and test install what they need first (setup).

PYTHON ?= python3
CONFIG := signoff/cayds.toml
CORE := signoff/int1_core.toml
# bench:minutes at tt on one core, rounded up from runs of 24 December 2026
BENCHES_TT := dcmean:10 ota1_ac:1 int1_step:2 int1_switch:1 int2_dac:1 switch_ron:1 bias:1 ota1_op:1 \
  ota1_cm:1 ota2_ac:1 ota2_step:1 comp:1 clkgen:1 clkgen_rst:3 dac:1 startup:3

.PHONY: setup run layout png test pytest signoff pending tables clean

setup:
	@command -v ngspice >/dev/null || { echo "ngspice is needed (45 or newer)"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff, the project's sign-off tool, is needed"; exit 1; }
	@test -n "$$PDK_ROOT" && test -d "$$PDK_ROOT/sky130A" || { echo "PDK_ROOT must hold sky130A"; exit 1; }
	@$(PYTHON) -c "import numpy, pytest, gdstk" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

# The drawn core (layout/int1.py): GDS of both leaves and the assembly in build/gds
layout: setup
	$(PYTHON) layout/int1.py

# The layout picture in doc/ (needs the klayout Python module)
png: layout
	$(PYTHON) layout/png.py

# Every bench at tt, one after another: a missed row is printed as missed;
# only a bench whose simulation cannot run fails the target.
run: layout
	@mkdir -p build/run; fail=""; \
	for b in $(BENCHES_TT); do n=$${b%%:*}; m=$${b##*:}; \
	  echo "== $$n, about $$m min: $$(head -n 1 benches/$$n.sp)"; \
	  signoff sim $(CONFIG) $$n --corner tt > build/run/$$n.log 2>&1; \
	  grep '^row ' build/run/$$n.log || true; \
	  if grep -q 'not measured' build/run/$$n.log || ! grep -q '^row ' build/run/$$n.log; then \
	    echo "$$n did not run: see build/run/$$n.log"; fail="$$fail $$n"; fi; \
	done; echo; \
	for b in $(BENCHES_TT); do n=$${b%%:*}; t=build/signoff/cayds.sim.$$n/spec/table.md; \
	  if [ -f $$t ]; then echo "### $$n"; cat $$t; echo; fi; done; \
	if [ -n "$$fail" ]; then echo "benches that did not run:$$fail"; exit 1; fi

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

clean:
	rm -rf build
