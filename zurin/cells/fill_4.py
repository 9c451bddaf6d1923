from zurin.template import Row

NAME = "zr_fill_4"
LEF_CLASS = "CORE SPACER"
PINS = {}


def draw(drawing):
    Row(drawing.rules, 4).draw(drawing)
