import argparse
import functools
import math
import os
import shutil
import subprocess
import sys
import tempfile
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from liclayout.layout import tech

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff/asdm.limits.toml"
TABLES = Path(__file__).resolve().parent / "tables"
COMMAND = "python -m liclayout.sizing.gmid"

# SWEEP
WIDTH = 5.0               # um, one finger
STEP = 0.01               # V
FLOOR = 1e-12             # A/um, rows below are dropped
PROBE = 1e6               # Hz, gate capacitance check
CAP_TOLERANCE = 0.03      # model cgg plus overlaps against the AC gate current
VDS_LOW = 0.2             # V, |vds| of the second set of devices, near the edge of saturation
TIMEOUT = 600             # s, one deck

DEVICES = {
    "nfet_01v8": ("sky130_fd_pr__nfet_01v8", "n", (0.15, 0.5, 1.0, 2.0)),
    "pfet_01v8": ("sky130_fd_pr__pfet_01v8", "p", (0.15, 0.5, 1.0, 2.0)),
    "nfet_01v8_lvt": ("sky130_fd_pr__nfet_01v8_lvt", "n", (0.15, 0.5, 1.0, 2.0)),
    "pfet_01v8_lvt": ("sky130_fd_pr__pfet_01v8_lvt", "p", (0.35, 0.5, 1.0, 2.0)),
}

COLUMNS = (
    "l",            # um
    "vgs",          # V, magnitude
    "id_per_w",     # A/um, magnitude
    "gm_over_id",   # 1/V
    "gds_over_id",  # 1/V
    "gm_over_gds",
    "cgg_per_w",    # F/um, intrinsic plus overlaps
    "vth",          # V, magnitude, the model's at the bias point
    "ft",           # Hz
    "gds_over_id_low",  # 1/V, at |vds| = VDS_LOW and the same |vgs|
)

# ngspice with the kit's own settings, as the sign-off decks run it
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class TableError(Exception):
    """A table that is missing or cannot be read."""


class SimulationError(RuntimeError):
    """An ngspice run that failed or left output that cannot be read."""


@dataclass(frozen=True)
class Row:
    l: float
    vgs: float
    id_per_w: float
    gm_over_id: float
    gds_over_id: float
    gm_over_gds: float
    cgg_per_w: float
    vth: float
    ft: float
    gds_over_id_low: float


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str | None = None
    cap: str | None = None


# CORNERS
@functools.cache
def corners(limits=LIMITS):
    try:
        entries = tomllib.loads(Path(limits).read_text()).get("corner")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cannot read the corners: {error}") from error
    if not entries:
        raise TableError(f"{limits} has no [[corner]] tables")
    found = {}
    for entry in entries:
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            entry.get("res"), entry.get("cap"))
        except (KeyError, TypeError, ValueError) as error:
            raise TableError(f"{limits}: corner {entry.get('name', '?')} is incomplete ({error})") from error
        found[corner.name] = corner
    return found


def check_device(device):
    if device not in DEVICES:
        raise ValueError(f"unknown device {device!r}, the tables hold {', '.join(DEVICES)}")


def check_corner(corner):
    known = corners()
    if corner not in known:
        raise ValueError(f"unknown corner {corner!r}, the tables hold {', '.join(known)}")


def check_length(device, l):
    lengths = DEVICES[device][2]
    if isinstance(l, bool) or not isinstance(l, (int, float)) or not any(abs(l - x) < 1e-9 for x in lengths):
        raise ValueError(f"{device} has tables at l = {', '.join(f'{x:g}' for x in lengths)} um only, "
                         f"not {l!r}")


# DECK
def kit_models(kit=tech.KIT):
    tech.check_kit(kit)
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    models = Path(root) / kit / "libs.tech/combined"
    if not (models / "continuous/models_fet.spice").is_file():
        raise SimulationError(f"no continuous kit models under {models}")
    return models


