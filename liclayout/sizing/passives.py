import argparse
import math
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from liclayout.layout import tech
from . import gmid
from .gmid import SimulationError, TableError

TABLE = Path(__file__).resolve().parent / "tables" / "passives.csv"
COMMAND = "python -m liclayout.sizing.passives"

# CELLS OF THE INTEGRATOR
CELLS = {
    "r": ("lic_res_xhigh_po_w1p41_l9p64_s7_d1", ("A", "B", "SUB")),    # Rin and Rfb
    "c": ("lic_cap_mim_m3_1_w7p75_l7p75_r2_c2", ("TOP", "BOT")),       # integrating C
    "cff": ("lic_cap_mim_m3_1_w2p2_l2p2_r1_c2", ("TOP", "BOT")),       # feedforward Cff
}
PASSIVES = ("typical", "high", "low")
TEMPERATURES = (-40.0, 27.0, 125.0)
COLUMNS = ("passives", "temp", "r_kohm", "c_pf", "cff_ff")

# OPERATING POINT
VCM = 0.9                  # V, both ends of Rin and Rfb sit near it
DRIVE = 0.1                # V across the resistor
FREQUENCY = 1e6            # Hz, for the capacitors
TIMEOUT = 120              # s, one deck


@dataclass(frozen=True)
class Values:
    r: float                # ohm
    c: float                # F
    cff: float              # F


def check_passives(passives):
    if passives not in PASSIVES:
        raise ValueError(f"unknown passive corner {passives!r}, the table holds {', '.join(PASSIVES)}")


def check_temperature(temp):
    if isinstance(temp, bool) or not isinstance(temp, (int, float)) or \
            not any(abs(temp - known) < 1e-9 for known in TEMPERATURES):
        raise ValueError(f"the table holds {', '.join(f'{t:g}' for t in TEMPERATURES)} C only, not {temp!r}")


# DECK
def cell_netlist(folder, cell, ports):
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise SimulationError(f"no netlist {path}, run make layout")
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", path.read_text(), re.MULTILINE | re.IGNORECASE)
    if not match:
        raise SimulationError(f"{path}: no .subckt {cell}")
    found = tuple(word for word in match.group(1).split() if "=" not in word)
    if found != ports:
        raise SimulationError(f"{path}: .subckt {cell} has ports {' '.join(found)}, expected {' '.join(ports)}")
    return path.resolve()


