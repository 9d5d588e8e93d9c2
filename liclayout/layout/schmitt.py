from .placer import Block

# PLACEMENT TABLE
# Instance to (row, order in the row, flip), rows counted from the bottom. Each comparator keeps
# its nfets under its pfets, so that O, N1, N2, N3 and the detector output stay short. The latch
# and its buffers sit between the two comparators, next to SB and RB, and the tail mirror at the
# left end, because its width would stretch the latch nodes.
PLACES = {
    # tail mirror, upper comparator, latch nfets and buffers, lower comparator
    "XBN": (0, 0, ""), "XPU": (0, 1, ""), "XM7U": (0, 2, ""), "XM8U": (0, 3, ""), "XM9U": (0, 4, ""),
    "XLSN": (0, 5, ""), "XLQN": (0, 6, ""), "XLRN": (0, 7, ""), "XLBN": (0, 8, ""),
    "XOBN": (0, 9, ""), "XOQN": (0, 10, ""),
    "XM9L": (0, 11, ""), "XM8L": (0, 12, ""), "XM7L": (0, 13, ""), "XPL": (0, 14, ""),
    # pfet loads and mirrors, latch pull-ups and buffers
    "XM3U": (1, 0, ""), "XM5U": (1, 1, ""), "XM4U": (1, 2, ""), "XM6U": (1, 3, ""), "XM10U": (1, 4, ""),
    "XLSP": (1, 5, ""), "XLQP": (1, 6, ""), "XLRP": (1, 7, ""), "XLBP": (1, 8, ""),
    "XOBP": (1, 9, ""), "XOQP": (1, 10, ""),
    "XM10L": (1, 11, ""), "XM6L": (1, 12, ""), "XM4L": (1, 13, ""), "XM5L": (1, 14, ""), "XM3L": (1, 15, ""),
    # threshold string and bypass arrays
    "XCU": (2, 0, ""), "XRT": (2, 1, ""), "XRM": (2, 2, ""), "XRB": (2, 3, ""), "XCL": (2, 4, ""),
}

# NET WEIGHTS
WEIGHTS = {"OU": 6, "OL": 6, "SB": 6, "RB": 6, "N1U": 4, "N1L": 4, "N2U": 4, "N2L": 4, "N3U": 4, "N3L": 4,
           "QI": 4, "QBI": 4, "SM": 2, "RM": 2, "INT": 2, "TU": 2, "TL": 2, "TAPU": 1, "TAPL": 1,
           "VDDA": 0.1, "VSS": 0.1}

BLOCK = Block(
    top="schmitt",
    ports=("INT", "VREFP", "VREFN", "IBIAS", "Q", "QB", "VDDA", "VSS"),
    left_ports=("INT", "VREFP", "VREFN", "IBIAS", "VSS"),
    ground="VSS",
    default_rows={"n": 0, "p": 1, "passive": 2},
    places=PLACES,
    weights=WEIGHTS,
)
