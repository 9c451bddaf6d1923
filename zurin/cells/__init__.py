from zurin.cells import fill_1, fill_4, inv_2, tap

GENERATORS = {module.NAME: module for module in (inv_2, tap, fill_1, fill_4)}