def header(corner, models):
    res = corner.res or "nom"
    cap = corner.cap or "nom"
    rescap = f"res_{corner.res or 'typical'}__cap_{corner.cap or 'typical'}"
    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {models}/continuous/parameters_fet_{corner.process}.spice",
        f".include {models}/continuous/parameters_res_{res}.spice",
        f".include {models}/continuous/parameters_cap_{cap}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {models}/continuous/models_{part}.spice")
    lines += [
        f".include {models}/corners/{corner.process}.spice",
        f".include {models}/corners/{corner.process}/specialized_cells.spice",
        f".include {models}/rescap/{rescap}.spice",
        f".include {models}/rescap/{rescap}__lin.spice",
        f".temp {corner.temp:g}",
    ]
    return lines


def instance(model, index):
    return f"@m.x{index}.m{model}"


def deck(device, corner, models):
    check_device(device)
    model, polarity, lengths = DEVICES[device]
    vdd = corner.vdd
    lines = [f"* gm/id sweep of {model} at {corner.name}, {vdd:g} V, {corner.temp:g} C"]
    lines += header(corner, models)

    # BIAS
    # An nfet has its source and bulk at ground, a pfet at vdd, and the gate source sets |vgs| for both.
    # A second set of the same devices has its drain VDS_LOW from the source, where folding
    # sources and sinks sit, and gives gds there.
    count = len(lengths)
    lines.append(f"Vdd vdd 0 {vdd:g}")
    lines.append(f"Vds d 0 {vdd / 2:g}")
    if polarity == "n":
        lines.append("Vgs g 0 dc 0 ac 1")
        lines.append(f"Vdl dl 0 {VDS_LOW:g}")
        rail = "0"
    else:
        lines.append("Vgs vdd g dc 0 ac 1")
        lines.append(f"Vdl dl 0 {vdd - VDS_LOW:g}")
        rail = "vdd"
    for index, l in enumerate(lengths, 1):
        lines.append(f"X{index} d g {rail} {rail} {model} w={WIDTH:g} l={l:g} nf=1")
    for index, l in enumerate(lengths, 1):
        lines.append(f"X{count + index} dl g {rail} {rail} {model} w={WIDTH:g} l={l:g} nf=1")

    # SWEEP
    names = []
    control = [".control", "set num_threads=1", "save all"]
    for index in range(1, 2 * count + 1):
        path = instance(model, index)
        for item in ("id", "gm", "gds", "cgg", "cgso", "cgdo", "cgbo", "vth"):
            control.append(f"save {path}[{item}]")
    control.append(f"dc Vgs 0 {vdd:g} {STEP:g}")
    for index in range(1, count + 1):
        path = instance(model, index)
        for item in ("id", "gm", "gds", "vth"):
            control.append(f"let {item}{index} = {path}[{item}]")
            names.append(f"{item}{index}")
        control.append(f"let cgg{index} = {path}[cgg] + {path}[cgso] + {path}[cgdo] + {path}[cgbo]")
        names.append(f"cgg{index}")
        low = instance(model, count + index)
        for item in ("id", "gds"):
            control.append(f"let {item}l{index} = {low}[{item}]")
            names.append(f"{item}l{index}")
    control += ["set wr_singlescale", "set wr_vecnames", f"wrdata sweep.dat {' '.join(names)}"]

    # GATE CAPACITANCE CHECK
    # The model's cgg leaves out the overlaps, so the AC gate current at mid-supply checks their sum.
    # The kit's series source resistance puts the AC figure up to 0.7 % low (with nrs = nrd = 0 the two
    # agree to five digits), so the check allows 3 %.
    control += [
        f"alter Vgs dc = {vdd / 2:g}",
        f"ac lin 1 {PROBE:g} {PROBE:g}",
        f"let ac_cgg = abs(imag(i(Vgs))) / (2 * pi * {PROBE:g})",
        'echo "ac_cgg = $&ac_cgg"',
        "op",
    ]
    total = " + ".join(f"{instance(model, index)}[{item}]"
                       for index in range(1, 2 * count + 1) for item in ("cgg", "cgso", "cgdo", "cgbo"))
    control += [
        f"let op_cgg = {total}",
        'echo "op_cgg = $&op_cgg"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines + control) + "\n"


# RUN AND READ
def simulate(folder, text, timeout=None):
    """Run one ngspice deck in folder, its log kept as run.log, and return the log."""
    timeout = timeout or TIMEOUT
    (folder / "deck.sp").write_text(text)
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on the PATH")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{folder}: ngspice ran past {timeout} s") from error
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    problems = [line for line in log.splitlines()
                if line.lower().lstrip().startswith(("error", "fatal")) or "could not find" in line.lower()]
    if result.returncode != 0 or problems:
        raise SimulationError(f"{folder}: ngspice failed (exit {result.returncode}): "
                              f"{'; '.join(problems[:3]) or 'see run.log'}")
    return log


