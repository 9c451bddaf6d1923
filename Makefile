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

CORNERS := $(shell $(PYTHON) -m zurin.characterise --corners)
ifneq ($(.SHELLSTATUS),0)
$(error $(PYTHON) -m zurin.characterise could not read the corners)
endif

LAYOUT_SOURCES := tech/rules.toml zurin/rules.py zurin/template.py zurin/draw.py zurin/layers.py zurin/build.py \
	$(wildcard zurin/cells/*.py)

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/zurin_site.lef
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
CHARACTERISED := $(CORNERS:%=build/characterise/%.json)
LIBERTY := $(CORNERS:%=build/lib/zurin_%.lib)
TYPICAL := build/lib/zurin_typ_1p20V_25C.lib
VERILOG := $(CELLS:%=build/verilog/%.v)
MARGINS := build/margins/margins.txt
KIT_FLOP := build/compare/kit/sg13g2_dfrbp_1.spice
KIT_COMPARE := build/compare/kit_compare.txt
WINDOW := build/window/window.txt
WINDOW_DECK := build/window/window.sp

.PHONY: all test clean
.DELETE_ON_ERROR:

all: $(GDS) $(EXTRACTED) $(LEF) $(LIBERTY) $(VERILOG) $(MARGINS) $(KIT_COMPARE) $(WINDOW) $(WINDOW_DECK)

build/gds/%.gds: $(LAYOUT_SOURCES)
	$(PYTHON) -m zurin.build --out build/gds $*

# signoff extract matches every listed cell at once
$(EXTRACTED) &: $(GDS) $(wildcard schematics/*.spice)
	signoff extract $(CONFIG)

$(LEF) &: $(GDS) zurin/lef.py
	$(PYTHON) -m zurin.lef --gds build/gds --out build/lef

$(CHARACTERISED) &: $(EXTRACTED) zurin/characterise.py zurin/latch.py zurin/function.py zurin/netlist.py zurin/output.py signoff/zurin.limits.toml
	$(PYTHON) -m zurin.characterise --extracted build/extracted --out build/characterise

$(LIBERTY) &: $(CHARACTERISED) $(LEF) zurin/liberty.py zurin/characterise.py
	$(PYTHON) -m zurin.liberty --lef build/lef --out build/lib $(CHARACTERISED)

$(VERILOG) &: $(TYPICAL) $(wildcard models/*.v) zurin/verilog.py
	$(PYTHON) -m zurin.verilog --liberty $(TYPICAL) --models models --out build/verilog

$(MARGINS): $(EXTRACTED) benches/margins.py zurin/characterise.py zurin/netlist.py signoff/zurin.limits.toml
	$(PYTHON) benches/margins.py build/extracted --out build/margins

# The kit flip-flop is extracted beside our cells for the comparison only, never signed off as ours
$(KIT_FLOP):
	signoff extract $(CONFIG) sg13g2_dfrbp_1 --to build/compare/kit --out build/compare/signoff

$(KIT_COMPARE): $(EXTRACTED) $(KIT_FLOP) $(WINDOW) lef/zr_idff_1.lef lef/zr_eclk_1.lef benches/kit_compare.py \
	benches/margins.py zurin/characterise.py zurin/netlist.py signoff/zurin.limits.toml
	$(PYTHON) benches/kit_compare.py build/extracted --kit $(KIT_FLOP) --window $(WINDOW) --out build/compare

$(WINDOW): $(EXTRACTED) benches/window_edges.py benches/margins.py zurin/characterise.py zurin/netlist.py signoff/zurin.limits.toml
	$(PYTHON) benches/window_edges.py build/extracted --out build/window

$(WINDOW_DECK): benches/window_bench.py benches/window.toml benches/margins.py signoff/zurin.limits.toml
	$(PYTHON) benches/window_bench.py --deck $@

test: all
	$(PYTHON) -m pytest -q tests
	status=0; signoff run $(CONFIG) || status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build

include block/block.mk
