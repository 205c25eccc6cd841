# Mostrel: the main job is the closed loop at the typical corner with its lock-transient plot.
SHELL := /bin/bash
VENV := .venv
PY := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export MPLCONFIGDIR := $(CURDIR)/build/mpl
export TMPDIR := /tmp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all loop loop-full logic model-params check unit layout layout-plot signoff pending tables plots clean

all: loop

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# MAIN JOB
# The bench's own log is followed while it runs, since signoff sim prints only at the end. Rows
# still open in signoff/pending make signoff sim exit non-zero, so the job goes on as long as the
# bench itself ran and left its lock transient. The plot goes under build/; the committed plots
# in doc/ change only when the docs move to a new run.
LOOP := build/loop_tt
loop: $(VENV)/ready
	rm -rf $(LOOP) && mkdir -p $(LOOP)
	@echo "== loop bench at tt: power-up, fit, settling and transistor runs, about 20 minutes"
	@signoff sim signoff/mostrel.toml loop --corner tt --out $(LOOP) -j 2 > $(LOOP).log 2>&1 & sim=$$!; \
	  tail --pid=$$sim -n +1 -F $(LOOP)/spec/loop/tt/command.log 2>/dev/null; \
	  wait $$sim && status=0 || status=$$?; \
	  echo "== signoff sim"; cat $(LOOP).log; \
	  test $$status -eq 0 || test -f $(LOOP)/spec/loop/tt/lock_transient.npz
	$(PY) scripts/plot_lock.py $(LOOP)/spec/loop/tt/lock_transient.npz build/lock_transient_tt.png

# FULL TRANSISTOR LOCK
# Hours at tt, so outside CI. It reuses the header and cells that the main job's run wrote.
FULL := build/loop_full
loop-full: loop
	rm -rf $(FULL) && mkdir -p $(FULL)
	set -o pipefail; cd $(CURDIR) && SIGNOFF_DIR=$(CURDIR)/$(FULL) SIGNOFF_CORNER=tt SIGNOFF_VDD=1.2 \
	  SIGNOFF_HEADER=$(CURDIR)/$(LOOP)/spec/loop/tt/header.spice \
	  SIGNOFF_NETLIST=$(CURDIR)/$(LOOP)/spec/loop/tt/cells.spice \
	  SPICE_USERINIT_DIR=$(CURDIR)/$(LOOP)/spice \
	  $(PY) scripts/loop_bench.py --full 2>&1 | tee $(FULL)/figures.txt
	$(PY) scripts/plot_lock.py $(FULL)/lock_transient_full.npz build/lock_transient_full_tt.png

# LOGIC
# The RTL against the model's plant, and the reset test in Icarus.
logic: $(VENV)/ready
	rm -rf build/logic
	signoff sim signoff/mostrel.toml logic --out build/logic

# MODEL PARAMETERS
# The model bench writes the parameters it measured into its run folder, and the logic bench
# loads these files from model/. The bench's rows may stay open, so the copy needs only the file.
# The corners run one after another to keep to two ngspice processes.
MODEL_CORNERS := tt slow fast
model-params: $(VENV)/ready
	@for corner in $(MODEL_CORNERS); do \
	  out=build/model_$$corner; rm -rf $$out; \
	  echo "== model bench at $$corner"; \
	  signoff sim signoff/mostrel.toml model --corner $$corner --out $$out -j 2 || \
	    test -f $$out/spec/model/$$corner/params.toml || exit 1; \
	  cp $$out/spec/model/$$corner/params.toml model/$${corner}_params.toml || exit 1; \
	done

# RING LAYOUT
# The GDS is drawn from the script on every run and never committed. LVS reads the ring's netlist
# without its estimated wire loads (the C elements), which the extraction replaces.
layout: $(VENV)/ready
	$(PY) layout/ring.py build/layout
	awk 'toupper(substr($$1, 1, 1)) != "C"' spice/ring.spice > build/layout/ring.spice

layout-plot: layout
	$(PY) layout/plot_ring.py build/layout/ring.gds doc/ring_layout.png

# TESTS
check: $(VENV)/ready
	$(MAKE) unit
	$(MAKE) signoff
	$(MAKE) pending

unit: $(VENV)/ready
	$(PY) -m pytest -q tests

# The configurations run side by side, since the models run ends on the loop bench's long chain
# while cores stand idle, and each log is printed whole once both have ended.
signoff: $(VENV)/ready layout
	@mkdir -p build; pids=""; for config in $(CONFIGS); do \
	  signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; cat build/$$(basename $$config .toml).signoff.log; \
	done; exit $$status

pending:
	@echo "== signoff/pending: open rows and parts not built yet"
	@grep -v '^\s*\(#\|$$\)' signoff/pending

# GENERATED FILES
tables: $(VENV)/ready
	$(PY) scripts/kit_tables.py

plots: $(VENV)/ready
	$(PY) scripts/plot_tuning.py

clean:
	rm -rf build
