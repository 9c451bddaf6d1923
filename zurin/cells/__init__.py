from zurin.cells import eclk_1, fill_1, fill_4, idff_1, inv_2, tap

GENERATORS = {module.NAME: module for module in (inv_2, idff_1, eclk_1, tap, fill_1, fill_4)}
