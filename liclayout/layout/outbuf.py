from .placer import Block

# PLACEMENT TABLE
PLACES = {
    "XIN": (0, 0, ""), "XON": (0, 1, ""),
    "XIP": (1, 0, ""), "XOP": (1, 1, ""),
}

BLOCK = Block(
    top="outbuf",
    ports=("A", "OUT", "VDDD", "VSS"),
    left_ports=("A", "VSS"),
    ground="VSS",
    default_rows={"n": 0, "p": 1, "passive": 2},
    places=PLACES,
    weights={"OUT": 2, "VDDD": 0.1, "VSS": 0.1},
)