def run(device, corner, models, work):
    folder = Path(work) / f"{device}_{corner.name}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    output = folder / "sweep.dat"
    output.unlink(missing_ok=True)
    log = simulate(folder, deck(device, corner, models))
    check_capacitance(log, folder)
    return read_sweep(output, len(DEVICES[device][2]), corner.vdd)


def echoed(log, name, folder):
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() == name:
            try:
                return float(parts[1])
            except ValueError as error:
                raise SimulationError(f"{folder}: unreadable {name}: {line!r}") from error
    raise SimulationError(f"{folder}: ngspice printed no {name}")


def check_capacitance(log, folder):
    measured = echoed(log, "ac_cgg", folder)
    model = echoed(log, "op_cgg", folder)
    if not (measured > 0 and model > 0) or abs(model / measured - 1) > CAP_TOLERANCE:
        raise SimulationError(f"{folder}: gate capacitance {model:.4g} F from the model against "
                              f"{measured:.4g} F from the AC gate current")


def read_sweep(path, count, vdd):
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"ngspice wrote no {path}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    wanted = ["v-sweep"] + [f"{item}{index}" for index in range(1, count + 1)
                            for item in ("id", "gm", "gds", "vth", "cgg", "idl", "gdsl")]
    if sorted(names) != sorted(wanted):
        raise SimulationError(f"{path}: columns {names}, expected {wanted}")
    table = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise SimulationError(f"{path}, line {number}: {len(fields)} values, expected {len(names)}")
        try:
            table.append([float(field) for field in fields])
        except ValueError as error:
            raise SimulationError(f"{path}, line {number}: {error}") from error
    data = np.array(table).reshape(-1, len(names))
    points = round(vdd / STEP) + 1
    if data.shape[0] != points or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: {data.shape[0]} points with non-numbers or gaps, expected {points}")
    scale = data[:, names.index("v-sweep")]
    if abs(scale[0]) > 1e-9 or abs(scale[-1] - vdd) > 1e-6:
        raise SimulationError(f"{path}: the sweep runs from {scale[0]:g} to {scale[-1]:g} V, not 0 to {vdd:g} V")
    return {name: data[:, column] for column, name in enumerate(names)}


def rows_of(sweep, lengths):
    rows = []
    for index, l in enumerate(lengths, 1):
        current = [abs(float(value)) for value in sweep[f"id{index}"]]
        for point, vgs in enumerate(sweep["v-sweep"]):
            id_per_w = current[point] / WIDTH
            if id_per_w < FLOOR:
                continue
            gm = abs(float(sweep[f"gm{index}"][point]))
            gds = abs(float(sweep[f"gds{index}"][point]))
            cgg = float(sweep[f"cgg{index}"][point])
            current_low = abs(float(sweep[f"idl{index}"][point]))
            gds_low = abs(float(sweep[f"gdsl{index}"][point]))
            if gm <= 0 or gds <= 0 or cgg <= 0 or current_low <= 0 or gds_low <= 0:
                raise SimulationError(f"l = {l:g}: gm {gm:g}, gds {gds:g}, cgg {cgg:g}, id {current_low:g} and "
                                      f"gds {gds_low:g} at |vds| = {VDS_LOW:g} V, at |vgs| = {vgs:g}")
            rows.append(Row(l, round(abs(float(vgs)), 6), id_per_w, gm / current[point], gds / current[point],
                            gm / gds, cgg / WIDTH, abs(float(sweep[f"vth{index}"][point])),
                            gm / (2 * math.pi * cgg), gds_low / current_low))
    return rows


