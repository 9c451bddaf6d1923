# Zurin

Zurin is an open library of radiation-aware dynamic cells for IHP SG13G2. The cells flag timing errors in place on critical paths of voltage-scaled logic that also sees heavy ions, following the iRazor paper (iRazor: Current-Based Error Detection and Correction Scheme for PVT Variation in 40-nm ARM Cortex-R4 Processor). Every cell is drawn by klayout.db scripts from one rule table, tech/rules.toml, on our own 5.04 um row with guard rings.

## Build and test

```
make
make test
```

`make` draws the layouts, extracts them, writes the LEF views, characterises both corners into the Liberty and Verilog views, measures the detector and clock margins of one cluster (benches/margins.py), its detection window edges (benches/window_edges.py) and how it compares with the kit's sg13g2_dfrbp_1 in area, clock-to-Q, setup and hold, clock pin capacitance, energy and leakage (benches/kit_compare.py), writes the deck of the window bench from its declared window (benches/window_bench.py and benches/window.toml), and places and routes the test block, all into build/. `make test` runs the unit tests, then the sign-off run, then prints the list of open items, signoff/pending.

## Tools

The project needs these tools on PATH, with the IHP SG13G2 kit under `$PDK_ROOT`:

| Tool | Use |
|---|---|
| signoff | the project's sign-off: kit DRC and LVS, extraction, LEF, abutment, models and benches |
| Python 3.11 with klayout and pytest | generators, LEF writer, unit tests (.ci/run installs both from requirements.txt) |
| ngspice 45 | characterisation, our own benches, and signoff |
| OpenROAD with OpenSTA | placement, routing, extraction and timing of the test block |
| Magic, Netgen, KLayout | called by signoff, and KLayout for the routed GDS |
| GNU Make 4.3 or newer | the build |

The last line of a sign-off run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason, so the library is not signed off while that list holds a row.

## Adding a cell

The generator registry in zurin/cells/__init__.py is the one list of cells. The Makefile reads it through `python3 -m zurin.cells`, and a test fails when the cells of signoff/zurin.toml differ from it. A new cell touches these places:

- a generator module in zurin/cells/ and its entry in the registry, with the Liberty function of each output in FUNCTIONS, its sensitive nets in SENSITIVE, and SETTLE where an inner delay keeps it switching for more than 1.5 ns after an input edge (a latch is named in LATCHES of zurin/characterise.py instead of FUNCTIONS, and a cell with outputs and neither gets no Liberty view);
- a hand-written schematic, schematics/zr_NAME.spice;
- a hand-written Verilog model without delays, models/zr_NAME.v;
- the committed views, copied from build/ after `make`: lef/zr_NAME.lef, lib/zurin_CORNER.lib and verilog/zr_NAME.v;
- the cells list of signoff/zurin.toml, and a `[[cell]]` entry with a bench if the cell has no logic;
- its row in signoff/pending, dropped once the cell passes, and its row in the cells table of doc/library.rst.

## Layout of the repository

| Folder | Contents |
|---|---|
| tech/ | the rule table |
| zurin/ | the Python package: row template, drawing primitives, cell generators, LEF writer, rule table checker, characteriser, Liberty and Verilog writers, access point report |
| schematics/ | one hand-written SPICE subcircuit per cell |
| models/ | hand-written Verilog models, to which zurin.verilog adds the specify delays |
| lef/, lib/, verilog/ | committed views, each written by its generator |
| block/ | the test block: netlist, constraints, OpenROAD and OpenSTA scripts, access point report |
| benches/ | ngspice benches, the window bench and the script that writes its deck and judges its runs, the cluster margin, window edge and kit comparison scripts, and their committed reports |
| signoff/ | sign-off configuration, the locked specification limits, the open items |
| tests/ | unit tests, with our own inputs in tests/cases/ |
| doc/ | the datasheet and the design review table |
