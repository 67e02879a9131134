PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CORNER ?= tt

.PHONY: all venv tables line-tables cosim loop test unit signoff clean

all: venv cosim

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	PIP_NO_CACHE_DIR=1 $(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

tables: venv
	$(PY) tools/devtables.py --corners tt,ss,ff

# per-code delay tables of the logic bench (tests/cases/line_table_*.csv)
line-tables: venv
	$(PY) tools/line_tables.py --corners tt,ss,ff

include rtl/cosim.mk

# transistor loop at one corner, figures and lock-transient plot
loop: venv cosim
	signoff sim signoff/kawa.toml loop --corner $(CORNER)
	cp build/signoff/kawa.sim.loop/spec/loop/$(CORNER)/loop/lock.png build/lock_$(CORNER).png
	@echo "lock transient: build/lock_$(CORNER).png"

unit: venv cosim
	$(PY) -m pytest -q tests

signoff: venv cosim
	signoff run signoff/kawa.toml

# unit tests beside the signoff run, which is far longer
test: venv cosim
	$(MAKE) --no-print-directory -j2 unit signoff

clean:
	rm -rf build

# loop model cold start over the reference range at each corner, 0.5 MHz steps
.PHONY: coldlock
coldlock: venv cosim
	for corner in tt ss ff; do \
		$(PY) bench/model.py --corner $$corner --dir build/coldlock/$$corner --sweep 200 250 0.5 || exit 1; \
	done

# the model's fine curve against the line bench's fine sweep of every fine code, at each corner
.PHONY: fine-curve
fine-curve: venv cosim
	for corner in tt ss ff; do \
		$(PY) bench/model.py --corner $$corner --dir build/finecurve/$$corner/model || exit 1; \
		$(PY) tools/fine_curve_check.py --corner $$corner --fit build/finecurve/$$corner/model/fit.json \
			--dir build/finecurve/$$corner/check || exit 1; \
	done
