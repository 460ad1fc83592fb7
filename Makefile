# yarnel build

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS = yarnel_ota yarnel_bias yarnel_qdac yarnel_buf
NETLISTS = $(CELLS:%=build/xschem/%.spice)

.PHONY: all setup netlists lvs-netlists layout model extract pictures crossings main test pytest signoff clean

all: netlists lvs-netlists layout model

netlists: $(NETLISTS)

setup:
	$(PYTHON) -m pip install -q -r requirements.txt
	@for tool in ngspice xschem magic netgen klayout openvaf signoff; do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done

# netlist each leaf cell as a subcircuit; xschem exits 0 even when it writes nothing
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@grep -qi '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# LVS netlists: the unit without its estimated wire loads, and the core on it
build/lvs/yarnel_ota.spice: xschem/yarnel_ota.sch xschem/yarnel_ota.sym
	@mkdir -p build/lvs "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1; set lvs_netlist 1; set lvs_ignore 1' -o build/lvs $<
	@grep -qi '^\.subckt yarnel_ota ' $@ || { echo "no .subckt yarnel_ota in $@"; rm -f $@; exit 1; }

build/lvs/yarnel_core.spice: build/lvs/yarnel_ota.spice spice/yarnel_core.spice
	cat $^ > $@

lvs-netlists: build/lvs/yarnel_core.spice

# layout from the Magic scripts; the core reads the unit's cell
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

build/layout/yarnel_ota.gds: layout/yarnel_ota.tcl
	@mkdir -p build/layout
	$(MAGIC) layout/yarnel_ota.tcl </dev/null
	@test -s $@ || { echo "$@ was not written"; exit 1; }

build/layout/yarnel_core.gds: layout/yarnel_core.tcl build/layout/yarnel_ota.gds
	$(MAGIC) layout/yarnel_core.tcl </dev/null
	@test -s $@ || { echo "$@ was not written"; exit 1; }

layout: build/layout/yarnel_core.gds

# behavioural model; the old library goes first, because a failed compile leaves it in place
build/model/yarnel.osdi: model/yarnel.va
	@mkdir -p build/model
	@rm -f $@
	openvaf model/yarnel.va -o $@
	@test -s $@ || { echo "$@ was not written"; exit 1; }

model: build/model/yarnel.osdi

# pictures of the layout for the documents, through KLayout
PYTHON_EXE ?= python3

pictures: layout
	$(PYTHON_EXE) layout/png.py build/layout/yarnel_ota.gds doc/layout_ota.png
	$(PYTHON_EXE) layout/png.py build/layout/yarnel_core.gds doc/layout_core.png

# the core extracted with capacitance, as the sign-off run simulates it
extract: lvs-netlists layout
	signoff extract signoff/core.toml yarnel_core

main: netlists extract
	$(PYTHON) benches/main.py

# block benches at the crossings of the ranges, once, outside CI
crossings: netlists lvs-netlists layout
	$(PYTHON) benches/crossings.py

pytest:
	$(PYTHON) -m pytest -q tests

# each configuration in turn, with its time; every one runs even when an earlier one fails
CONFIGS = $(wildcard signoff/*.toml)

signoff: netlists lvs-netlists layout
	@status=0; for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  start=$$(date +%s); signoff run $$config || status=1; \
	  echo "$$config: $$(( $$(date +%s) - start )) s"; \
	done; exit $$status

test: netlists lvs-netlists layout model pytest signoff

clean:
	rm -rf build
