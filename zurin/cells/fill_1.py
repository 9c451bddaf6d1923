from zurin.template import Row

NAME = "zr_fill_1"
LEF_CLASS = "CORE SPACER"
PINS = {}


def draw(drawing):
    Row(drawing.rules, 1).draw(drawing, solid=True)
