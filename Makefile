# ----------------------------------------------------------------------------
# Makefile    netlists, benches, tests and sign-off
# ----------------------------------------------------------------------------
PYTHON   ?= python3
CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM   := xschem --rcfile cells/xschemrc -n -s -q -x --tcl 'set undo_type memory'

.PHONY: all netlist test line loop trim reference model taps power ripple closing wire_table params logic flow signoff cpu_table wires crossings clean loop_draws step_check
.SECONDARY:

CORNER   ?= tt
CORNERS  := tt ss ff
PARAMS   := $(CORNERS:%=params_%)

# typical-corner loop and its lock transient
all: netlist
	MACKEREL_CORNER=tt $(PYTHON) benches/loop.py --folder build/loop/tt
	$(PYTHON) tools/plot_lock.py build/loop/tt/loop.json doc/lock_transient.png

# netlists from the drawn schematics, then a wire load on every net
netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch cells/%.sym tools/wire_load.py | build/home/.xschem
	HOME=$(CURDIR)/build/home $(XSCHEM) -o build/netlist/drawn $<
	$(PYTHON) tools/wire_load.py build/netlist/drawn/$*.spice $@

build/home/.xschem:
	mkdir -p $@ build/netlist/drawn

# benches at one design corner
line: netlist
	MACKEREL_CORNER=$(CORNER) $(PYTHON) benches/line.py --folder build/line/$(CORNER)

loop: netlist
	MACKEREL_CORNER=$(CORNER) $(PYTHON) benches/loop.py --folder build/loop/$(CORNER)

# bias reference against supply, temperature and power-up, 20 draws a corner, outside CI
REFERENCE_RUNS := $(CORNERS:%=reference_%)

reference: $(REFERENCE_RUNS)

.PHONY: $(REFERENCE_RUNS)
$(REFERENCE_RUNS): reference_%: netlist
	@mkdir -p build/reference
	MACKEREL_CORNER=$* $(PYTHON) benches/reference.py --folder build/reference/$* > build/reference/$*.log 2>&1; \
		status=$$?; tail -12 build/reference/$*.log; exit $$status

# trim ladder settling against the logic's wait, outside CI
trim: netlist
	MACKEREL_CORNER=$(CORNER) $(PYTHON) benches/trim.py --folder build/trim/$(CORNER)

model: netlist
	MACKEREL_CORNER=$(CORNER) $(PYTHON) benches/loop.py --model --folder build/model/$(CORNER)

power: netlist
	MACKEREL_CORNER=$(CORNER) $(PYTHON) benches/power.py --folder build/power/$(CORNER)

# every draw of the taps bench, also after one fails, at tt
taps: netlist
	MACKEREL_CORNER=tt $(PYTHON) benches/taps.py --every-draw --folder build/taps/tt

ripple: netlist
	MACKEREL_CORNER=$(CORNER) $(PYTHON) benches/ripple.py --folder build/ripple/$(CORNER)

# whole transistor loop from 10 ps at tt, about 42 minutes of one core
closing: netlist
	MACKEREL_CORNER=tt $(PYTHON) benches/loop.py --closing --folder build/closing/tt
	$(PYTHON) tools/plot_lock.py build/closing/tt/loop.json doc/closing_transient.png

# loop bench at tt on five mismatch draws besides seed 7, one job a draw, outside CI; a failed draw is logged
DRAW_SEEDS := 3 11 19 23 29
DRAW_RUNS  := $(DRAW_SEEDS:%=loop_draw_%)

loop_draws: $(DRAW_RUNS)

.PHONY: $(DRAW_RUNS)
$(DRAW_RUNS): loop_draw_%: netlist
	@mkdir -p build/loop_draws
	-MACKEREL_CORNER=tt $(PYTHON) benches/loop.py --seed $* --folder build/loop_draws/seed_$* \
		> build/loop_draws/seed_$*.log 2>&1; echo "exit $$?" >> build/loop_draws/seed_$*.log

