PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
DESIGN ?= designs/column.toml
CONFIGS := core pixel

.PHONY: all cells unit relations reports signoff crossings test clean

all: $(BIN)/ringsizer
	$(BIN)/ringsizer all $(DESIGN)

$(BIN)/ringsizer: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --no-cache-dir -e '.[test]'
	touch $@

# committed copies of the emitted views and bench decks, held equal by the rebuilt check
cells: all
	cp build/cells/*.sch build/cells/*.sym build/cells/*.spice build/cells/xschemrc cells/
	cp build/benches/*.sp benches/

unit: $(BIN)/ringsizer
	$(BIN)/python -m pytest -q

# the reference relations in short form, simulated at schematic level
relations: $(BIN)/ringsizer
	/usr/bin/time -f "relations: %U s user, %S s system, %e s elapsed" $(BIN)/ringsizer relations $(DESIGN)

# committed copy of the relations report, written by the relations stage
reports: relations
	mkdir -p reports
	cp build/reports/relations.md reports/

# judges what was last built, running every configuration and printing the pending list before the verdict
signoff: $(BIN)/ringsizer
	@status=0; \
	for config in $(CONFIGS); do \
	  /usr/bin/time -f "signoff run $$config: %U s user, %S s system, %e s elapsed" \
	    signoff run signoff/$$config.toml || status=1; \
	done; \
	echo; echo "signoff/pending, the rows still open:"; \
	grep -vE '^[[:space:]]*(#|$$)' signoff/pending; \
	exit $$status

# the transfer bench at the crossings of the supply, temperature and wiring ranges, outside CI
crossings: $(BIN)/ringsizer
	/usr/bin/time -f "signoff run crossings: %U s user, %S s system, %e s elapsed" \
	  signoff run signoff/crossings.toml --only spec

test: all unit relations signoff

clean:
	rm -rf build
