# ==========================================================================
# Makefile   Ligduo simulation, layout, tests and sign-off
# ==========================================================================

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCKS  := ligduo_core ligduo_outbuf ligduo_bias ligduo_trimdac
GDS     := $(BLOCKS:%=build/layout/%.gds)
CONFIG  := signoff/ligduo.toml
BENCH   ?= tran
CORNER  ?= tt
SAMPLES ?= 50

export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2

# --------------------------------------------------------------------------
# Project venv
# --------------------------------------------------------------------------

# Every Python step and every signoff post runs from this venv, so its bin
# goes first on PATH. An absolute path keeps an empty HOME harmless.
VENV    := $(CURDIR)/build/venv
PYTHON  := $(VENV)/bin/python3
STAMP   := $(VENV)/.requirements
export PATH := $(VENV)/bin:$(PATH)

KLAYOUT_PATH := $(PDK_ROOT)/$(PDK)/libs.tech/klayout

.PHONY: typical test pytest signoff sim model layout layout-png offset-mc plots crossings model-sweep pin-sweep area kick-loads load-line clean

typical: $(STAMP) layout model
	signoff sim $(CONFIG) tran --corner tt --out build/typical
	grep "output tones" build/typical/spec/tran/tt/post.log

$(STAMP): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

# --------------------------------------------------------------------------
# Tests and sign-off
# --------------------------------------------------------------------------

test: pytest signoff

pytest: $(STAMP)
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, the whole macro on 8 workers and each
# drawn block on 2, and their logs follow one another when all have ended.
signoff: $(STAMP) layout model
	mkdir -p build/logs
	pids=""; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); jobs=2; [ $$name = ligduo ] && jobs=8; \
	    signoff run -j $$jobs $$config > build/logs/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

sim: $(STAMP) layout model
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# --------------------------------------------------------------------------
# Behavioural model
# --------------------------------------------------------------------------

# signoff/ligduo.toml loads the compiled model in every simulation.
model: build/model/ligduo.osdi

build/model/ligduo.osdi: model/ligduo.va
	mkdir -p build/model
	openvaf $< -o $@

# --------------------------------------------------------------------------
# Drawn blocks
# --------------------------------------------------------------------------

layout: $(GDS)

# The kit's PCell library writes each preprocessed module under one fixed
# name in the temporary folder and deletes it once loaded, so klayout runs
# side by side can lose it. Each run gets a temporary folder of its own.
build/layout/%.gds: layout/%.py layout/kit.py
	mkdir -p build/layout build/tmp/$*
	TMPDIR=$(CURDIR)/build/tmp/$* KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r $< -rd out=$@

layout-png: layout
	for block in $(BLOCKS); do \
	    mkdir -p build/tmp/$$block-png; \
	    TMPDIR=$(CURDIR)/build/tmp/$$block-png KLAYOUT_PATH=$(KLAYOUT_PATH) \
	        klayout -zz -r layout/picture.py -rd gds=build/layout/$$block.gds \
	        -rd out=doc/img/$${block}_layout.png || exit 1; \
	done

# --------------------------------------------------------------------------
# Runs outside CI
# --------------------------------------------------------------------------

# The offset budget and the production trim hold at 27 C and 3.3 V, so
# CORNER picks only the process and the run is moved there.
offset-mc: $(STAMP) layout model
	signoff sim -j 2 $(CONFIG) trim_range --corner $(CORNER) --samples $(SAMPLES) --at temp=27 --at vdd=3.3 --out build/offset-mc/$(CORNER)
	$(PYTHON) -m ligduo.offset build/offset-mc/$(CORNER)

crossings: $(STAMP) layout
	signoff run -j 2 runs/crossings.toml

# The kicks into the loads on either side of the ones that CI runs, and the
# driven peak Vce against a resistive load, at the five locked corners. The
# vce_peak row misses at the larger loads by design, so the load line goes
# on past a corner's exit status, and ligduo.loadline fails on any point
# that a run left out.
LOCKED  := tt slow_cold fast_hot slow_hot slow_hot_fastpassives
LOADS   := 100,120,140,160,200,300,1000

kick-loads: $(STAMP) layout model
	for corner in $(LOCKED); do \
	    signoff sim -j 4 $(CONFIG) kick --corner $$corner --at ckick=10f,50f --at lkick=60p,220p \
	        --out build/kick-loads/$$corner || exit 1; \
	done

load-line: $(STAMP) layout model
	for corner in $(LOCKED); do \
	    signoff sim -j 4 $(CONFIG) tran --corner $$corner --at rdiff=$(LOADS) \
	        --at vdd=3.465 --at temp=-40,105 --out build/load-line/$$corner; \
	done; \
	$(PYTHON) -m ligduo.loadline $(LOCKED:%=build/load-line/%/spec/values.csv)

plots: $(STAMP) layout model
	signoff sim $(CONFIG) tran trim_range --corner tt --samples 0 --out build/plots
	$(PYTHON) -m ligduo.plots build/plots/spec/tran/tt build/plots/spec/trim_range/tt doc/img
	$(PYTHON) -m ligduo.plots records doc/model_sweep.csv doc/pin_sweep.csv doc/code_points.csv doc/img

# The model is fitted at tt, and its card and fit log are kept in doc/ for
# the datasheet and for pin-sweep.
model-sweep: $(STAMP) layout model
	signoff sim $(CONFIG) model --corner tt --out build/model-fit
	cp build/model-fit/spec/model/tt/ligduo_model.inc doc/model_card.inc
	{ echo "# generated by make model-sweep: the log of python3 -m ligduo.model at tt"; \
	  cat build/model-fit/spec/model/tt/command.log; } > doc/model_fit.txt
	$(PYTHON) -m ligduo.sweep band --card doc/model_card.inc --osdi build/model/ligduo.osdi \
	    --work build/model-sweep --out doc/model_sweep.csv | tee build/model-sweep.log

# The macro area from the drawn blocks' sign-off figures and the coils.
area: $(STAMP)
	$(PYTHON) -m ligduo.area $(BLOCKS:%=build/signoff/%/report.json)

pin-sweep: $(STAMP) layout model
	signoff sim $(CONFIG) pin_sweep --corner tt --out build/pin-sweep
	cp build/pin-sweep/spec/pin_sweep/tt/pin_sweep.csv build/pin-sweep/spec/pin_sweep/tt/code_points.csv doc/

clean:
	rm -rf build
