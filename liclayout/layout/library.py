from .mos import draw_mos

MOS_SIZES = [
    # w per finger, l, fingers
    (1.0, 0.15, 1),
    (2.0, 0.5, 4),
    (5.0, 1.0, 8),
    (0.42, 0.15, 2),
]


def primitives():
    cells = []
    for polarity in ("nfet", "pfet"):
        for w, l, fingers in MOS_SIZES:
            cells.append(draw_mos(polarity, w, l, fingers))
    return cells
