# GDS LAYERS OF SKY130
DRAWN = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "hvi": (75, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "hvntm": (125, 20),
}

# Text on a conductor, drawn on the label purpose or the pin purpose
LABEL = 5
PIN = 16
METALS = ("li", "met1", "met2", "met3", "met4")


def pin(name):
    return DRAWN[name][0], PIN


def number(name):
    return DRAWN[name]
