# gimtherm

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all setup test pytest rules signoff conversion bench crossings shifts pending clean layout layout_png datasheet results rtl flow model model_sweep

all: test

# Python packages the measurement code and its tests import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

pytest: setup
	$(PYTHON) -m pytest -v tests

# every configuration in signoff/, then the open items
signoff: layout
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# LU.b on both drawn cells, measured by the project's own script (measure/latchup.py)
rules: layout
	$(PYTHON) -m measure.latchup build/layout/ptat_core.gds:ptat_core build/layout/bjt_frontend.gds:bjt_frontend

pending:
	@echo "== signoff/pending =="
	@cat signoff/pending

test: pytest rules signoff pending

# one transistor-level conversion at 27 C, no mismatch
conversion:
	$(SIGNOFF) sim signoff/gimtherm.toml conversion --corner tt --samples 0

# logic bench in Icarus, and the OpenROAD flow of the logic
rtl:
	$(SIGNOFF) sim signoff/gimtherm.toml rtl --corner tt --samples 0

flow:
	$(SIGNOFF) sim signoff/gimtherm.toml flow --corner tt --samples 0

# any bench at one corner: make bench BENCH=startup CORNER=ss_cold
bench:
	$(SIGNOFF) sim signoff/gimtherm.toml $(BENCH) --corner $(CORNER) --samples 0

# the model bench at one corner: make model CORNER=ss_cold
model: layout
	$(SIGNOFF) sim signoff/gimtherm.toml model --corner $(CORNER) --samples 0

# the model over integrator2's input offset at tt, recorded in model/offset_sweep_tt.txt
model_sweep:
	$(PYTHON) model/offset_sweep.py

# each block's shortest bench at the crossings the corners miss, outside CI
crossings: layout
	$(PYTHON) bench/crossings.py

# the conversion at every corner with the clock shifted by 0, 0.25 and 0.5 ns, outside CI, into
# doc/clock_shifts.rst
shifts: layout
	$(PYTHON) bench/shifts.py

# datasheet plots into doc/, from the benches named in their captions, or from the run folders of
# a finished sign-off run: make datasheet FROM=build/signoff/gimtherm
datasheet: layout
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r doc/requirements.txt
	$(PYTHON) doc/plots.py $(if $(FROM),--from $(FROM))

# results tables in doc/results.rst and README.md from the reports in build/signoff
results:
	$(PYTHON) doc/results.py --run "$(RUN)"

clean:
	rm -rf build

# both drawn cells into build/layout
KLAYOUT ?= klayout
LAYOUT_ENV = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout:
	$(LAYOUT_ENV) $(KLAYOUT) -zz -r layout/ptat_core.py
	$(LAYOUT_ENV) $(KLAYOUT) -zz -r layout/bjt_frontend.py

# small PNGs of both drawn cells, committed beside their scripts
layout_png: layout
	$(LAYOUT_ENV) $(KLAYOUT) -zz -r layout/snapshot.py
