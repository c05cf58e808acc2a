# ----------------------------------------------------------------------------
# Makefile: build and sign off sar8 from source
# ----------------------------------------------------------------------------

SHELL         := bash
.SHELLFLAGS   := -eu -o pipefail -c
.DEFAULT_GOAL := all
MAKEFLAGS     += --no-print-directory

ROOT  := $(CURDIR)
VENV  := $(ROOT)/.venv/bin/python
STAGE := bash $(ROOT)/.ci/stage

# Exported, so that a fault's build in signoff's copy of the project runs on
# this Python, not a new venv. gimcap itself comes from PYTHONPATH.
export GIMCAP_PYTHON ?= $(VENV)
PY := PYTHONPATH=$(ROOT) $(GIMCAP_PYTHON)

# capacitor arrays of the sign-off list
CAPARRAYS = cells=$$($(PY) -m gimcap.build --list caparray)

.PHONY: all test install pytest layout rules extract weights overstress wiring tables signoff views transfer mismatch \
        size logic logic-crossings lock clean equivalence

all: install layout equivalence rules weights overstress wiring tables signoff

# ---- make test -------------------------------------------------------------

# stage times in build/ci-times.txt, written afresh; layouts built once
test:
	rm -f build/ci-times.txt
	$(STAGE) install $(MAKE) install
	$(STAGE) pytest  $(MAKE) pytest
	$(STAGE) layouts $(MAKE) layout
	$(STAGE) equivalence $(MAKE) -o layout equivalence
	$(STAGE) rules   $(MAKE) -o layout rules
	$(STAGE) weights $(MAKE) -o layout weights
	$(STAGE) overstress $(MAKE) -o layout overstress
	$(STAGE) wiring  $(MAKE) -o layout wiring
	$(STAGE) tables  $(MAKE) -o layout tables
	$(STAGE) signoff $(MAKE) -o layout signoff

# ---- install ---------------------------------------------------------------

# a given GIMCAP_PYTHON is used as it is
install: $(if $(filter $(VENV),$(GIMCAP_PYTHON)),.venv/.installed)

.venv/.installed: requirements.lock
	python3 -m venv .venv
	.venv/bin/python -m pip install --no-cache-dir --disable-pip-version-check -q -r requirements.lock
	touch $@

# ---- build and sign-off ----------------------------------------------------

# every target that runs Python needs the installed packages first, so that
# any README command works as the first one on a fresh clone
pytest: install
	$(PY) -m pytest -p no:cacheprovider tests

layout: install
	$(PY) -m gimcap.build build
	$(PY) -m gimcap.comparator.testbench --write-offset build/benches/comparator/offset.sp \
	  --write-timing build/benches/comparator/timing.sp --write-kickback build/benches/kickback/kickback.sp
	$(PY) -m gimcap.adc.steps --write build/benches/dac/steps.sp
	$(PY) -m gimcap.adc.transfer --write build/benches/transfer/transfer.sp
	$(PY) -m gimcap.adc.tables --write build/benches/tables
	$(PY) -m gimcap.sar.logicbench --write build/benches/sarlogic

# the SAR logic's RTL against the flow's final netlist; last line EQUIVALENCE PASS or FAIL
equivalence: install layout
	$(PY) -m gimcap.sar.equivalence build/cells/sarlogic/sarlogic.final.v --log build/reports/equivalence.log

# the dummy and guard-ring rule on every listed cell
rules: install layout
	$(PY) -m gimcap.rules

extract: install layout
	$(CAPARRAYS); signoff extract signoff/sar8.toml $$cells

weights: install extract
	$(CAPARRAYS); $(PY) -m gimcap.adc.weights $$cells --report build/reports/weight-prediction.md

# the sampling switch's device voltages at ss_cold, ff_hot and the crossings
overstress: install layout
	signoff extract signoff/sar8.toml sampswitch cdac
	$(PY) -m gimcap.overstress --report build/reports/overstress.md

