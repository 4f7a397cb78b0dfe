PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

leaf := current_sensor subtractor follower bias bus_switch
netlists := $(addprefix build/netlist/,$(addsuffix .spice,$(leaf)))
osdi := build/model/cdba.osdi

.PHONY: all netlist model test pytest signoff own-check main budget crossings linearity datasheet clean

all: netlist model

netlist: $(netlists) build/netlist/cdba.spice

# the drawn cdba's schematic: its three leaves, then cdba itself
build/netlist/cdba.spice: $(addprefix build/netlist/,current_sensor.spice subtractor.spice follower.spice) cells/cdba.spice
	cat $^ > $@

model: $(osdi)

$(osdi): model/cdba.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# xschem needs its own folder under HOME, and runs started in the same second share undo files
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o $(abspath $(dir $@)) -N $(notdir $@) $<
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole; SIGNOFF OPEN passes with its open items printed
signoff: netlist model
	@set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		signoff run $$config; done
	@echo "open items (signoff/pending):"; grep -v '^[[:space:]]*#' signoff/pending | grep -v '^[[:space:]]*$$' | sed 's/^/  /'

# the project's own checks where signoff can't serve the drawn CDBA (signoff/pending, tool: rows): the
# specification's two layout rules, Magic and netgen against the schematic, and the extraction that every
# bench simulates in cdba's place
own-check: rules own-lvs own-extract

test: pytest signoff own-check

clean:
	rm -rf build

# the whole filter at tt: its response, printed and drawn
main: netlist model own-extract
	signoff sim signoff/cumlad.toml ac --corner tt --samples 0 --out build/main
	$(PYTHON) benches/plot.py build/main/spec/ac/tt/response.txt doc/response_tt.png \
		--title "Cumlad, extracted CDBA, tt (make main)"

# error budget from the block bench over the crossing grid: D's spread by term
budget: netlist model own-extract
	$(PYTHON) model/corners.py --out build/budget

# the short benches over the crossing grid, recorded in doc/crossings.rst whatever they show
crossings: netlist model own-extract
	$(PYTHON) model/crossings.py --out build/crossings

# THD of the model over amplitude and frequency, recorded in doc/linearity.rst; its parameters come from the
# block bench on the project's own extraction of the drawn CDBA, at tt and at the corner of the worst THD, and
# the transistor filter on the same extraction runs at full scale beside it
linearity_corners := tt fast_hot

linearity: netlist model own-extract
	@set -e; for corner in $(linearity_corners); do \
		signoff sim signoff/cumlad.toml model --corner $$corner --samples 0 --out build/linearity/$$corner & \
		signoff sim signoff/cumlad.toml thd --corner $$corner --samples 0 --out build/linearity/thd_$$corner & done; wait
	$(PYTHON) model/linearity.py $(foreach corner,$(linearity_corners),build/linearity/$(corner)/spec/model/$(corner)) \
		--transistors $(foreach corner,$(linearity_corners),build/linearity/thd_$(corner)/spec/thd/$(corner))

# the datasheet's plots, from the tables of the last full signoff run and of make linearity
datasheet: picture
	@test -f build/signoff/cumlad/spec/values.csv || { echo "no full run of signoff/cumlad.toml in build/signoff/cumlad"; exit 1; }
	@test -f build/linearity/linearity.csv || { echo "no build/linearity/linearity.csv: run make linearity"; exit 1; }
	cd benches && $(PYTHON) figures.py --run ../build/signoff/cumlad/spec --linearity ../build/linearity/linearity.csv --out ../doc

-include layout/layout.mk