# TABLES
def table_path(device, corner, directory=TABLES):
    return Path(directory) / f"{device}_{corner}.csv"


def format_table(device, corner, rows):
    model = DEVICES[device][0]
    lines = [f"# generated by {COMMAND} from {model} at {corner.name} ({corner.vdd:g} V, {corner.temp:g} C), "
             f"w = {WIDTH:g} um, |vds| = {corner.vdd / 2:g} V (gds_over_id_low at {VDS_LOW:g} V), vsb = 0, "
             f"do not edit",
             ",".join(COLUMNS)]
    for row in rows:
        lines.append(",".join([f"{row.l:g}", f"{row.vgs:.2f}"] +
                              [f"{getattr(row, name):.5g}" for name in COLUMNS[2:]]))
    return "\n".join(lines) + "\n"


def generate(out, work, kit=tech.KIT, limits=LIMITS):
    models = kit_models(kit)
    out = Path(out)
    tables = {}
    for device in DEVICES:
        for corner in corners(limits).values():
            started = time.monotonic()
            rows = rows_of(run(device, corner, models, work), DEVICES[device][2])
            tables[table_path(device, corner.name, out)] = format_table(device, corner, rows)
            print(f"{device} {corner.name}: {len(rows)} rows in {time.monotonic() - started:.1f} s")

    return write_tables(out, tables)


def write_tables(out, tables):
    """Write every table of {path: text} once all are made, so a failed run leaves the old set whole."""
    Path(out).mkdir(parents=True, exist_ok=True)
    for path, text in tables.items():
        path.write_text(text)
    return sorted(tables)


