import argparse
import functools
import shutil
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from liclayout.layout import tech
from . import gmid

TABLES = gmid.TABLES
COMMAND = "python -m liclayout.sizing.ron"

# SWEEP
WIDTH = 1.0               # um, one finger, near the fingers of the DAC switches
LENGTH = 0.15             # um
VDS = 1e-3                # V, deep triode, as the switch carries 5 uA through a few hundred ohms
VGS_LOW = 0.6             # V, |vgs| range of the table
VGS_HIGH = 1.8
STEP = 0.01
TIMEOUT = 300             # s, one deck

# Each device sits at the reference it switches in the DAC: the nfet's source on VREFN with its body
# on VSS, and the pfet's source and n-well both on VREFP.
DEVICES = {
    "nfet_01v8": ("sky130_fd_pr__nfet_01v8", "n", 0.4),
    "nfet_01v8_lvt": ("sky130_fd_pr__nfet_01v8_lvt", "n", 0.4),
    "pfet_01v8": ("sky130_fd_pr__pfet_01v8", "p", 1.4),
}
COLUMNS = ("vgs", "ron_w")    # |vgs| in V, on-resistance times total width in ohm um


class TableError(Exception):
    """A table that is missing or cannot be read."""


@dataclass(frozen=True)
class Row:
    vgs: float
    ron_w: float


