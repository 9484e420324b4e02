from .netlist import CMFB_CELL, CMFB_PORTS, CMFB_REFRESH_UNITS, CMFB_SENSE_UNITS

CELL = CMFB_CELL
PORTS = CMFB_PORTS

# ELEMENTS
# Plates of each element, top first, and its unit count in vga_fine
ELEMENTS = {
    "ccp": ("vcmfb", "outp", CMFB_SENSE_UNITS),
    "ccn": ("vcmfb", "outn", CMFB_SENSE_UNITS),
    "csp": ("csfbp", "csoutp", CMFB_REFRESH_UNITS),
    "csn": ("csfbn", "csoutn", CMFB_REFRESH_UNITS),
}

# Rows from the bottom. Every element has its two units on a diagonal through
# the centre, so all four share one centroid.
PLACEMENT = (
    ("ccn", "csn", "csp", "ccp"),
    ("ccp", "csp", "csn", "ccn"),
)
COLUMNS = len(PLACEMENT[0])
ROWS = len(PLACEMENT)
DUMMIES = 2 * (COLUMNS + ROWS) + 4


class CmfbError(ValueError):
    pass


def sites():
    """(column, row, element, index) of every active unit, the index counted per element."""
    counts = {}
    found = []
    for row, names in enumerate(PLACEMENT):
        for column, element in enumerate(names):
            index = counts.get(element, 0)
            counts[element] = index + 1
            found.append((column, row, element, index))
    wanted = {element: count for element, (_, _, count) in ELEMENTS.items()}
    if counts != wanted:
        raise CmfbError(f"the placement holds {counts}, and vga_fine needs {wanted}")
    return found
