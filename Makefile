# ==========================================================================
# Makefile   Ligduo simulation, layout, tests and sign-off
# ==========================================================================

CONFIGS := signoff/ligduo.toml signoff/ligduo_core.toml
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

.PHONY: typical test pytest signoff sim layout layout-png offset-mc plots crossings clean

typical: $(STAMP) layout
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

signoff: $(STAMP) layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

sim: $(STAMP) layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# --------------------------------------------------------------------------
# Drawn core
# --------------------------------------------------------------------------

layout: build/layout/ligduo_core.gds

build/layout/ligduo_core.gds: layout/ligduo_core.py
	mkdir -p build/layout
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/ligduo_core.py -rd out=$@

layout-png: layout
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/picture.py -rd gds=build/layout/ligduo_core.gds -rd out=doc/img/ligduo_core_layout.png

# --------------------------------------------------------------------------
# Runs outside CI
# --------------------------------------------------------------------------

# The offset budget and the production trim hold at 27 C and 3.3 V, so
# CORNER picks only the process and the run is moved there.
offset-mc: $(STAMP) layout
	signoff sim -j 2 $(CONFIG) trim_range --corner $(CORNER) --samples $(SAMPLES) --at temp=27 --at vdd=3.3 --out build/offset-mc/$(CORNER)
	$(PYTHON) -m ligduo.offset build/offset-mc/$(CORNER)

crossings: $(STAMP) layout
	signoff run -j 2 runs/crossings.toml

plots: $(STAMP) layout
	signoff sim $(CONFIG) tran trim_range --corner tt --samples 0 --out build/plots
	$(PYTHON) -m ligduo.plots build/plots/spec/tran/tt build/plots/spec/trim_range/tt doc/img

clean:
	rm -rf build
