CELLS = pulse_gen pfd charge_pump loop_filter bias ring_osc tspc_div2 counter out_buffer phase_sampler
NETLISTS = $(CELLS:%=build/%.spice)
XSCHEM = xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlists test lock-typical phase-noise offset-groups ratio-states clean FORCE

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

# signoff sim exits non-zero while a row of the loop bench misses its limit, so its status is
# ignored here. The plot fails unless the loop bench printed its last figure.
lock-typical: netlists
	-signoff sim signoff/girth.toml loop --corner tt
	python3 -m girth.plots $(LOOP_RUN) 0.7 doc/lock_transient.png "Loop bench at tt, N = 24, 0.2 T phase step"


# The noise budget is part of the model bench; its plot is drawn from that run's saved budget.
phase-noise: netlists
	-signoff sim signoff/girth.toml model --corner tt
	python3 -m girth.noise plot build/signoff/girth.sim.model/spec/model/tt doc/phase_noise.png "Noise budget at tt, N = 24, 6.0 GHz: estimate from the ISF and .noise"

# WORST OFFSET SEED BY DEVICE GROUP
# The study reads the worst seed of the last offset run at CORNER and runs on that run's
# netlist and corner header, so the offset bench must have run at that corner first.
CORNER ?= tt
OFFSET_RUN ?= build/signoff/girth.sim.offset/spec/offset/$(CORNER)
SUPPLY_tt = 0.70
SUPPLY_ss = 0.665
SUPPLY_ff = 0.735
TEMP_tt = 25
TEMP_ss = 125
TEMP_ff = -40
CSCALE_tt = 1.0
CSCALE_ss = 1.2
CSCALE_ff = 0.8

offset-groups:
	@test -n "$(SUPPLY_$(CORNER))" || { echo "no corner $(CORNER): tt, ss or ff"; exit 1; }
	@test -s $(OFFSET_RUN)/command.log || { echo "no offset run at $(CORNER): signoff sim signoff/girth.toml offset --corner $(CORNER)"; exit 1; }
	SIGNOFF_CORNER=$(CORNER) SIGNOFF_PROCESS=$(CORNER) SIGNOFF_VDD=$(SUPPLY_$(CORNER)) \
	SIGNOFF_TEMP=$(TEMP_$(CORNER)) SIGNOFF_CSCALE=$(CSCALE_$(CORNER)) \
	SIGNOFF_HEADER=$(abspath $(OFFSET_RUN))/header.spice \
	SIGNOFF_NETLIST=$(abspath $(OFFSET_RUN))/cells.spice \
	SIGNOFF_DIR=$(CURDIR)/build/offset_groups/$(CORNER) \
	python3 -m girth.offset groups $(OFFSET_RUN)/command.log

# RATIO CHANGE IN EVERY COUNTER STATE
# The ratio_change bench's deck at CORNER again, with NSEL moving in each counter state after the
# windowed NODE rise, four runs at a time. Its table is written to doc/ratio_states_CORNER.md.
RATIO_OUT = build/ratio_states/$(CORNER)/signoff
RATIO_RUN = $(RATIO_OUT)/spec/ratio_change/$(CORNER)
REVISION = $(shell git describe --always --dirty)

ratio-states: netlists
	@test -n "$(SUPPLY_$(CORNER))" || { echo "no corner $(CORNER): tt, ss or ff"; exit 1; }
	-signoff sim signoff/girth.toml ratio_change --corner $(CORNER) --out $(RATIO_OUT)
	@test -s $(RATIO_RUN)/run.sp || { echo "no ratio_change run at $(CORNER)"; exit 1; }
	python3 -m girth.ratiochange states $(CORNER) $(RATIO_RUN) $(SUPPLY_$(CORNER)) $(REVISION) doc/ratio_states_$(CORNER).md
