WIDTH = 7 * 0.48
GATES = {"N0": "top", "N1": "top"
def draw(cell):
    pass
