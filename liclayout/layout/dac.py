from .placer import Block

# PLACEMENT TABLE
# Instance to (row, order in the row, flip), rows counted from the bottom. The NAND that drives
# the VREFP switch and its inverter sit over the NOR that drives the VREFN switch, so that GP and
# GN reach their switches at the right edge, next to the D pin.
PLACES = {
    # NOR pull-downs and NAND series pull-downs, VREFN switch
    "XNB": (0, 0, ""), "XNK": (0, 1, ""), "XGNN": (0, 2, ""), "XGPN": (0, 3, ""),
    "XPM1": (0, 4, ""), "XPM2": (0, 5, ""), "XSN": (0, 6, ""),
    # NAND pull-ups and NOR series pull-ups, VREFP switch in its own n-well
    "XNM1": (1, 0, ""), "XNM2": (1, 1, ""), "XGNP": (1, 2, ""), "XGPP": (1, 3, ""),
    "XPB": (1, 4, ""), "XPK": (1, 5, ""), "XSP": (1, 6, ""),
}

# NET WEIGHTS
WEIGHTS = {"D": 4, "GP": 3, "GN": 3, "GPB": 2, "GNB": 2, "Q": 2, "VDDA": 0.1, "VSS": 0.1}

BLOCK = Block(
    top="dac",
    ports=("Q", "D", "VREFP", "VREFN", "VDDA", "VSS"),
    left_ports=("Q", "VSS"),
    ground="VSS",
    default_rows={"n": 0, "p": 1, "passive": 2},
    places=PLACES,
    weights=WEIGHTS,
)
