# ==========================================================================
# Makefile    Kazmix: tables, layout, tests, sign-off
# ==========================================================================
PYTHON ?= python3
CONFIG := signoff/kazmix.toml
CONFIGS := signoff/core.toml signoff/kazmix.toml

.PHONY: all tables sim iq pytest signoff test clean layout layout-png plots
all: test

tables:
	$(PYTHON) -m kazmix.tables

sim: layout
	signoff sim $(CONFIG) conversion --corner tt

iq: layout
	signoff sim $(CONFIG) iq --corner tt

# datasheet plots from the last sign-off run (doc/plots/*.png) and S11 Touchstone files (build/plots)
plots:
	$(PYTHON) -m kazmix.plots

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration runs, and the target fails if any of them failed
signoff: layout
	@status=0; for c in $(CONFIGS); do signoff run $$c || status=1; done; exit $$status

test: tables pytest signoff

clean:
	rm -rf build spec

# core layout into build/gds/core.gds, drawn by KLayout with the kit's PCells. layout-png
# also redraws the committed picture doc/plots/core_layout.png.
KIT_DIR = $(if $(wildcard $(PDK_ROOT)/libs.tech),$(PDK_ROOT),$(PDK_ROOT)/ihp-sg13g2)
layout:
	KLAYOUT_PATH=$(KIT_DIR)/libs.tech/klayout klayout -zz -r layout/core.py

layout-png:
	KLAYOUT_PATH=$(KIT_DIR)/libs.tech/klayout CORE_PNG=doc/plots/core_layout.png klayout -zz -r layout/core.py