@functools.lru_cache(maxsize=64)
def _parse(path, stamp):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TableError(f"cannot read table {path} ({error}), run {COMMAND}") from error
    lines = [line for line in text.splitlines() if line.strip()]
    body = [(number, line) for number, line in enumerate(lines, 1) if not line.startswith("#")]
    if not body or body[0][1].strip() != ",".join(COLUMNS):
        raise TableError(f"{path}: no header row {','.join(COLUMNS)}")
    rows = []
    for number, line in body[1:]:
        fields = line.split(",")
        if len(fields) != len(COLUMNS):
            raise TableError(f"{path}, line {number}: {len(fields)} fields, expected {len(COLUMNS)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise TableError(f"{path}, line {number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise TableError(f"{path}, line {number}: a value is not finite")
        rows.append(Row(*values))
    if not rows:
        raise TableError(f"{path}: no rows")
    return tuple(rows)


def table(device, corner, directory=TABLES):
    check_device(device)
    check_corner(corner)
    path = table_path(device, corner, directory)
    try:
        stamp = path.stat().st_mtime_ns
    except OSError as error:
        raise TableError(f"no table {path}, run {COMMAND}") from error
    return _parse(str(path), stamp)


# LOOKUP
@dataclass(frozen=True)
class Point:
    gm_over_id: float
    vgs: float
    id_per_w: float
    gds_over_id: float
    cgg_per_w: float
    ft: float
    vth: float
    gds_over_id_low: float


def curve(device, corner, l, directory=TABLES):
    check_device(device)
    check_length(device, l)
    rows = [row for row in table(device, corner, directory) if abs(row.l - l) < 1e-9]
    if len(rows) < 2:
        raise TableError(f"{table_path(device, corner, directory)} has {len(rows)} rows at l = {l:g} um")
    rows.sort(key=lambda row: row.vgs)
    return rows


def interpolate(rows, key, value):
    axis = np.array([getattr(row, key) for row in rows])
    fields = {name: np.interp(value, axis, [getattr(row, name) for row in rows])
              for name in ("gm_over_id", "vgs", "id_per_w", "gds_over_id", "cgg_per_w", "ft", "vth",
                           "gds_over_id_low")}
    fields[key] = value
    return Point(**{name: float(number) for name, number in fields.items()})


def strong_branch(rows):
    """Rows from the top of the sweep down to the nearest gm/id maximum, in rising gm/id.

    The kit's pfet_01v8 has a second hump in weak inversion, so its gm/id falls, rises and
    falls again with vgs. Walking down from the top keeps the lookup single-valued.
    """
    branch = [rows[-1]]
    for row in reversed(rows[:-1]):
        if row.gm_over_id < branch[-1].gm_over_id:
            break
        if row.gm_over_id > branch[-1].gm_over_id:
            branch.append(row)
    return branch


def lookup(device, corner, l, gm_id, directory=TABLES):
    if isinstance(gm_id, bool) or not isinstance(gm_id, (int, float)) or not math.isfinite(gm_id):
        raise ValueError(f"gm/id must be a number in 1/V, not {gm_id!r}")
    rows = curve(device, corner, l, directory)
    branch = strong_branch(rows)
    low, high = branch[0], branch[-1]
    where = f"{device} at {corner}, l = {l:g} um"
    peak = max(rows, key=lambda row: row.gm_over_id)
    if gm_id > peak.gm_over_id:
        raise ValueError(f"gm/id = {gm_id:g}/V is above the {peak.gm_over_id:.4g}/V that {where} reaches")
    if gm_id > high.gm_over_id:
        raise ValueError(f"gm/id = {gm_id:g}/V is above the {high.gm_over_id:.4g}/V peak of the strong-inversion "
                         f"branch of {where} (|vgs| = {high.vgs:g} V), and below that gm/id is not "
                         f"monotone in vgs, so read it with at_vgs")
    if gm_id < low.gm_over_id:
        raise ValueError(f"gm/id = {gm_id:g}/V is below the {low.gm_over_id:.4g}/V of {where} "
                         f"at |vgs| = {low.vgs:g} V")
    return interpolate(branch, "gm_over_id", gm_id)


def at_vgs(device, corner, l, vgs, directory=TABLES):
    if isinstance(vgs, bool) or not isinstance(vgs, (int, float)) or not math.isfinite(vgs):
        raise ValueError(f"vgs must be a number in V, not {vgs!r}")
    rows = curve(device, corner, l, directory)
    if not rows[0].vgs - 1e-9 <= vgs <= rows[-1].vgs + 1e-9:
        raise ValueError(f"|vgs| = {vgs:g} V is outside the {rows[0].vgs:g} to {rows[-1].vgs:g} V "
                         f"of {device} at {corner}, l = {l:g} um")
    return interpolate(rows, "vgs", vgs)


# COMMAND LINE
def table_command(prog, description, generate, errors, argv=None):
    """Parse --out, --work and --kit, run generate(out, work, kit), and report it, for a table generator."""
    parser = argparse.ArgumentParser(prog=prog, description=description)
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
    except errors as error:
        print(f"{prog.rsplit('.', 1)[-1]}: {error}", file=sys.stderr)
        return 1
    print(f"wrote {len(written)} tables to {args.out} in {time.monotonic() - started:.0f} s")
    return 0


def main(argv=None):
    return table_command(COMMAND, "gm/id tables of the kit's MOS models", generate,
                         (SimulationError, TableError, ValueError), argv)


if __name__ == "__main__":
    sys.exit(main())
