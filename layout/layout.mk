KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON_EXE ?= python3
# the kit's pycell library writes its modules under a fixed name in the temporary folder and removes them, so
# builds that run side by side (signoff's fault copies) each get a temporary folder of their own
klayout = tmp=$$(mktemp -d) && { TMPDIR=$$tmp KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz $(1); status=$$?; rm -rf $$tmp; exit $$status; }

.PHONY: layout rules picture own-lvs own-extract

layout: build/gds/cdba.gds

build/gds/cdba.gds: layout/cdba.py
	@mkdir -p $(dir $@)
	$(call klayout,-rd output=$@ -r $<)

# the specification's own rules, measured apart from the kit's deck
rules: build/gds/cdba.gds
	$(PYTHON_EXE) layout/rules.py $<

picture: doc/cdba_layout.png

doc/cdba_layout.png: build/gds/cdba.gds layout/picture.py
	$(call klayout,-rd gds=$< -rd png=$@ -rd width=1200 -rd height=1070 -r layout/picture.py)

# Magic and netgen in place of signoff's lvs and pex, which stop at the isolbox
own-lvs: build/gds/cdba.gds build/netlist/cdba.spice
	$(PYTHON_EXE) layout/own_lvs.py lvs $^

own-extract: build/extracted/cdba_own.spice

build/extracted/cdba_own.spice: build/gds/cdba.gds build/netlist/cdba.spice layout/own_lvs.py
	$(PYTHON_EXE) layout/own_lvs.py extract build/gds/cdba.gds build/netlist/cdba.spice --out $@

# signoff/cdba.toml judges the drawn cell, and every configuration simulates its extraction
signoff: layout own-extract
