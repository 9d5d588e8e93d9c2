import argparse
import sys
from pathlib import Path

from .layout import blocks, ota
from .layout.library import kinds, primitives
from . import benches, symbols


def build(out):
    names = []
    for cell in primitives():
        cell.write(out / "gds", out / "spice")
        names.append(cell.name)
    (out / "cells.txt").write_text("\n".join(names) + "\n")
    print(f"wrote {len(names)} cells to {out}")


def build_ota(schematic, out):
    try:
        built, gds, spice = ota.build(schematic, out)
    except ota.BuildError as error:
        print(f"ota: {error}", file=sys.stderr)
        return 1
    width, height = built.plan.size()
    print(f"wrote {gds} and {spice}: {len(built.plan.parts)} primitive instances, {width:.2f} x {height:.2f} um")
    return 0


def build_blocks(names, out):
    for name in names:
        try:
            spice = blocks.write(name, out)
        except ota.BuildError as error:
            print(f"{name}: {error}", file=sys.stderr)
            return 1
        print(f"wrote {spice}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m liclayout")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="write every primitive's GDS and SPICE")
    command.add_argument("--out", type=Path, default=Path("build/primitives"))
    command = commands.add_parser("symbols", help="write an xschem symbol for each primitive kind")
    command.add_argument("--out", type=Path, default=Path("xschem"))
    command = commands.add_parser("benches", help="netlist every xschem/tb/tb_*.sch into an ngspice deck")
    command.add_argument("--out", type=Path, default=Path("build/asdm/benches"))
    command = commands.add_parser("ota", help="netlist the OTA schematic and draw it from the primitive cells")
    command.add_argument("--out", type=Path, default=Path("build/asdm"))
    command.add_argument("--schematic", type=Path, default=Path("xschem/ota.sch"))
    command = commands.add_parser("blocks", help="netlist block schematics with their primitive cells, for sign-off")
    command.add_argument("names", nargs="*", default=list(blocks.BLOCKS))
    command.add_argument("--out", type=Path, default=Path("build/asdm"))
    args = parser.parse_args(argv)
    if args.command == "build":
        build(args.out)
    elif args.command == "ota":
        return build_ota(args.schematic, args.out)
    elif args.command == "blocks":
        return build_blocks(args.names, args.out)
    elif args.command == "symbols":
        names = symbols.write(kinds(), args.out)
        print(f"wrote {len(names)} symbols to {args.out}")
    elif args.command == "benches":
        try:
            decks = benches.netlist(args.out)
        except benches.BenchError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        print(f"wrote {len(decks)} decks to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
