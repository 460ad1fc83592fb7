# yarnel build

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS = yarnel_ota yarnel_bias yarnel_qdac yarnel_buf yarnel_inbias
NETLISTS = $(CELLS:%=build/xschem/%.spice)

.PHONY: all setup netlists lvs-netlists layout model extract pictures crossings main test pytest signoff clean \
	schematic-figure compare-netlists datasheet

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

# LVS netlists: each leaf cell without its estimated wire loads, and the core on the unit
build/lvs/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/lvs "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1; set lvs_netlist 1; set lvs_ignore 1' -o build/lvs $<
	@grep -qi '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

build/lvs/yarnel_core.spice: build/lvs/yarnel_ota.spice spice/yarnel_core.spice
	cat $^ > $@

lvs-netlists: build/lvs/yarnel_core.spice $(CELLS:%=build/lvs/%.spice)

# layout from the Magic scripts, one for each drawn block; the core reads the unit's cell
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS = $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/yarnel_*.tcl))

# Magic runs on after a script error and leaves the old GDS, so that is removed first
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) $< </dev/null
	@test -s $@ || { echo "$@ was not written"; exit 1; }

build/layout/yarnel_core.gds: build/layout/yarnel_ota.gds

layout: $(LAYOUTS)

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
	@for gds in $(LAYOUTS); do \
	  name=$$(basename $$gds .gds); \
	  $(PYTHON_EXE) layout/png.py $$gds doc/layout_$${name#yarnel_}.png || exit 1; \
	done

# the unit's schematic for the datasheet, through SVG because xschem has no X server here
schematic-figure: doc/unit_schematic.png

doc/unit_schematic.png: xschem/yarnel_ota.sch xschem/yarnel_ota.sym doc/gen_datasheet.py
	@mkdir -p build/figures "$(HOME)/.xschem"
	xschem -q -x --rcfile $(XSCHEMRC) --tcl 'set dark_colorscheme 0' --svg --plotfile build/figures/yarnel_ota.svg $<
	$(PYTHON) doc/gen_datasheet.py schematic build/figures/yarnel_ota.svg $@

# the datasheet from a finished sign-off run, outside CI, for example
# make datasheet COMMIT=2ff8e07 DATE=2026-12-24 DATASHEET_OPTIONS="--without records"
datasheet: doc/unit_schematic.png
	@test -n "$(COMMIT)" -a -n "$(DATE)" || { echo "make datasheet needs COMMIT and DATE of the sign-off run"; exit 1; }
	$(PYTHON) doc/gen_datasheet.py sheet --commit $(COMMIT) --date $(DATE) $(DATASHEET_OPTIONS)

# simulation and LVS netlists of the drawn leaf cells against those of REFERENCE, device by device
REFERENCE ?= main
DRAWN = yarnel_ota yarnel_buf yarnel_qdac yarnel_bias yarnel_inbias
SUBCKT_TCL = set undo_type memory; set top_is_subckt 1

compare-netlists:
	@rm -rf build/compare
	@mkdir -p build/compare/reference build/compare/current "$(HOME)/.xschem"
	@status=0; for cell in $(DRAWN); do \
	  git show $(REFERENCE):xschem/$$cell.sch > build/compare/reference/$$cell.sch || exit 1; \
	  git show $(REFERENCE):xschem/$$cell.sym > build/compare/reference/$$cell.sym || exit 1; \
	  cp xschem/$$cell.sch xschem/$$cell.sym build/compare/current/; \
	  for side in reference current; do \
	    mkdir -p build/compare/$$side/sim build/compare/$$side/lvs; \
	    xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl '$(SUBCKT_TCL)' \
	      -o build/compare/$$side/sim build/compare/$$side/$$cell.sch >/dev/null; \
	    xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl '$(SUBCKT_TCL); set lvs_netlist 1; set lvs_ignore 1' \
	      -o build/compare/$$side/lvs build/compare/$$side/$$cell.sch >/dev/null; \
	  done; \
	  for kind in sim lvs; do \
	    $(PYTHON) xschem/compare_netlists.py build/compare/reference/$$kind/$$cell.spice build/compare/current/$$kind/$$cell.spice || status=1; \
	  done; \
	done; exit $$status

# the core extracted with capacitance, as the sign-off run simulates it
extract: lvs-netlists layout
	signoff extract signoff/core.toml yarnel_core

main: netlists extract
	$(PYTHON) benches/main.py

# block benches at the crossings of the ranges, once, outside CI
crossings: netlists lvs-netlists layout model
	$(PYTHON) benches/crossings.py

# long records on the model, outside CI; MODEL_RUNS holds the model bench's tt, slow and fast
# runs (or is "defaults"), CI_RUN the spec folder of a sign-off run
MODEL_RUNS ?= build/signoff/yarnel/spec/model
NOISE_RUN ?= $(MODEL_RUNS)/tt
CI_RUN ?= build/signoff/yarnel/spec
PARTS ?= 1000

.PHONY: linearity spectrum yield

linearity: model
	RECORD_MAKE="make $@ MODEL_RUNS=$(MODEL_RUNS) CI_RUN=$(CI_RUN)" \
	  $(PYTHON) benches/records/linearity.py --parameters $(MODEL_RUNS) --ci-run $(CI_RUN)

spectrum: model
	RECORD_MAKE="make $@ MODEL_RUNS=$(MODEL_RUNS) NOISE_RUN=$(NOISE_RUN)" \
	  $(PYTHON) benches/records/spectrum.py --parameters $(MODEL_RUNS) --noise-run $(NOISE_RUN)

yield: model
	RECORD_MAKE="make $@ MODEL_RUNS=$(MODEL_RUNS) CI_RUN=$(CI_RUN) PARTS=$(PARTS)" \
	  $(PYTHON) benches/records/trim_yield.py --parameters $(MODEL_RUNS) --ci-run $(CI_RUN) --parts $(PARTS)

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
