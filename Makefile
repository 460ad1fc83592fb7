# yarnel build

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS = yarnel_ota yarnel_bias yarnel_qdac yarnel_buf
NETLISTS = $(CELLS:%=build/xschem/%.spice)

.PHONY: all setup netlists main test pytest signoff clean

all: netlists

netlists: $(NETLISTS)

setup:
	$(PYTHON) -m pip install -q -r requirements.txt
	@for tool in ngspice xschem signoff; do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done

# netlist each leaf cell as a subcircuit; xschem exits 0 even when it writes nothing
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@grep -qi '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

main: netlists
	$(PYTHON) benches/main.py

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run signoff/yarnel.toml

test: netlists pytest signoff

clean:
	rm -rf build
