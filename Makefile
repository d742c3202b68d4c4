PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
RINGSIZER := $(BIN)/ringsizer
DESIGN ?= designs/column.toml
CONFIGS := core pixel
TIME := /usr/bin/time -f
TESTS := $(patsubst tests/%.py,%,$(wildcard tests/test_*.py))
JOBS ?= $(shell nproc)

# the floors of the package; a stage is made again when its own module, a floor below it or its inputs change
GROUND := $(addprefix ringsizer/,__init__.py kit.py corners.py designfile.py waves.py aside.py)
DEVICES := $(addprefix ringsizer/,characterise.py wirecap.py draw.py transfer.py mismatch.py startup.py lock.py passive.py supplystep.py)
MODEL := $(addprefix ringsizer/,device.py model.py latchup.py)
BELOW_SIZE := $(GROUND) $(DEVICES) $(MODEL)

SIZING := build/size/column.json
LATCHUP := build/latchup/column.json
CELLS := build/cells/cco_column.spice
DEVICE_INDEX := build/devices/devices.json
STRIP := build/gds/cco_column.gds
PREDICTION := build/predict/bench.json
GRID := build/grid/column.json
LOOP := build/loop/column.json
REPLICA := build/replica/cco_replica.spice

.PHONY: all cells unit relations relations-short signoff crossings test clean

all: $(SIZING) $(LATCHUP) $(CELLS) $(STRIP) $(PREDICTION) $(GRID) $(LOOP) $(REPLICA)

$(RINGSIZER): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --no-cache-dir -e '.[test]'
	touch $@

# The size stage makes the device tables it reads, and rewrites the sizing only where it changed, so the stages
# after it run again only for a new sizing.
build/size/made: $(DESIGN) $(BELOW_SIZE) ringsizer/size.py $(RINGSIZER)
	$(RINGSIZER) size $(DESIGN)
	$(RINGSIZER) characterise $(DESIGN)
	touch $@

$(SIZING): build/size/made
	@test -f $@

$(LATCHUP): $(SIZING) $(BELOW_SIZE)
	$(RINGSIZER) latchup $(DESIGN)

$(CELLS): $(SIZING) $(BELOW_SIZE) ringsizer/size.py ringsizer/emit.py
	$(RINGSIZER) emit $(DESIGN)

$(DEVICE_INDEX): $(SIZING) $(GROUND) ringsizer/draw.py
	$(RINGSIZER) draw $(DESIGN)

$(STRIP): $(DEVICE_INDEX) $(GROUND) $(DEVICES) ringsizer/place.py
	$(RINGSIZER) place $(DESIGN)

$(PREDICTION): $(SIZING) $(STRIP) $(BELOW_SIZE) ringsizer/predict.py
	$(RINGSIZER) predict $(DESIGN)

$(GRID): $(SIZING) $(STRIP) $(PREDICTION) $(BELOW_SIZE) ringsizer/predict.py ringsizer/grid.py
	$(RINGSIZER) grid $(DESIGN)

$(LOOP): $(SIZING) $(PREDICTION) $(GRID) $(BELOW_SIZE) ringsizer/loop.py
	$(RINGSIZER) loop $(DESIGN)

$(REPLICA): $(SIZING) $(LOOP) $(GRID) $(BELOW_SIZE) ringsizer/size.py ringsizer/loop.py ringsizer/emit.py \
            ringsizer/loopcells.py ringsizer/replica.py
	$(RINGSIZER) replica $(DESIGN)

# committed copies of the emitted views and bench decks, held equal by the rebuilt check
cells: all
	cp build/cells/*.sch build/cells/*.sym build/cells/*.spice build/cells/xschemrc cells/
	cp build/benches/*.sp benches/
	cp build/replica/cco_replica.sch build/replica/cco_replica.sym build/replica/cco_replica.spice cells/
	mkdir -p cells/sim && cp build/replica/sim/cco_replica.spice cells/sim/
	cp build/replica/lock.sp build/replica/supply_step.sp benches/

# The unit tests, one pytest a test file and as many side by side as the machine has cores. Each file's closing
# line is printed, then the sum. Each pytest has a temporary folder of its own, because pytest removes the older
# ones that it finds in a shared folder, those of the sessions still running among them.
unit: all
	@rm -rf build/unit && mkdir -p build/unit
	@$(TIME) "unit tests: %U s user, %S s system, %e s elapsed" \
	  sh -c 'printf "%s\n" $(TESTS) | xargs -P $(JOBS) -I {} sh -c \
	    "$(BIN)/python -m pytest -q -p no:cacheprovider --basetemp=build/unit/{}.tmp tests/{}.py > build/unit/{}.log 2>&1 || { cat build/unit/{}.log; exit 1; }"'; \
	  status=$$?; \
	  closing=$$(tail -q -n 1 build/unit/*.log); echo "$$closing"; \
	  echo "$$closing" | awk '{ for (i = 1; i < NF; i++) { \
	    if ($$(i+1) ~ /^passed/) passed += $$i; if ($$(i+1) ~ /^(failed|errors?)/) failed += $$i } } \
	    END { printf "unit: %d passed, %d failed\n", passed, failed }'; \
	  exit $$status

# the reference relations in short form, the runs at the ends of each tolerance band
relations-short: all
	$(TIME) "relations, short form: %U s user, %S s system, %e s elapsed" $(RINGSIZER) relations $(DESIGN)

# the relations in full, with the bisections that give the simulated figures, outside CI; the report is committed
relations: all
	$(TIME) "relations, full: %U s user, %S s system, %e s elapsed" $(RINGSIZER) relations --full $(DESIGN)
	mkdir -p reports
	cp build/reports/relations_full.md reports/relations.md

# judges what was last built, running every configuration, prints the ngspice time of each core bench, holds the
# lock bench's lock time at tt to the loop model's and prints the pending list
signoff: all
	@status=0; \
	for config in $(CONFIGS); do \
	  $(TIME) "signoff run $$config: %U s user, %S s system, %e s elapsed" \
	    signoff run signoff/$$config.toml || status=1; \
	done; \
	echo; for bench in build/signoff/core/spec/*/; do \
	  awk -v name=$$(basename $$bench) '/Total analysis time \(seconds\)/ { total += $$NF; runs++ } \
	    END { printf "bench %s: %.0f s of ngspice analysis time in %d runs\n", name, total, runs }' \
	    $$(find $$bench -name run.log | sort); \
	done; \
	echo; $(BIN)/python -m ringsizer.lock compare build/signoff/core/spec/lock/tt --corner tt || status=1; \
	echo; echo "signoff/pending, the rows still open:"; \
	grep -vE '^[[:space:]]*(#|$$)' signoff/pending; \
	exit $$status

# the transfer and lock benches at the crossings of the supply, temperature and wiring ranges, outside CI
crossings: all
	$(TIME) "signoff run crossings: %U s user, %S s system, %e s elapsed" \
	  signoff run signoff/crossings.toml --only spec

# The parts run one after another, because ngspice runs that share the cores with another part's take several
# times their CPU time. Inside the build, the latch-up, emit and draw stages run side by side.
test: $(RINGSIZER)
	$(TIME) "build: %U s user, %S s system, %e s elapsed" $(MAKE) --no-print-directory -j 3 --output-sync=target all
	$(MAKE) --no-print-directory unit
	$(MAKE) --no-print-directory relations-short
	$(MAKE) --no-print-directory signoff

clean:
	rm -rf build
