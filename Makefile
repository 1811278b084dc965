# frost-drive: benches at typical, tests and sign-off

CONFIG := signoff/frost_drive.toml
CORE_CONFIG := signoff/frost_drive_core.toml
GDS := build/gds/frost_drive.gds
LEF := build/gds/frost_drive.lef
RUNS := build/signoff/frost_drive
CORE_RUNS := build/signoff/frost_drive_core
BENCHES := loop step smallstep offset supply hold noise psrr stage3 operating
PYTHON ?= python3

# Records outside CI, on the sign-off's netlists (the extracted core) by default;
# SIM_FLAGS=--schematic runs them on the schematic instead.
SIM_FLAGS ?=
JOBS := 3

SWEEP_CORNERS := tt,ss_hot,ff_hot,ff_cold
SWEEP_LOADS := 50p,100p,200p,300p,400p,500p,600p
SWEEP_RUNS := build/load_sweep
SWEEP = $(strip signoff sim $(CONFIG) loop step --corner $(SWEEP_CORNERS) --at cload=$(SWEEP_LOADS) -j $(JOBS) --out $(SWEEP_RUNS) $(SIM_FLAGS))

CROSSING_CONFIG := benches/crossings.toml
CROSSING_CORNERS := ff_hot_3v0,ss_hot_bcs,ff_cold_wcs,tt_cold_3v0,tt_hot_3v6
CROSSING_BENCHES := operating stage3 loop smallstep step pd wake wake_long wake_moved powerup_slow hold range
CROSSING = $(strip signoff sim $(CROSSING_CONFIG) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) -j $(JOBS) --out build/crossings $(SIM_FLAGS))

SPREAD_CONFIG := benches/spread.toml
SPREAD_CORNERS := tt,ss_hot,ss_cold,ff_hot,ff_cold
SPREAD_SAMPLES := 30
STEP_SAMPLES := 10
SPREAD_MODEL_CORNERS = signoff sim $(SPREAD_CONFIG) settling --corner $(SPREAD_CORNERS) -j $(JOBS) --out build/spread/model_corners
SPREAD_MODEL_SAMPLES = signoff sim $(SPREAD_CONFIG) settling --corner tt --samples $(SPREAD_SAMPLES) -j $(JOBS) --out build/spread/model_samples
SPREAD_STEP_CORNERS = signoff sim $(CONFIG) step --corner $(SPREAD_CORNERS) -j $(JOBS) --out build/spread/step_corners
SPREAD_STEP_SAMPLES = signoff sim $(CONFIG) step --corner tt --samples $(STEP_SAMPLES) -j $(JOBS) --out build/spread/step_samples

.PHONY: all typical $(BENCHES) gds test pytest signoff load-sweep crossings spread budgets plots datasheet clean

all: typical

typical: $(BENCHES)

$(BENCHES): gds
	signoff sim $(CONFIG) $@ --corner tt

gds: $(GDS) $(LEF)

$(GDS) $(LEF) &: layout/frost_drive.py layout/lef.py cells/frost_drive.sp
	$(PYTHON) layout/frost_drive.py --out $(GDS) --lef $(LEF)

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: gds
	signoff run $(CORE_CONFIG)
	signoff run $(CONFIG)

# signoff sim exits 1 when a figure misses a row, which these records keep.
# The generators refuse a log with a void run, a missing run or no closing line.
load-sweep: gds
	mkdir -p build
	$(SWEEP) > build/load_sweep.log || test $$? -eq 1
	$(PYTHON) -m frostdrive.load_sweep --log build/load_sweep.log --runs $(SWEEP_RUNS) \
	    --config $(CONFIG) --corners $(SWEEP_CORNERS) --loads $(SWEEP_LOADS) \
	    --command "$(SWEEP)" --out doc/load_sweep.md

crossings: gds
	mkdir -p build
	$(CROSSING) > build/crossings.log || test $$? -eq 1
	$(PYTHON) -m frostdrive.crossings --log build/crossings.log --runs build/crossings \
	    --config $(CROSSING_CONFIG) --benches $(CROSSING_BENCHES) \
	    --corners $(CROSSING_CORNERS) --command "$(CROSSING)" --out doc/crossings.md

# The model and the transistors' step bench over the corners and mismatch at tt.
# A run that fails is listed in doc/spread.md, so the runs' exit codes are not kept.
spread: gds
	rm -rf build/spread
	mkdir -p build/spread doc/plots
	-$(SPREAD_MODEL_CORNERS) > build/spread/model_corners.log
	-$(SPREAD_MODEL_SAMPLES) > build/spread/model_samples.log
	-$(SPREAD_STEP_CORNERS) > build/spread/step_corners.log
	-$(SPREAD_STEP_SAMPLES) > build/spread/step_samples.log
	$(PYTHON) -m frostdrive.spread --runs build/spread --samples $(SPREAD_SAMPLES) \
	    --step-samples $(STEP_SAMPLES) --command "$(SPREAD_MODEL_CORNERS)" \
	    --command "$(SPREAD_MODEL_SAMPLES)" --command "$(SPREAD_STEP_CORNERS)" \
	    --command "$(SPREAD_STEP_SAMPLES)" --out doc/spread.md --plot doc/plots/spread.png

# The offset budget and the noise split, on the schematic twin at tt (not in CI).
# The generator runs signoff sim into build/budgets, one simulation at a time.
budgets:
	$(PYTHON) -m frostdrive.model.budgets --runs build/budgets --log build/budgets.log --out doc/budgets.md

# Datasheet plots and doc/layout.png from the last `signoff run $(CONFIG)`, and the 200 pF
# range at 500 pF from the load sweep. The generator refuses a sign-off run whose inputs differ
# from this checkout and sweep runs whose netlist or deck differ from the sign-off's, so run
# `make signoff` and `make load-sweep` first.
plots:
	$(PYTHON) -m frostdrive.plots --runs $(RUNS) --config $(CONFIG) --out doc/plots --layout doc/layout.png \
	    --sweep $(SWEEP_RUNS) --sweep-corners $(SWEEP_CORNERS)

# doc/datasheet.md from doc/datasheet.md.in, the last `signoff run` of both configurations and
# the run folders of `make budgets`. The generator refuses sign-off runs whose inputs differ
# from this checkout, so run `make signoff` and `make budgets` first.
datasheet:
	$(PYTHON) -m frostdrive.datasheet --runs $(RUNS) --config $(CONFIG) --core-runs $(CORE_RUNS) \
	    --core-config $(CORE_CONFIG) --budgets build/budgets --budgets-log build/budgets.log \
	    --template doc/datasheet.md.in --out doc/datasheet.md

clean:
	rm -rf build .pytest_cache
