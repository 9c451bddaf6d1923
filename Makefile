PYTHON ?= python3
CONFIG := signoff/zurin.toml

# The generator registry is the one list of cells.
CELLS := $(shell $(PYTHON) -m zurin.cells)
ifneq ($(.SHELLSTATUS),0)
$(error $(PYTHON) -m zurin.cells could not list the cells)
endif
ifeq ($(strip $(CELLS)),)
$(error the generator registry lists no cells)
endif

SOURCES := tech/rules.toml $(wildcard zurin/*.py zurin/cells/*.py)

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/zurin_site.lef
EXTRACTED := $(CELLS:%=build/extracted/%.spice)

.PHONY: all test clean
.DELETE_ON_ERROR:

all: $(GDS) $(EXTRACTED) $(LEF)

build/gds/%.gds: $(SOURCES)
	$(PYTHON) -m zurin.build --out build/gds $*

# signoff extract matches every listed cell at once
$(EXTRACTED) &: $(GDS) $(wildcard schematics/*.spice)
	signoff extract $(CONFIG)

$(LEF) &: $(GDS)
	$(PYTHON) -m zurin.lef --gds build/gds --out build/lef

test: all
	$(PYTHON) -m pytest -q tests
	status=0; signoff run $(CONFIG) || status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
