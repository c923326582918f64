# julpeakchannel build and checks

PYTHON ?= python3
CELLS_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELLS_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CONTROL := build/control/channel_control.spice
KIT_CELLS := $(shell sed -n 's/^name = "\(sky130_fd_sc_hd__[a-z0-9_]*\)"$$/\1/p' signoff/julpeakchannel.toml)
KIT_EXTRACTED := build/extracted/kit_cells.spice

.PHONY: all deps control benches event test pytest logic signoff wake_kick tail_settling csa_residual recovery startup crossings compare_seeds linearity_sweep kit_cells power_extracted clean

all: control

deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# synthesise the control logic and turn it into kit cells
control: $(CONTROL)

build/control/cells.lib: $(CELLS_LIB)
	mkdir -p build/control
	cp $< $@

build/control/channel_control.json: rtl/channel_control.sv rtl/synth_control.ys build/control/cells.lib
	TMPDIR=/tmp yosys -q -l build/control/synth.log -s rtl/synth_control.ys

$(CONTROL): build/control/channel_control.json tools/control_spice.py
	$(PYTHON) tools/control_spice.py $< $(CELLS_SPICE) $@

# the kit cells used, extracted from the kit's layouts, for runs outside signoff
kit_cells: $(KIT_EXTRACTED)

$(KIT_EXTRACTED): signoff/julpeakchannel.toml
	signoff extract signoff/julpeakchannel.toml $(KIT_CELLS) --out build/extract_work
	@cat $(KIT_CELLS:%=build/extracted/%.spice) > $@

# regenerate the whole-channel decks from their schedules
benches:
	$(PYTHON) tools/make_benches.py

# one 4.9 fC event through the whole channel at tt, with its progress every 20 s
EVENT_LOGS := build/event/spec/event/tt/*.log
event: deps control
	mkdir -p build
	@echo "event: one 4.9 fC event at tt, about 5 minutes"
	@signoff sim signoff/julpeakchannel.toml event --corner tt --out build/event > build/event.log 2>&1 & pid=$$!; \
	start=$$(date +%s); shown=0; \
	while kill -0 $$pid 2>/dev/null; do \
		sleep 20; \
		cat $(EVENT_LOGS) 2>/dev/null | grep '^event:' > build/event.progress; \
		tail -n +$$((shown + 1)) build/event.progress; shown=$$(wc -l < build/event.progress); \
		echo "event: running for $$(($$(date +%s) - start)) s"; \
	done; \
	wait $$pid; status=$$?; cat build/event.log; exit $$status

# runs outside CI, recorded in the design review
wake_kick: control $(KIT_EXTRACTED)
	$(PYTHON) benches/wake_kick.py

tail_settling: control $(KIT_EXTRACTED)
	$(PYTHON) benches/tail_settling.py

csa_residual:
	$(PYTHON) benches/csa_residual.py

# each block's shortest bench at the crossings of the ranges
crossings: control
	$(PYTHON) tools/crossings.py $(BENCHES)

# the linearity bench with all seven charges at one corner: make linearity_sweep CORNER=ss
linearity_sweep: control
	LINEARITY_SWEEP=1 signoff sim signoff/julpeakchannel.toml linearity --corner $(CORNER) --samples 0 --out build/linearity_sweep/$(CORNER)

# the comparator at the nominal draw and the five seeds of the linearity bench
compare_seeds: control
	signoff sim signoff/julpeakchannel.toml compare --corner tt --samples 5 --out build/compare_seeds

# the front end alone at one corner: make recovery CORNER=ss
# recovery: through CLAMP and the reset sequence; startup: from a supply ramp to its first RESET
# the phase is the clock's Ts at each corner with the kit cells extracted (clock_start)
CORNER ?= tt
PHASE_tt := 25.95n
PHASE_ss := 35.40n
PHASE_ff := 19.61n

recovery startup: $(KIT_EXTRACTED)
	@test -n "$(PHASE_$(CORNER))" || { echo "$@: no corner $(CORNER), the corners are tt, ss and ff"; exit 1; }
	mkdir -p build/$@/$(CORNER)
	cp $(KIT_EXTRACTED) build/$@/$(CORNER)/kit_cells.spice
	printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n' > build/$@/$(CORNER)/.spiceinit
	$(PYTHON) -c "from julpeak import kit; print(kit.header(kit.corner('$(CORNER)')) + '.param phase=$(PHASE_$(CORNER))')" \
		> build/$@/$(CORNER)/header.spice
	@cd build/$@/$(CORNER) && ngspice -b ../../../benches/$@.sp > $@.log 2>&1; status=$$?; \
		grep -E '^($@:|[a-z0-9_]+ = )' $@.log; \
		if grep -qE '^[a-z0-9_]+ = *$$' $@.log; then echo "$@: a figure came out empty, see build/$@/$(CORNER)/$@.log"; exit 1; fi; exit $$status

# the power deck at tt with every kit cell extracted, where signoff extracts only those that the deck places
POWER_RUN := build/power_extracted
power_extracted: control $(KIT_EXTRACTED)
	mkdir -p $(POWER_RUN)
	printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n' > $(POWER_RUN)/.spiceinit
	$(PYTHON) -c "from julpeak import kit; print(kit.header(kit.corner('tt'))); kit.netlist('$(POWER_RUN)')" > $(POWER_RUN)/header.spice
	sed -e '/^\.include \.\.\/circuits\//d' \
		-e 's|^\.include .*sky130_fd_sc_hd\.spice$$|.include header.spice\n.include cells.spice\n.include $(CELLS_SPICE)|' \
		benches/power.sp > $(POWER_RUN)/power.sp
	cd $(POWER_RUN) && ngspice -b power.sp > power.log 2>&1
	SIGNOFF_DIR=$(POWER_RUN) SIGNOFF_VDD=1.8 $(PYTHON) benches/power_post.py

# reset test of the control logic in Icarus
logic:
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/reset_tb rtl/channel_control.sv tests/control/reset_tb.sv
	for start in zeros ones unknown; do for held in 0 1; do \
		vvp -n build/logic/reset_tb +start=$$start +held=$$held || exit 1; done; done

pytest:
	$(PYTHON) -m pytest -q tests

signoff: control
	signoff run signoff/julpeakchannel.toml | tee build/signoff.log
	tail -n 1 build/signoff.log | grep -E '^SIGNOFF (PASS|OPEN)( |$$)'

test: deps control pytest logic signoff

clean:
	rm -rf build
