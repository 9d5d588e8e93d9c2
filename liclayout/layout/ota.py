from .placer import Block

# PLACEMENT TABLE
# Instance to (row, order in the row, flip), rows counted from the bottom. The folding nodes
# FP1, FP2, FN1 and FN2 meet Y1 in the channel between the pairs and the cascodes, and Y2, NG,
# CZ and OUT meet in the channel under the capacitors.
PLACES = {
    # bias and tails
    "XNCB": (0, 0, ""), "XNF": (0, 1, ""), "XPCB": (0, 2, ""), "XBN": (0, 3, ""), "XSN": (0, 4, ""),
    "XSW2": (0, 5, ""), "XSW1": (0, 6, ""), "XSP": (0, 7, ""), "XTP": (0, 8, ""),
    # input pairs and their loads
    "XBP": (1, 0, ""), "XIN": (1, 1, ""), "XNM": (1, 2, ""), "XIP": (1, 3, ""),
    # cascodes and output stage
    "XRF": (2, 0, ""), "XRN": (2, 1, ""), "XON": (2, 2, ""), "XPC1": (2, 3, ""), "XPC2": (2, 4, ""),
    "XOP": (2, 5, ""), "XNC2": (2, 7, ""), "XNC1": (2, 8, ""),
    # capacitors and resistors
    "XRL": (3, 0, ""), "XCCP": (3, 1, ""), "XRZ": (3, 2, ""), "XCC": (3, 3, ""),
}

# NET WEIGHTS
WEIGHTS = {"FP1": 4, "FP2": 4, "FN1": 4, "FN2": 4, "Y1": 4, "Y2": 4, "NG": 4, "CZ": 4,
           "OUT": 2, "TP": 2, "TN": 2, "INP": 2, "INN": 2, "VDDA": 0.1, "VSS": 0.1}

BLOCK = Block(
    top="ota",
    ports=("INP", "INN", "OUT", "IBIAS", "VDDA", "VSS"),
    left_ports=("OUT", "IBIAS", "VSS"),
    ground="VSS",
    default_rows={"n": 0, "p": 0, "passive": 3},
    places=PLACES,
    weights=WEIGHTS,
)
