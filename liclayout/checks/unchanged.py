import argparse
import sys
from pathlib import Path

import klayout.db as db


class CompareError(ValueError):
    """A build that cannot be compared."""


# GDS
def read(path):
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CompareError(f"cannot read {path}: {error}") from None
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise CompareError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def flat_layers(layout, top):
    """Flattened shapes and sorted labels of every layer that holds either, by (layer, datatype)."""
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = db.Region(top.begin_shapes_rec(index))
        labels = sorted((text.string, text.trans.disp.x, text.trans.disp.y)
                        for text in db.Texts(top.begin_shapes_rec(index)).each())
        if not shapes.is_empty() or labels:
            found[(info.layer, info.datatype)] = (shapes, labels)
    return found


def gds_differences(before, after):
    """What differs between two GDS files after flattening, and the number of layers compared."""
    (old_layout, old_top), (new_layout, new_top) = read(before), read(after)
    if old_layout.dbu != new_layout.dbu:
        return [f"database unit {old_layout.dbu} against {new_layout.dbu}"], 0
    differences = []
    if old_top.name != new_top.name:
        differences.append(f"top cell {old_top.name} against {new_top.name}")
    old, new = flat_layers(old_layout, old_top), flat_layers(new_layout, new_top)
    empty = (db.Region(), [])
    for key in sorted(set(old) | set(new)):
        (old_shapes, old_labels), (new_shapes, new_labels) = old.get(key, empty), new.get(key, empty)
        xor = old_shapes ^ new_shapes
        if not xor.is_empty():
            area = xor.area() * old_layout.dbu ** 2
            differences.append(f"layer {key[0]}/{key[1]}: {xor.count()} polygons differ, {area:.6f} um2")
        if old_labels != new_labels:
            moved = len(set(old_labels) ^ set(new_labels))
            differences.append(f"layer {key[0]}/{key[1]}: {moved} labels differ")
    return differences, len(set(old) | set(new))


# SPICE
def spice_differences(before, after):
    texts = []
    for path in (Path(before), Path(after)):
        if not path.is_file():
            raise CompareError(f"no SPICE netlist at {path}")
        texts.append(path.read_text().splitlines())
    old, new = texts
    for number, (first, second) in enumerate(zip(old, new), start=1):
        if first != second:
            return [f"line {number}: '{first}' against '{second}'"]
    if len(old) != len(new):
        return [f"{len(old)} lines against {len(new)}"]
    return []


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m liclayout.checks.unchanged",
                                     description="compare a block's GDS and SPICE in two build folders")
    parser.add_argument("before", type=Path, help="a build folder with gds/ and spice/, such as build/asdm")
    parser.add_argument("after", type=Path)
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    try:
        layout, layers = gds_differences(args.before / "gds" / f"{args.cell}.gds", args.after / "gds" / f"{args.cell}.gds")
        netlist = spice_differences(args.before / "spice" / f"{args.cell}.spice",
                                    args.after / "spice" / f"{args.cell}.spice")
    except CompareError as error:
        print(f"{args.cell}: {error}")
        return 1
    for line in layout:
        print(f"{args.cell}.gds: {line}")
    for line in netlist:
        print(f"{args.cell}.spice: {line}")
    if layout or netlist:
        print(f"{args.cell}: CHANGED")
        return 1
    print(f"{args.cell}: unchanged, {layers} layers of XOR empty and the SPICE equal")
    return 0


if __name__ == "__main__":
    sys.exit(main())
