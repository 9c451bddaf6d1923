from zurin.cells import GENERATORS

print(" ".join(GENERATORS))