# DECK
def deck(device, corner, models):
    if device not in DEVICES:
        raise ValueError(f"unknown device {device!r}, the tables hold {', '.join(DEVICES)}")
    model, polarity, source = DEVICES[device]
    lines = [f"* on-resistance of {model} at {corner.name}, source at {source:g} V"]
    lines += gmid.header(corner, models)
    lines.append(f"Vs s 0 {source:g}")
    if polarity == "n":
        lines += [f"Vd d 0 {source + VDS:g}", f"Vg g 0 {source + VGS_LOW:g}",
                  f"X1 d g s 0 {model} w={WIDTH:g} l={LENGTH:g} nf=1"]
        start, stop, step = source + VGS_LOW, source + VGS_HIGH, STEP
    else:
        lines += [f"Vd d 0 {source - VDS:g}", f"Vg g 0 {source - VGS_LOW:g}",
                  f"X1 d g s s {model} w={WIDTH:g} l={LENGTH:g} nf=1"]
        start, stop, step = source - VGS_LOW, source - VGS_HIGH, -STEP
    lines += [
        ".control",
        "set num_threads=1",
        f"dc Vg {start:g} {stop:g} {step:g}",
        f"let ron_w = {VDS:g}/abs(i(Vd))*{WIDTH:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata sweep.dat ron_w",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(device, corner, models, work):
    folder = Path(work) / f"ron_{device}_{corner.name}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(gmid.SPICEINIT)
    (folder / "deck.sp").write_text(deck(device, corner, models))
    output = folder / "sweep.dat"
    output.unlink(missing_ok=True)
    if shutil.which("ngspice") is None:
        raise gmid.SimulationError("ngspice is not on the PATH")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise gmid.SimulationError(f"{folder}: ngspice ran past {TIMEOUT} s") from error
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    problems = [line for line in log.splitlines()
                if line.lower().lstrip().startswith(("error", "fatal")) or "could not find" in line.lower()]
    if result.returncode != 0 or problems:
        raise gmid.SimulationError(f"{folder}: ngspice failed (exit {result.returncode}): "
                                   f"{'; '.join(problems[:3]) or 'see run.log'}")
    return read_sweep(output, DEVICES[device][2], DEVICES[device][1])


def read_sweep(path, source, polarity):
    path = Path(path)
    if not path.is_file():
        raise gmid.SimulationError(f"ngspice wrote no {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].split() != ["v-sweep", "ron_w"]:
        raise gmid.SimulationError(f"{path}: the first line is not 'v-sweep ron_w'")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            gate, ron_w = (float(field) for field in fields)
        except ValueError as error:
            raise gmid.SimulationError(f"{path}, line {number}: {line!r} ({error})") from error
        if not (np.isfinite(ron_w) and ron_w > 0):
            raise gmid.SimulationError(f"{path}, line {number}: on-resistance {ron_w!r}")
        rows.append(Row(round(abs(gate - source), 6), ron_w))
    points = round((VGS_HIGH - VGS_LOW) / STEP) + 1
    if len(rows) != points or abs(rows[0].vgs - VGS_LOW) > 1e-6 or abs(rows[-1].vgs - VGS_HIGH) > 1e-6:
        raise gmid.SimulationError(f"{path}: {len(rows)} points from {rows[0].vgs if rows else '-'} V, "
                                   f"expected {points} from {VGS_LOW:g} to {VGS_HIGH:g} V")
    return rows


# TABLES
def table_path(device, corner, directory=TABLES):
    return Path(directory) / f"ron_{device}_{corner}.csv"


def format_table(device, corner, rows):
    model, polarity, source = DEVICES[device]
    body = "bulk on VSS" if polarity == "n" else "bulk on the source"
    lines = [f"# generated by {COMMAND} from {model} at {corner.name} ({corner.vdd:g} V, {corner.temp:g} C), "
             f"w = {WIDTH:g} um, l = {LENGTH:g} um, source at {source:g} V, {body}, |vds| = {VDS * 1e3:g} mV, "
             f"do not edit",
             ",".join(COLUMNS)]
    lines += [f"{row.vgs:.2f},{row.ron_w:.5g}" for row in rows]
    return "\n".join(lines) + "\n"


def generate(out, work, kit=tech.KIT):
    models = gmid.kit_models(kit)
    tables = {}
    for device in DEVICES:
        for corner in gmid.corners().values():
            rows = run(device, corner, models, work)
            tables[table_path(device, corner.name, out)] = format_table(device, corner, rows)

    # written only once every run has passed, so that a failure leaves the old set whole
    Path(out).mkdir(parents=True, exist_ok=True)
    for path, text in tables.items():
        path.write_text(text)
    return sorted(tables)


@functools.lru_cache(maxsize=32)
def _parse(path, stamp):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TableError(f"cannot read table {path} ({error}), run {COMMAND}") from error
    body = [(number, line) for number, line in enumerate(text.splitlines(), 1)
            if line.strip() and not line.startswith("#")]
    if not body or body[0][1].strip() != ",".join(COLUMNS):
        raise TableError(f"{path}: no header row {','.join(COLUMNS)}")
    rows = []
    for number, line in body[1:]:
        fields = line.split(",")
        if len(fields) != len(COLUMNS):
            raise TableError(f"{path}, line {number}: {len(fields)} fields, expected {len(COLUMNS)}")
        try:
            row = Row(*(float(field) for field in fields))
        except ValueError as error:
            raise TableError(f"{path}, line {number}: {error}") from error
        if not (np.isfinite(row.vgs) and np.isfinite(row.ron_w) and row.ron_w > 0):
            raise TableError(f"{path}, line {number}: not a positive finite on-resistance")
        rows.append(row)
    if len(rows) < 2 or any(later.vgs <= earlier.vgs for earlier, later in zip(rows, rows[1:])):
        raise TableError(f"{path}: needs two or more rows in rising |vgs|")
    return tuple(rows)


def table(device, corner, directory=TABLES):
    if device not in DEVICES:
        raise ValueError(f"unknown device {device!r}, the tables hold {', '.join(DEVICES)}")
    gmid.check_corner(corner)
    path = table_path(device, corner, directory)
    try:
        stamp = path.stat().st_mtime_ns
    except OSError as error:
        raise TableError(f"no table {path}, run {COMMAND}") from error
    return _parse(str(path), stamp)


# LOOKUP
def ron_w(device, corner, vgs, directory=TABLES):
    """On-resistance times total width (ohm um) at |vgs|, between the rows of the table."""
    if isinstance(vgs, bool) or not isinstance(vgs, (int, float)) or not np.isfinite(vgs):
        raise ValueError(f"vgs must be a number in V, not {vgs!r}")
    rows = table(device, corner, directory)
    if not rows[0].vgs - 1e-9 <= vgs <= rows[-1].vgs + 1e-9:
        raise ValueError(f"|vgs| = {vgs:g} V is outside the {rows[0].vgs:g} to {rows[-1].vgs:g} V of the "
                         f"on-resistance table of {device} at {corner}")
    # conductance is close to linear in vgs, so interpolate it rather than the resistance
    conductance = np.interp(vgs, [row.vgs for row in rows], [1 / row.ron_w for row in rows])
    return float(1 / conductance)


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="on-resistance tables of the DAC switches")
    parser.add_argument("--out", type=Path, required=True, help="folder for the CSV tables")
    parser.add_argument("--work", type=Path, help="folder for the ngspice runs (a temporary one if unset)")
    parser.add_argument("--kit", default=tech.KIT)
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        if args.work is None:
            with tempfile.TemporaryDirectory() as work:
                written = generate(args.out, work, args.kit)
        else:
            written = generate(args.out, args.work, args.kit)
    except (gmid.SimulationError, gmid.TableError, TableError, ValueError) as error:
        print(f"ron: {error}", file=sys.stderr)
        return 1
    print(f"wrote {len(written)} tables to {args.out} in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
