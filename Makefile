PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CORNER ?= tt

.PHONY: all venv tables cosim loop test unit signoff clean

all: venv cosim

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

tables: venv
	$(PY) tools/devtables.py --corners tt,ss,ff

include rtl/cosim.mk

# transistor loop at one corner, figures and lock-transient plot
loop: venv cosim
	signoff sim signoff/kawa.toml loop --corner $(CORNER)

unit: venv cosim
	$(PY) -m pytest -q tests

signoff: venv cosim
	signoff run signoff/kawa.toml

test: unit signoff

clean:
	rm -rf build
