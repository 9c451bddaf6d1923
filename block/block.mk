# ROUTED BLOCK
BLOCK_DIR := build/block
BLOCK_KIT := $(PDK_ROOT)/ihp-sg13g2
BLOCK_TECH_LEF := $(BLOCK_KIT)/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
BLOCK_LAYER_MAP := $(BLOCK_KIT)/libs.tech/klayout/tech/sg13g2.map
FLOW_HOME ?= /opt/orfs/flow
BLOCK_RCX_RULES := $(FLOW_HOME)/platforms/ihp-sg13g2/rcx_patterns.rules
BLOCK_SITE_LEF := $(filter %/zurin_site.lef,$(LEF))
BLOCK_CELL_LEF := $(filter-out $(BLOCK_SITE_LEF),$(LEF))
BLOCK_LIBERTY := $(LIBERTY)
BLOCK_THREADS := $(shell n=$$(nproc); echo $$(( n < 2 ? n : 2 )))
BLOCK_ROUTED := $(addprefix $(BLOCK_DIR)/chains.,odb def v spef access)

# Cells that OpenSTA may link as black boxes, since they have no Liberty view yet
BLOCK_NO_LIBERTY := $(shell $(PYTHON) -m zurin.characterise --no-liberty)
ifneq ($(.SHELLSTATUS),0)
$(error $(PYTHON) -m zurin.characterise could not list the cells without a Liberty view)
endif

# Site, track offsets and pitches, and rail width from the rule table
BLOCK_TEMPLATE := $(shell $(PYTHON) -c 'from zurin.rules import Rules; r = Rules(); print(r.template("site"), *(f"{r.to_um(r.template(key)):g}" for key in ("metal1_track_offset", "metal1_track_pitch", "metal2_track_offset", "metal2_track_pitch", "rail_width")))')
ifneq ($(.SHELLSTATUS),0)
$(error $(PYTHON) could not read the cell template from tech/rules.toml)
endif

all: $(BLOCK_DIR)/chains.gds $(BLOCK_DIR)/access.txt $(BLOCK_DIR)/timing.txt

$(BLOCK_ROUTED) &: block/flow.tcl block/chains.v $(LEF) $(BLOCK_TECH_LEF) $(BLOCK_RCX_RULES) tech/rules.toml zurin/rules.py
	mkdir -p $(BLOCK_DIR)
	BLOCK_OUT=$(BLOCK_DIR) BLOCK_THREADS=$(BLOCK_THREADS) BLOCK_NETLIST=block/chains.v \
	TECH_LEF=$(BLOCK_TECH_LEF) SITE_LEF=$(BLOCK_SITE_LEF) CELL_LEFS='$(BLOCK_CELL_LEF)' \
	SITE=$(word 1,$(BLOCK_TEMPLATE)) METAL1_TRACKS='$(wordlist 2,3,$(BLOCK_TEMPLATE))' \
	METAL2_TRACKS='$(wordlist 4,5,$(BLOCK_TEMPLATE))' RAIL_WIDTH=$(word 6,$(BLOCK_TEMPLATE)) \
	RCX_RULES=$(BLOCK_RCX_RULES) \
	openroad -exit -no_init -no_splash block/flow.tcl > $(BLOCK_DIR)/flow.log 2>&1 \
	  || { tail -n 20 $(BLOCK_DIR)/flow.log; exit 1; }

$(BLOCK_DIR)/chains.gds: block/merge.py $(BLOCK_DIR)/chains.def $(GDS) $(LEF) $(BLOCK_TECH_LEF) $(BLOCK_LAYER_MAP)
	$(PYTHON) block/merge.py --def $(BLOCK_DIR)/chains.def --map $(BLOCK_LAYER_MAP) \
	  --lef $(BLOCK_TECH_LEF) $(BLOCK_SITE_LEF) $(BLOCK_CELL_LEF) --gds $(GDS) --out $@

$(BLOCK_DIR)/access.txt: zurin/access.py zurin/rules.py $(BLOCK_DIR)/chains.access $(BLOCK_CELL_LEF) tech/rules.toml
	$(PYTHON) -m zurin.access --points $(BLOCK_DIR)/chains.access --lef $(BLOCK_CELL_LEF) --out $@

$(BLOCK_DIR)/timing.txt: block/sta.tcl block/chains.sdc $(BLOCK_DIR)/chains.v $(BLOCK_DIR)/chains.spef $(BLOCK_LIBERTY)
	BLOCK_OUT=$(BLOCK_DIR) BLOCK_SDC=block/chains.sdc BLOCK_LIBERTY='$(BLOCK_LIBERTY)' \
	BLOCK_NO_LIBERTY='$(BLOCK_NO_LIBERTY)' \
	sta -no_init -no_splash -exit block/sta.tcl > $(BLOCK_DIR)/sta.log 2>&1 \
	  || { tail -n 20 $(BLOCK_DIR)/sta.log; exit 1; }
