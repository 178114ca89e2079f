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

.PHONY: typical test pytest signoff sim offset-mc clean

# --------------------------------------------------------------------------
# Typical transient and its spectrum
# --------------------------------------------------------------------------

typical:
	signoff sim $(CONFIG) tran --corner tt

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

clean:
	rm -rf build