def deck(passives, temp, models, cells):
    check_passives(passives)
    check_temperature(temp)
    level = None if passives == "typical" else passives
    corner = gmid.Corner(f"passives_{passives}", "tt", 1.8, float(temp), level, level)
    lines = [f"* integrator passives at {passives} res and cap, {temp:g} C"]
    lines += gmid.header(corner, models)
    lines += [f".include {cell_netlist(cells, *CELLS[name])}" for name in CELLS]
    lines += [
        f"Vr_top r_top 0 {VCM + DRIVE / 2:g}",
        f"Vr_bottom r_bottom 0 {VCM - DRIVE / 2:g}",
        f"Xr r_top r_bottom 0 {CELLS['r'][0]}",
        "Vc c_top 0 dc 0 ac 1",
        f"Xc c_top 0 {CELLS['c'][0]}",
        "Vcff cff_top 0 dc 0 ac 1",
        f"Xcff cff_top 0 {CELLS['cff'][0]}",
        ".control",
        "set num_threads=1",
        "op",
        f"let r = {DRIVE:g} / (-i(Vr_top))",
        'echo "r = $&r"',
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        f"let c = -imag(i(Vc)) / (2 * pi * {FREQUENCY:g})",
        f"let cff = -imag(i(Vcff)) / (2 * pi * {FREQUENCY:g})",
        'echo "c = $&c"',
        'echo "cff = $&cff"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# RUN AND READ
def parse(log, where):
    values = {}
    for name in CELLS:
        found = re.findall(rf"^{name} = (\S+)\s*$", log, re.MULTILINE)
        if len(found) != 1:
            raise SimulationError(f"{where}: expected one '{name} = number' line, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError as error:
            raise SimulationError(f"{where}: unreadable {name} = {found[0]}") from error
        if not math.isfinite(value) or value <= 0:
            raise SimulationError(f"{where}: {name} = {found[0]} is not a positive number")
        values[name] = value
    return Values(**values)


def run(passives, temp, models, cells, work):
    folder = Path(work) / f"{passives}_{temp:g}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(gmid.SPICEINIT)
    (folder / "deck.sp").write_text(deck(passives, temp, models, cells))
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on the PATH")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{folder}: ngspice ran past {TIMEOUT} s") from error
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    problems = [line for line in log.splitlines()
                if line.lower().lstrip().startswith(("error", "fatal")) or "could not find" in line.lower()]
    if result.returncode != 0 or problems:
        raise SimulationError(f"{folder}: ngspice failed (exit {result.returncode}): "
                              f"{'; '.join(problems[:3]) or 'see run.log'}")
    return parse(log, folder)


# TABLE
def format_table(values):
    lines = [f"# generated by {COMMAND} from {', '.join(cell for cell, _ in CELLS.values())} "
             f"and the kit's combined models, R at {VCM:g} V with {DRIVE:g} V across, C at "
             f"{FREQUENCY / 1e6:g} MHz, do not edit",
             ",".join(COLUMNS)]
    for (passives, temp), value in values.items():
        lines.append(f"{passives},{temp:g},{value.r / 1e3:.4f},{value.c * 1e12:.5f},{value.cff * 1e15:.4f}")
    return "\n".join(lines) + "\n"


def generate(out, cells, work, kit=tech.KIT):
    models = gmid.kit_models(kit)
    values = {(passives, temp): run(passives, temp, models, cells, work)
              for passives in PASSIVES for temp in TEMPERATURES}
    text = format_table(values)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return values


def read_table(path=TABLE):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TableError(f"cannot read {path} ({error}), run {COMMAND}") from error
    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1)
             if line.strip() and not line.startswith("#")]
    if not lines or lines[0][1].strip() != ",".join(COLUMNS):
        raise TableError(f"{path}: no header row {','.join(COLUMNS)}")
    table = {}
    for number, line in lines[1:]:
        fields = line.split(",")
        if len(fields) != len(COLUMNS):
            raise TableError(f"{path}, line {number}: {len(fields)} fields, expected {len(COLUMNS)}")
        passives = fields[0].strip()
        try:
            check_passives(passives)
            temp, r, c, cff = (float(field) for field in fields[1:])
            check_temperature(temp)
        except ValueError as error:
            raise TableError(f"{path}, line {number}: {error}") from error
        if not all(math.isfinite(value) and value > 0 for value in (r, c, cff)):
            raise TableError(f"{path}, line {number}: R, C and Cff must be positive numbers")
        key = (passives, temp)
        if key in table:
            raise TableError(f"{path}, line {number}: {passives} at {temp:g} C appears twice")
        table[key] = Values(r * 1e3, c * 1e-12, cff * 1e-15)
    missing = [f"{passives} at {temp:g} C" for passives in PASSIVES for temp in TEMPERATURES
               if (passives, temp) not in table]
    if missing:
        raise TableError(f"{path}: no row for {', '.join(missing)}, run {COMMAND}")
    return table


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="R, C and Cff of the integrator from the kit's models")
    parser.add_argument("--cells", type=Path, default=Path("build/primitives/spice"),
                        help="folder of the primitive cells' SPICE (make layout)")
    parser.add_argument("--out", type=Path, default=TABLE)
    parser.add_argument("--work", type=Path, help="folder for the ngspice runs (a temporary one if unset)")
    parser.add_argument("--kit", default=tech.KIT)
    args = parser.parse_args(argv)
    try:
        if args.work is None:
            with tempfile.TemporaryDirectory() as work:
                values = generate(args.out, args.cells, work, args.kit)
        else:
            values = generate(args.out, args.cells, args.work, args.kit)
    except (SimulationError, TableError, ValueError, tech.RuleError) as error:
        print(f"passives: {error}", file=sys.stderr)
        return 1
    for (passives, temp), value in values.items():
        print(f"{passives:8s} {temp:5g} C: R {value.r / 1e3:8.3f} kOhm, C {value.c * 1e12:.4f} pF, "
              f"Cff {value.cff * 1e15:.3f} fF")
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