# loop bench at tt on seed 7 with its own steps (settling 3 ps, ten cycles 2 ps) beside 1 ps in both
STEP_RUNS := step_check_own step_check_1

step_check: $(STEP_RUNS)
	@for step in own 1; do echo "largest time step: $$step"; grep -E "^(cpu|lock_ns|spe_|track_bw|duty_error|power_mw|settle_error|settling|ten cycles)" \
		build/step_check/step_$$step.log; done

.PHONY: $(STEP_RUNS)
step_check_own: netlist
	@mkdir -p build/step_check
	MACKEREL_CORNER=tt $(PYTHON) benches/loop.py --folder build/step_check/step_own > build/step_check/step_own.log 2>&1

step_check_1: netlist
	@mkdir -p build/step_check
	MACKEREL_CORNER=tt $(PYTHON) benches/loop.py --step-ps 1 --folder build/step_check/step_1 \
		> build/step_check/step_1.log 2>&1

# fitted parameter sets of the logic bench, one job a corner
params: $(PARAMS)

.PHONY: $(PARAMS)
$(PARAMS): params_%: netlist
	$(PYTHON) -m model --folder build/params/$* --corner $* --save tests/cases/params_$*.json \
		--note "Written by make params"

# shortest bench of each block at the crossings, outside CI; a failed bench is logged, not fatal
CROSSINGS        := ss_cold ff_hot_low ss_fast_passives ff_slow_passives
CROSSING_line     = benches/line.py
CROSSING_buffer   = benches/buffer.py --seeds 3
CROSSING_detector = benches/detector.py characterise --seed 7
CROSSING_pump     = benches/pump.py
CROSSING_monitor  = benches/monitor.py
CROSSING_divider  = benches/divider.py
CROSSING_RUNS    := $(foreach corner,$(CROSSINGS),$(foreach bench,line buffer detector pump monitor divider,\
                    crossing.$(corner).$(bench)))

crossings: $(CROSSING_RUNS)

.PHONY: $(CROSSING_RUNS)
$(CROSSING_RUNS): crossing.%: netlist
	@mkdir -p build/crossings
	$(eval corner := $(word 1,$(subst ., ,$*)))
	$(eval bench := $(word 2,$(subst ., ,$*)))
	-$(PYTHON) $(CROSSING_$(bench)) --corner $(corner) --folder build/crossings/$(corner)/$(bench) \
		> build/crossings/$(corner).$(bench).log 2>&1; echo "exit $$?" >> build/crossings/$(corner).$(bench).log

# tuning curves from the fitted parameter sets
doc/tuning_curves.png: tools/plot_tuning.py $(PARAMS:%=tests/cases/%.json)
	$(PYTHON) tools/plot_tuning.py $@

# logic bench around the model, no analog corner
logic:
	$(PYTHON) benches/logic.py

# dll_control through the kit's OpenROAD flow, timed at the slow and fast corners
flow:
	$(PYTHON) benches/flow.py

test: netlist
	$(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run signoff/mackerel_phase.toml

# CPU of every bench, corner and fault of the last sign-off run
cpu_table:
	$(PYTHON) tools/cpu_table.py build/signoff/mackerel_phase

# doubled-wire figures against the last sign-off run
WIRE_NOTE ?=
wire_table:
	$(PYTHON) tools/wire_table.py --nominal build/signoff/mackerel_phase/spec \
		--doubled $(wildcard build/signoff/wires*/spec) --output doc/wire_table.md --rst doc/wire_table.rst \
		--note "$(WIRE_NOTE)"

# every row again with doubled wire loads, recorded in the datasheet; the benches may run in parts
WIRE_BENCHES ?= line loop model logic taps ripple flow
WIRE_RUN     ?= wires
WIRE_FLAGS   ?=

wires: netlist
	mkdir -p build/signoff
	signoff sim signoff/mackerel_phase.toml $(WIRE_BENCHES) -D wire=2 $(WIRE_FLAGS) --out build/signoff/$(WIRE_RUN) \
		2>&1 | tee build/signoff/$(WIRE_RUN).log

clean:
	rm -rf build
