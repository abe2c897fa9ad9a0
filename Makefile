# Kazmix: make tables | sim | test | signoff
#   tables   sizing tables from ngspice sweeps (build/tables/, doc/plots/npn13g2_ft.png)
#   sim      the main job: the conversion bench at the typical corner (gain, I/Q, power)
#   test     the measurement code's tests, then the whole sign-off (every bench, every corner)
#   signoff  the whole sign-off alone: signoff run signoff/kazmix.toml
PYTHON ?= python3
CONFIG := signoff/kazmix.toml

.PHONY: all tables sim iq pytest signoff test clean
all: test

tables:
	$(PYTHON) -m kazmix.tables

sim:
	signoff sim $(CONFIG) conversion --corner tt

iq:
	signoff sim $(CONFIG) iq --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

test: tables pytest signoff

clean:
	rm -rf build spec

# core layout: build/gds/core.gds and its picture (KLayout with the kit's PCells)
KIT_DIR = $(if $(wildcard $(PDK_ROOT)/libs.tech),$(PDK_ROOT),$(PDK_ROOT)/ihp-sg13g2)
.PHONY: layout
layout:
	KLAYOUT_PATH=$(KIT_DIR)/libs.tech/klayout CORE_PNG=doc/plots/core_layout.png klayout -zz -r layout/core.py
