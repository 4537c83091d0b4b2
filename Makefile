# SRX front end: the OOK demo at typical, and the project's checks
PYTHON_EXE ?= /opt/eda/bin/python3
CORNER ?= tt

# the kit's place when the shell names none, as in .ci/run
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

# Every Python step runs in a virtual environment of our own, and signoff's post steps and command benches
# find it first on PATH. Debian's python3 refuses pip installs outside one.
VENV := $(CURDIR)/build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(VENV)/bin:$(PATH)

# drawn blocks and the configurations that sign them off, the front end last
BLOCKS := $(patsubst layout/%.py,%,$(wildcard layout/srx_*.py))
CONFIGS := $(filter-out %.limits.toml signoff/srx.toml,$(wildcard signoff/srx_*.toml)) signoff/srx.toml

.PHONY: all demo test unit signoff deps clean layout extracted antenna pictures crossings datasheet views ber power modes

all: demo

deps: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

demo: deps
	$(PYTHON) -u benches/ook.py $(CORNER)

unit: deps
	$(PYTHON) -m pytest -q tests

# every configuration runs, even when one fails
signoff: deps
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: unit extracted antenna signoff

# the drawn blocks' GDS, from the kit's PCells (needs the klayout module)
layout:
	@# the kit's PCell library writes and deletes a fixed file name in the temporary folder, so two builds at
	@# once (the faults' copies) need folders of their own
	tmp=$$(mktemp -d) && for block in $(BLOCKS); do TMPDIR=$$tmp $(PYTHON_EXE) layout/$$block.py || { rm -rf $$tmp; exit 1; }; done; rm -rf $$tmp

# small pictures of the drawn blocks for the README and the datasheet
pictures: layout
	for block in $(BLOCKS); do $(PYTHON_EXE) layout/plot_layout.py $$block $$([ $$block = srx_core ] && echo 480 || echo 320) || exit 1; done

# signoff runs no antenna rules on analog blocks, so the kit's own deck runs on every drawn block
antenna: layout deps
	$(PYTHON) layout/antenna.py

# every drawn block extracted as the sign-off run extracts it; the core and the LNA with their parallel units
# merged, which the front end simulates
extracted: layout deps
	for block in $(BLOCKS); do signoff extract signoff/$$block.toml $$block || exit 1; done
	$(PYTHON) layout/merge_extracted.py srx_core
	$(PYTHON) layout/merge_extracted.py srx_lna

# block benches at the crossings of the ranges, once outside the sign-off (about 2 CPU-hours)
crossings: extracted
	$(PYTHON) benches/crossings.py --reference -j 4

# BER against power and carrier offset on the model at the four corners, outside the sign-off (about
# 15 CPU-minutes); the datasheet records the results
ber: extracted
	$(PYTHON) benches/ber_curves.py -j 2
	$(PYTHON) doc/plots/plot_ber.py build/ber --run "make ber at $$(git rev-parse --short HEAD)"

# a short pattern at 1 and 3 Mb/s on the whole front end, after the search at 5 MHz, with bit errors and the
# power of each block, outside the sign-off (about 7 and 4 CPU-minutes; the two rates run side by side)
modes: extracted
	mkdir -p build/modes
	$(PYTHON) benches/modes.py $(CORNER) --rate 1 > build/modes/$(CORNER)_1mbps.txt 2>&1 & one=$$!; \
	$(PYTHON) benches/modes.py $(CORNER) --rate 3 > build/modes/$(CORNER)_3mbps.txt 2>&1; three=$$?; \
	wait $$one; one=$$?; cat build/modes/$(CORNER)_1mbps.txt build/modes/$(CORNER)_3mbps.txt; \
	test $$one -eq 0 -a $$three -eq 0

# supply power by block at typical from one transient, at a found code of a sign-off run
power: deps
	@test -n "$(BANK)" -a -n "$(CODE)" -a -n "$(CARRIER)" || { echo "give BANK, CODE and CARRIER (Hz) of the run"; exit 1; }
	$(PYTHON) benches/power.py tt --bank $(BANK) --code $(CODE) --carrier $(CARRIER)

# the benches of the rows that the drawn blocks move, with every block as its schematic, outside the sign-off
# (about 35 CPU-minutes); the datasheet sets them beside the extracted figures of a sign-off run
VIEW_BENCHES := s11 s11_park bank threshold model ook
views: extracted deps
	signoff sim signoff/srx.toml $(VIEW_BENCHES) --schematic --out build/views/srx -j 4

# the datasheet's plots and tables from a finished sign-off run, named in RUN, and a views run, named in
# VIEWS_RUN (needs matplotlib)
RUN_DIR ?= build/signoff
VIEWS_DIR ?= build/views/srx
datasheet: deps
	@test -n "$(RUN)" -a -n "$(VIEWS_RUN)" || { echo "name the runs: make datasheet RUN='CI run of COMMIT' VIEWS_RUN='make views at COMMIT'"; exit 1; }
	$(PYTHON) doc/plots/plot_blocks.py $(RUN_DIR)/srx --run "$(RUN)"
	$(PYTHON) doc/plots/plot_ook.py $(RUN_DIR)/srx/spec/ook/tt doc/ook_tt.png "$(RUN)"
	$(PYTHON) doc/plots/plot_quench.py $(RUN_DIR)/srx --run "$(RUN)"
	$(PYTHON) doc/plots/datasheet_table.py $(RUN_DIR) --run "$(RUN)"
	$(PYTHON) doc/plots/views_table.py $(VIEWS_DIR) $(RUN_DIR)/srx --schematic-run "$(VIEWS_RUN)" --extracted-run "$(RUN)"

clean:
	rm -rf build
