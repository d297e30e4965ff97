CELLS = pulse_gen pfd charge_pump loop_filter bias ring_osc tspc_div2 counter out_buffer
NETLISTS = $(CELLS:%=build/%.spice)
XSCHEM = xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlists test lock-typical clean FORCE

all: netlists

netlists: $(NETLISTS)

# Netlists are written again on every build, from the schematics
build/%.spice: xschem/%.sch FORCE
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@test -s build/xschem/$*.spice || { echo "xschem wrote no netlist for $*"; exit 1; }
	python3 tools/wireload.py build/xschem/$*.spice > $@

test: netlists
	python3 -m pytest -q tests

clean:
	rm -rf build

FORCE:

LOOP_RUN = build/signoff/girth.sim.loop/spec/loop/tt

# signoff sim exits non-zero while a row of the loop bench has no figure (model_agreement),
# so its status is ignored here. The plot fails unless the loop bench printed its last figure.
lock-typical: netlists
	-signoff sim signoff/girth.toml loop --corner tt
	python3 -m girth.plots $(LOOP_RUN) 0.7 doc/lock_transient.png "Loop bench at tt, N = 24, 0.2 T phase step"

