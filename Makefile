VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup test signoff check modulator cycle-time layout lvs-klayout npc-rules crossings cosim noise-seeds plots clean

setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup layout build/merged/cds_integrator.spice
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

check: test lvs-klayout npc-rules signoff

modulator: setup
	signoff sim signoff/dogwatch.toml tracking --corner tt

# CPU seconds a cycle of one transistor modulator run at tt, high range, half scale: the two
# cycles that place the step guides and the 293.5 cycles from RST. Run it on an idle machine.
# The run is judged by its bitstream figure, not by signoff sim's exit status, which also
# judges rows written for other levels.
cycle-time: setup
	$(PYTHON) -c "import resource, subprocess, sys; \
	run = subprocess.run(['signoff', 'sim', 'signoff/dogwatch.toml', 'tracking', '--corner', 'tt', \
	'--at', 'lowrange=0', '--at', 'level=0.5', '-j', '1', '--out', 'build/cycle-time'], \
	capture_output=True, text=True); \
	print(run.stdout + run.stderr, end=''); \
	'error_pct=' in run.stdout or sys.exit('the modulator run printed no bitstream figure'); \
	usage = resource.getrusage(resource.RUSAGE_CHILDREN); \
	print(f'cpu_s_per_cycle = {(usage.ru_utime + usage.ru_stime) / 295.7:.2f}')"

# LAYOUT
# The kit's KLayout device cells draw only with gdsfactory 8.5.0, in a venv that sees the
# klayout module of PYTHON_EXE.
LAYOUT_VENV := build/layout-venv
LAYOUT_PYTHON := $(LAYOUT_VENV)/bin/python3
LVS_SCHEMATIC ?= circuits/cds_integrator.spice
LVS_DIR := $(abspath build/lvs-klayout)

layout: build/gds/cds_integrator.gds

$(LAYOUT_VENV)/.installed: layout/requirements.txt
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE must name a Python with the klayout module"; exit 1; }
	$(PYTHON_EXE) -m venv --system-site-packages $(LAYOUT_VENV)
	$(LAYOUT_PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r layout/requirements.txt
	touch $@

build/gds/cds_integrator.gds: layout/cds_integrator.py $(LAYOUT_VENV)/.installed
	$(LAYOUT_PYTHON) layout/cds_integrator.py $@

# Magic's netlist of the drawn first integrator with each device's parallel fingers as one
# instance; every bench of the modulator simulates it, at under half the CPU time.
build/merged/cds_integrator.spice: build/gds/cds_integrator.gds layout/merge_fingers.py
	signoff extract signoff/cds_integrator.toml cds_integrator --to build/magic
	@mkdir -p $(@D)
	python3 layout/merge_fingers.py build/magic/cds_integrator.spice $@

# The kit's KLayout LVS deck, with the schematic written as M and C elements in SI units
lvs-klayout: build/gds/cds_integrator.gds
	rm -rf $(LVS_DIR) && mkdir -p $(LVS_DIR)
	python3 layout/cdl.py $(LVS_SCHEMATIC) > $(LVS_DIR)/cds_integrator.cdl
	klayout -b -r $(PDK_ROOT)/sky130A/libs.tech/klayout/lvs/sky130.lvs \
	    -rd input=$(abspath build/gds/cds_integrator.gds) -rd schematic=$(LVS_DIR)/cds_integrator.cdl \
	    -rd report=$(LVS_DIR)/cds_integrator.lvsdb -rd target_netlist=$(LVS_DIR)/cds_integrator.cir \
	    -rd thr=1 -rd run_mode=deep -rd lvs_sub=VSS -rd schematic_simplify=true \
	    > $(LVS_DIR)/lvs.log 2>&1 || { tail -3 $(LVS_DIR)/lvs.log; exit 1; }
	@test -s $(LVS_DIR)/cds_integrator.lvsdb || { echo "no LVS report"; exit 1; }
	@grep -q "Netlists match" $(LVS_DIR)/lvs.log || { echo "no match in $(LVS_DIR)/lvs.log"; exit 1; }
	@echo "KLayout LVS: cds_integrator matches $(LVS_SCHEMATIC)"

# NPC rules outside areaid:core that the kit's KLayout DRC deck leaves out
npc-rules: build/gds/cds_integrator.gds
	$(PYTHON_EXE) layout/npc_rules.py build/gds/cds_integrator.gds

# CROSSINGS
# Each bench runs once at each crossing corner, outside CI, in its own folder, so `make -j2
# crossings` runs two at a time. Benches are listed in the order to run them; set
# CROSSING_BENCHES to run fewer.
CROSSING_CORNERS := slow_cold fast_hot_low_supply slow_hot fast_cold_high_supply slow_low_passives fast_high_passives
CROSSING_BENCHES := bias comparator clock_gen loop trim_taps offset loop2 trim
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),build/crossings/$(bench).$(corner).log))

.PHONY: $(CROSSING_RUNS)
$(CROSSING_RUNS): build/crossings/%.log: setup
	@mkdir -p build/crossings
	@run=$*; command="signoff sim crossings/crossings.toml $${run%%.*} --corner $${run#*.} --out build/crossings/$$run"; \
	echo "$$command"; { echo "$$command"; $$command 2>&1; echo "exit status $$?"; } > $@

crossings: $(CROSSING_RUNS)
	@status=0; for log in $(CROSSING_RUNS); do \
	  run=$$(basename $$log .log); \
	  grep -E "^($${run%%.*} $${run#*.}:|row )" $$log || echo "$${run%%.*} $${run#*.}: no figures"; \
	  grep -qx "exit status 0" $$log || { echo "$${run%%.*} $${run#*.}: signoff sim $$(tail -1 $$log), see $$log"; status=1; }; \
	done > build/crossings/figures.txt; \
	echo "== build/crossings/figures.txt"; cat build/crossings/figures.txt; exit $$status

# D_COSIM
# The calibration logic with 256-cycle counts, built by ngspice's vlnggen, steps the trim code of
# the transistor modulator at tt, outside CI. It runs 2,125 cycles, some two to three hours.
cosim: setup layout
	signoff sim cosim/cosim.toml cosim --corner tt --out build/cosim

# NOISE SEEDS
# The high-range spectrum at ff_hot again at eight seeds of the model's noise, outside CI.
NOISE_SEEDS := 1 2 3 4 5 6 7 8

noise-seeds: setup layout
	@for seed in $(NOISE_SEEDS); do \
	  MODEL_SEED=$$seed signoff sim signoff/dogwatch.toml spectrum --corner ff_hot --at lowrange=0 \
	    --out build/noise-seeds/$$seed > build/noise-seeds.$$seed.log 2>&1; \
	  grep -h "sndr_db" build/noise-seeds.$$seed.log | head -1; \
	done | $(PYTHON) -m dogwatch.seeds

# PLOTS
# The datasheet's curves, from a signoff run of signoff/dogwatch.toml and the d_cosim run
plots: setup
	$(PYTHON) doc/plots.py --build build/signoff/dogwatch --cosim build/cosim/spec/cosim/tt --out doc

clean:
	rm -rf build
