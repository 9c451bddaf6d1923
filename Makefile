PYTHON ?= python3
CONFIG := signoff/zurin.toml
CELLS := zr_inv_2 zr_tap zr_fill_1 zr_fill_4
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
