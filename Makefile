CORNER ?= tt
VENV = build/venv
BASE_PYTHON ?= /usr/bin/python3
# benches and tests run with the project's own python packages first on the path
RUN = PATH="$(CURDIR)/$(VENV)/bin:$$PATH" PIP_CACHE_DIR="$(CURDIR)/build/pip-cache"

.PHONY: all setup rtl ladder filter signoff crossings model-sweeps test test-python test-rtl clean

all: setup rtl ladder layout

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(BASE_PYTHON) -m venv $(VENV)
	$(RUN) $(VENV)/bin/python3 -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# controller for the ngspice runs, built for d_cosim
rtl:
	$(MAKE) -C rtl all

# the committed ladder values must be what the synthesis gives
ladder: setup
	$(RUN) python3 circuit/ladder_synth.py --spice build/ladder_values.spice > build/ladder_synth.log
	diff circuit/ladder_values.spice build/ladder_values.spice

# main job: the filter bench at one corner
filter: all
	$(RUN) signoff sim signoff/midlad.toml filter --corner $(CORNER) --samples 0

signoff: all
	$(RUN) signoff run signoff/midlad.toml

# the filter and each block's shortest bench at the crossings, outside CI; doc/crossings.rst records the figures
CROSSING_BENCHES ?= filter cdta startup stability test_mux
CROSSING_CORNERS = ss_cold_low,ss_hot_high,ff_hot_low_vdd,ff_cold_low
crossings: all
	mkdir -p build/crossings
	# signoff sim exits 1 on a missed row, which is an expected result here and is recorded; a run that gave no
	# value is not, and fails the target once every bench has run
	for bench in $(CROSSING_BENCHES); do \
		$(RUN) signoff sim bench/crossings.toml $$bench --corner $(CROSSING_CORNERS) --samples 0 \
			--out build/crossings/$$bench > build/crossings/$$bench.txt 2>&1; \
		echo "crossings: $$bench exited $$?" >> build/crossings/$$bench.txt; \
		cat build/crossings/$$bench.txt; \
	done
	! grep -l "not measured\|exited [2-9]" build/crossings/*.txt

# long sweeps on the model from the model bench's parameters at the three corners; doc/model_sweeps.rst records them
model-sweeps: all
	rm -rf build/model_sweeps
	# a missed row is a result to record, so the exit of signoff sim is kept in the log; missing parameters stop the script
	-$(RUN) signoff sim signoff/midlad.toml model --corner tt,ss_cold,ff_hot --samples 0 --out build/model_sweeps -j 3 > build/model_sweeps.log 2>&1
	$(RUN) python3 bench/model_sweeps.py build/model_sweeps > build/model_sweeps.rst
	cp build/model_sweeps.rst doc/model_sweeps.rst

test: test-python test-rtl

test-python: setup
	$(RUN) python3 -m pytest -q tests

test-rtl:
	$(MAKE) -C rtl test

# drawn core, written by the klayout module of PYTHON_EXE
PYTHON_EXE ?= /opt/eda/bin/python3
.PHONY: layout
layout:
	$(PYTHON_EXE) layout/cdta_l1.py build/gds/cdta_l1.gds

clean:
	rm -rf build