# the comparator's node pairs, the DAC block's top plates and sar8's top-plate
# balance after extraction
wiring: install layout
	signoff extract signoff/sar8.toml comparator dac sar8
	$(PY) -m gimcap.comparator.wiring build/extracted/comparator.spice --report build/reports/comparator-wiring.md
	$(PY) -m gimcap.sar.topplates build/extracted/dac.spice --report build/reports/dac-top-plates.md
	$(PY) -m gimcap.sar.balance build/extracted/sar8.spice --report build/reports/sar8-balance.md

# the loop's large-signal inputs on the extracted dac block and comparator, a
# table a corner (build/tables), and the loop's DNL and INL on each
tables: install layout
	signoff extract signoff/sar8.toml dac comparator
	$(PY) -m gimcap.adc.tables --out build/tables --jobs $$(nproc)
	$(PY) -m gimcap.adc.loop build/tables/*.json

signoff: install layout
	signoff run signoff/sar8.toml

# ---- outside CI ------------------------------------------------------------

# committed views from the last build, after a change meant to alter them
views: install
	cp build/spice/*.spice spice/
	cp build/xschem/*.sym xschem/
	mkdir -p layout && cp build/layout/*.digest layout/
	cp build/cells/sarlogic/sarlogic.final.v layout/
	cp build/benches/comparator/offset.sp build/benches/comparator/timing.sp benches/comparator/
	cp build/benches/kickback/kickback.sp benches/kickback/
	cp build/benches/dac/steps.sp benches/dac/
	mkdir -p benches/transfer benches/tables
	cp build/benches/transfer/transfer.sp benches/transfer/
	cp build/benches/tables/*.sp benches/tables/
	mkdir -p benches/sarlogic
	cp build/benches/sarlogic/*.sp benches/sarlogic/
	cp build/reports/weight-prediction.md build/reports/overstress.md build/reports/comparator-wiring.md \
	  build/reports/dac-top-plates.md build/reports/sar8-balance.md doc/
	$(PY) -m gimcap.sar.floorplan build/gds/dac.gds doc/dac-floorplan.png --title "DAC block dac, scheme updown"
	$(PY) -m gimcap.sar.floorplan build/gds/sar8.gds doc/sar8-floorplan.png --title "ADC sar8"

# transistor-level transition levels at ss_cold and ff_hot against the loop on
# the corner tables: about 170 runs, 25 core-minutes
transfer: install tables
	$(PY) -m gimcap.adc.transfer --out build/transfer --tables build/tables --jobs $$(nproc) \
	  --report build/reports/transfer.md

# the SAR logic's full set on the extracted block: the conversions, every
# decision withheld and answered late, at every corner and CLK high 9 and 11
# ns, and 64 sine codes at ff_cold: 356 periods of one to three core-minutes
logic: install layout
	signoff extract signoff/sar8.toml sarlogic
	$(PY) -m gimcap.sar.logicbench --full build/logic --jobs $$(nproc)

# the CI withheld deck at the three crossings
logic-crossings: install layout
	signoff extract signoff/sar8.toml sarlogic
	$(PY) -m gimcap.sar.logicbench --crossings build/logic-crossings --jobs 3

# 200 pairs a size, seed 1: about a minute
mismatch: install
	$(PY) -m gimcap.pelgrom --pairs 200 --seed 1 --report doc/mismatch.md \
	  --coefficients doc/mismatch-coefficients.json

# the full comparator study: switching scheme, Optuna sizing, 200-sample Monte
# Carlo at ss_cold and ff_hot, offset prediction proof, pymoo front; it writes
# doc/comparator-study.md, the front and the trials, and the sizing view and
# schematic in gimcap/comparator. About 40 minutes on 8 cores; finished steps
# are kept in build/size. CI runs a short study in pytest instead.
size: install layout
	signoff extract signoff/sar8.toml cdac sampswitch
	$(PY) -m gimcap.comparator.study --jobs $$(nproc)

# by hand, never in CI
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
