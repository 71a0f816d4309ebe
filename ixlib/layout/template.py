GRID = 0.005
SITE = 0.48
HEIGHT = 3.78

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_LABEL = (8, 25)
PSD = (14, 0)
NWELL = (31, 0)
BOUNDARY = (189, 4)

# RAILS AND TAPS
RAIL_HALF = 0.22               # rail Metal1 is centred on y = 0 and y = HEIGHT
TAP_HALF = 0.15                # tap Activ is centred on the rails as well
TAP_PSD_HALF = 0.18
IMPLANT_OVERHANG = 0.07        # pSD past the cell's sides
NWELL_OVERHANG = 0.24
NWELL_BOTTOM = 1.75
NWELL_TOP = 4.17
PSD_BOTTOM = 1.76
PSD_TOP = 3.60
TAP_CONT_PITCH = 0.48

# KIT RULES USED BY THE GENERATOR
CONT_SIZE = 0.16
CONT_SPACE = 0.18
CONT_POLY_ENCLOSURE = 0.07
METAL1_CONT_END = 0.05         # M1.c1, on the two ends of a gate contact
METAL1_WIDTH = 0.16
METAL1_SPACE = 0.18
METAL1_RAIL_SPACE = 0.22       # M1.e, the rails are wider than 0.3 um
METAL1_WIDE = 0.30             # M1.e applies beside Metal1 wider than this
METAL1_AREA = 0.09
ACTIV_SPACE = 0.21
ACTIV_WIDTH = 0.15
POLY_WIDTH = 0.13
POLY_SPACE = 0.18
POLY_ACTIV_SPACE = 0.07
CONT_POLY_ACTIV_SPACE = 0.14
NWELL_ACTIV_SPACE = 0.31       # NW.c and NW.d
PSD_GATE_SPACE = 0.30          # pSD.i and pSD.j
PIN_LENGTH = 0.33

# DEVICE BANDS
# Every gate sits between these lines, so the implant and well rules hold
# whatever the sizing table asks for.
NMOS_FLOOR = TAP_PSD_HALF + PSD_GATE_SPACE
NMOS_CEILING = NWELL_BOTTOM - NWELL_ACTIV_SPACE
PMOS_FLOOR = NWELL_BOTTOM + NWELL_ACTIV_SPACE
PMOS_CEILING = PSD_TOP - PSD_GATE_SPACE

# WIRING CHANNELS
# Horizontal Metal1 under the nMOS row and over the pMOS row.
LOW_CHANNEL = (RAIL_HALF + METAL1_RAIL_SPACE, RAIL_HALF + METAL1_RAIL_SPACE + METAL1_WIDTH)
HIGH_CHANNEL = (HEIGHT - RAIL_HALF - METAL1_RAIL_SPACE - METAL1_WIDTH, HEIGHT - RAIL_HALF - METAL1_RAIL_SPACE)
EDGE_MARGIN = METAL1_SPACE / 2  # half spacing between inner wires and the cell's sides


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def on_grid(value, pitch):
    return abs(value / pitch - round(value / pitch)) < 1e-6
