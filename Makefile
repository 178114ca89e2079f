# ==========================================================================
# Makefile   Ligduo simulation, tests and sign-off
# ==========================================================================

PYTHON  ?= python3
CONFIG  := signoff/ligduo.toml
BENCH   ?= tran
CORNER  ?= tt
SAMPLES ?= 50

export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2

.PHONY: typical test pytest signoff sim offset-mc plots clean

# --------------------------------------------------------------------------
# Typical transient and its spectrum
# --------------------------------------------------------------------------

typical:
	signoff sim $(CONFIG) tran --corner tt --out build/typical
	grep "output tones" build/typical/spec/tran/tt/post.log

# --------------------------------------------------------------------------
# Tests and sign-off
# --------------------------------------------------------------------------

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# --------------------------------------------------------------------------
# Offset Monte Carlo, outside CI
# --------------------------------------------------------------------------

offset-mc:
	signoff sim $(CONFIG) trim_range --corner tt --samples $(SAMPLES) --out build/offset-mc
	$(PYTHON) -m ligduo.offset build/offset-mc

# --------------------------------------------------------------------------
# Datasheet plots, outside CI
# --------------------------------------------------------------------------

plots:
	signoff sim $(CONFIG) tran trim_range --corner tt --samples 0 --out build/plots
	$(PYTHON) -m ligduo.plots build/plots/spec/tran/tt build/plots/spec/trim_range/tt doc/img

clean:
	rm -rf build
