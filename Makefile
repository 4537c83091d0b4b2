# SRX front end: the OOK demo at typical, and the project's checks
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CORNER ?= tt

.PHONY: all demo test unit signoff deps clean layout

all: demo

deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

demo: deps
	$(PYTHON) benches/ook.py $(CORNER)

unit: deps
	$(PYTHON) -m pytest -q tests

# both configurations run, even when the first one fails
signoff:
	status=0; for config in signoff/srx_core.toml signoff/srx.toml; do signoff run $$config || status=1; done; exit $$status

test: unit signoff

# srx_core's GDS, from the kit's PCells (needs the klayout module)
layout:
	$(PYTHON_EXE) layout/srx_core.py

clean:
	rm -rf build
