import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from liclayout.model import measure, theory
from liclayout.model.loop import Filter, Input, Loop, simulate
from . import gmid, passives
from .gmid import TableError

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff/asdm.limits.toml"
CROSSINGS = ROOT / "benches/ota/crossings.toml"
DELAYS = Path(__file__).resolve().parent / "delays.toml"
COMMAND = "python -m liclayout.sizing.loop"

# MODULATOR
VFS = 0.5                      # V, (VREFP - VREFN) / 2
STRING = (7, 4, 7)             # threshold string from VREFN to VREFP, in equal xhigh_po units
VTH = STRING[1] / sum(STRING)  # taps at 7/18 and 11/18
AMPLITUDE = 0.7                # tone of the eq. (24) row
HALVED_LAG = 1.25              # OTA lag with the MiM array halved, beta from 0.75 to 0.6
CFF_TABLE_UNITS = 2            # the passive table's Cff is the 1 x 2 array of 2.2 um MiM units
CFF_UNITS = 4                  # Cff as drawn, in those units; choose_cff picks it from the delays

# Factors on R at 27 C for the temperature coefficient that the xhigh_po model declares
# (tc1 = -2.47e-3/K, tc2 = 2.7e-6/K2 about 25 C, rounded) and that ngspice drops from the body.
DECLARED = {-40.0: 1.17, 27.0: 1.0, 125.0: 0.78}

CROSSING_NAMES = ("ss_low_passives_cold", "ss_low_passives_hot", "ff_high_passives_hot")
VIEWS = ("sign-off", "declared tc")
DELAY_SETS = {"T/300 K bias": "ota_lag", "T/R bias": "ota_lag_t_over_r"}
PARTS = ("ota_lag", "ota_lag_t_over_r", "schmitt", "dac")

# BEHAVIOURAL MODEL CHECK
MODEL_CORNERS = ("tt", "ss_low_passives_hot")
MODEL_SETTLE = 2               # carrier periods dropped
MODEL_PERIODS = 40             # carrier periods counted
MODEL_TONE = 200e3             # Hz, the tone bench's frequency
MODEL_TONE_PERIODS = 2


class LoopError(ValueError):
    """A corner, view or delay set that the table does not hold."""


# CORNERS
@dataclass(frozen=True)
class Place:
    corner: gmid.Corner
    delays: str                # locked corner whose delays apply
    locked: bool


def places(limits=LIMITS, crossings=CROSSINGS):
    """Every locked corner, then the crossings of the fc table, by name."""
    locked = gmid.corners(Path(limits))
    found = {name: Place(corner, name, True) for name, corner in locked.items()}
    try:
        entries = tomllib.loads(Path(crossings).read_text()).get("corner") or []
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cannot read the crossings: {error}") from error
    named = {entry.get("name"): entry for entry in entries}
    for name in CROSSING_NAMES:
        if name not in named:
            raise TableError(f"{crossings} has no crossing {name}")
        entry = named[name]
        try:
            corner = gmid.Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                 entry.get("res"), entry.get("cap"))
        except (KeyError, TypeError, ValueError) as error:
            raise TableError(f"{crossings}: crossing {name} is incomplete ({error})") from error

        # A crossing takes the delays of the locked corner with its process and temperature.
        matches = [other.name for other in locked.values()
                   if other.process == corner.process and other.temp == corner.temp]
        if len(matches) != 1:
            raise TableError(f"crossing {name} matches {len(matches)} locked corners by process and "
                             f"temperature, so its delays are not defined")
        found[name] = Place(corner, matches[0], False)
    return found


def passive_corner(corner):
    if corner.res != corner.cap:
        raise LoopError(f"{corner.name}: res {corner.res} and cap {corner.cap} differ, the table holds "
                        f"both low, both high or both typical")
    return corner.res or "typical"


# DELAYS
@dataclass(frozen=True)
class Delay:
    ns: float
    source: str


def read_delays(path=DELAYS, corners=None):
    """Delay of every part at every locked corner, each with its source."""
    corners = list(corners or gmid.corners(LIMITS))
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise TableError(f"cannot read the delays {path} ({error})") from error
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from error
    unknown = sorted(set(data) - set(PARTS))
    if unknown:
        raise TableError(f"{path}: unknown part {', '.join(unknown)}, the parts are {', '.join(PARTS)}")
    delays = {}
    for part in PARTS:
        entries = data.get(part)
        if not isinstance(entries, dict):
            raise TableError(f"{path}: no [{part}] table")
        strange = sorted(set(entries) - set(corners))
        if strange:
            raise TableError(f"{path}: [{part}] names corner {', '.join(strange)}, which is not locked")
        delays[part] = {}
        for corner in corners:
            entry = entries.get(corner)
            where = f"{path}: {part} at {corner}"
            if not isinstance(entry, dict):
                raise TableError(f"{where} is missing")
            if set(entry) != {"ns", "source"}:
                raise TableError(f"{where} must hold exactly ns and source, not {', '.join(sorted(entry))}")
            ns, source = entry["ns"], entry["source"]
            if isinstance(ns, bool) or not isinstance(ns, (int, float)) or not math.isfinite(ns) or ns < 0:
                raise TableError(f"{where}: ns must be a number of zero or more, not {ns!r}")
            if not isinstance(source, str) or not source.strip():
                raise TableError(f"{where} has no source")
            delays[part][corner] = Delay(float(ns), source.strip())
    return delays


# ONE POINT OF THE TABLE
def eq10(rc, vth):
    """Zero-input carrier of eq. (10) in Hz, tau_i = RC."""
    return theory.omega_c(rc, vth) / (2 * math.pi)


def eq24(rc, vth, amplitude=AMPLITUDE):
    """Mean carrier of eq. (24) in Hz."""
    return theory.omega_mean(amplitude, rc, vth) / (2 * math.pi)


def carrier(rc, vth, delay, tau_z, v=0.0):
    """First-order carrier with a loop delay and the feedforward zero, in Hz."""
    span = rc * vth + delay - tau_z
    if not span > 0:
        raise LoopError(f"RC Vth + d - tau_z = {span * 1e9:.3g} ns, so the loop has no carrier")
    return (1 - v * v) / (4 * span)


@dataclass(frozen=True)
class Point:
    corner: str
    view: str
    delays: str
    process: str
    locked: bool
    r: float                   # ohm
    c: float                   # F
    cff: float                 # F
    lag: float                 # s, OTA
    rest: float                # s, Schmitt trigger from a tap to Q, and the DAC from Q to D
    vth: float = VTH
    vfs: float = VFS

    @property
    def rc(self):
        return self.r * self.c

    @property
    def tau_z(self):
        return self.r * self.cff

    @property
    def delay(self):
        return self.lag + self.rest

    @property
    def residual(self):
        return self.delay - self.tau_z

    @property
    def fc_eq10(self):
        return eq10(self.rc, self.vth)

    @property
    def fc(self):
        return carrier(self.rc, self.vth, self.delay, self.tau_z)

    @property
    def eq10_error(self):
        return 100 * abs(self.fc - self.fc_eq10) / self.fc_eq10

    @property
    def fmean_eq24(self):
        return eq24(self.rc, self.vth)

    @property
    def fmean(self):
        # the time average of 1 - v^2 over a sine of amplitude A is 1 - A^2/2
        return self.fc * (1 - AMPLITUDE ** 2 / 2)

    @property
    def eq24_error(self):
        return 100 * abs(self.fmean - self.fmean_eq24) / self.fmean_eq24

    @property
    def fc_halved(self):
        """fc with the MiM array halved: Cff and tau_z stay, the OTA lag grows."""
        return carrier(self.rc / 2, self.vth, HALVED_LAG * self.lag + self.rest, self.tau_z)

    @property
    def step(self):
        """Step of INT at each decision, V."""
        return 2 * self.vfs * self.cff / self.c

    @property
    def window(self):
        return 2 * self.vfs * self.vth


def point(name, view, delay_set, table=None, delays=None, known=None, cff_units=CFF_UNITS):
    known = known or places()
    if name not in known:
        raise LoopError(f"unknown corner {name!r}, the table holds {', '.join(known)}")
    if view not in VIEWS:
        raise LoopError(f"unknown view {view!r}, the views are {', '.join(VIEWS)}")
    if delay_set not in DELAY_SETS:
        raise LoopError(f"unknown delay set {delay_set!r}, the sets are {', '.join(DELAY_SETS)}")
    table = table or passives.read_table()
    delays = delays or read_delays()
    place = known[name]
    corner = place.corner
    level = passive_corner(corner)
    if corner.temp not in DECLARED:
        raise LoopError(f"{name}: no declared coefficient at {corner.temp:g} C")
    try:
        values = table[(level, corner.temp)]
        r = table[(level, 27.0)].r * DECLARED[corner.temp] if view == "declared tc" else values.r
    except KeyError as error:
        raise LoopError(f"{name}: no passives at {level} and {error.args[0][1]:g} C") from error
    lag = delays[DELAY_SETS[delay_set]][place.delays].ns * 1e-9
    rest = (delays["schmitt"][place.delays].ns + delays["dac"][place.delays].ns) * 1e-9
    cff = values.cff * cff_units / CFF_TABLE_UNITS
    return Point(name, view, delay_set, corner.process, place.locked, r, values.c, cff, lag, rest)


def points(table=None, delays=None, known=None, cff_units=CFF_UNITS):
    known = known or places()
    table = table or passives.read_table()
    delays = delays or read_delays()
    return [point(name, view, delay_set, table, delays, known, cff_units)
            for delay_set in DELAY_SETS for view in VIEWS for name in known]


# FEEDFORWARD CAPACITOR
def choose_cff(table=None, delays=None, known=None, choices=range(1, 13)):
    """The Cff, in 2.2 um units, whose greatest eq. (10) error over every point is least.

    Returns the units and the greatest error of each choice. A larger Cff advances the slow
    transistors with low passives and over-advances the fast ones with high passives, so the
    least greatest error balances the two crossings.
    """
    known = known or places()
    table = table or passives.read_table()
    delays = delays or read_delays()
    errors = {}
    for units in choices:
        try:
            errors[units] = max(item.eq10_error for item in points(table, delays, known, units))
        except LoopError:
            errors[units] = math.inf
    if not errors:
        raise LoopError("no Cff to choose from")
    best = min(errors, key=lambda units: (errors[units], units))
    if not math.isfinite(errors[best]):
        raise LoopError("every Cff leaves a point with no carrier")
    return best, errors


# LIMITS
@dataclass(frozen=True)
class Limits:
    fc_min: float              # Hz
    fc_max: float              # Hz
    eq10_max: float            # %
    eq24_max: float            # %


def read_limits(path=LIMITS):
    try:
        rows = {row.get("name"): row for row in tomllib.loads(Path(path).read_text()).get("spec", [])}
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cannot read the limits: {error}") from error
    wanted = {"fc": ("min", "max", "MHz"), "fc_theory": ("max", "%"), "fmean_theory": ("max", "%")}
    for name, (*keys, unit) in wanted.items():
        row = rows.get(name)
        if row is None:
            raise TableError(f"{path} has no spec row {name}")
        if row.get("unit") != unit or any(not isinstance(row.get(key), (int, float)) for key in keys):
            raise TableError(f"{path}: spec row {name} needs {' and '.join(keys)} in {unit}")
    return Limits(rows["fc"]["min"] * 1e6, rows["fc"]["max"] * 1e6,
                  float(rows["fc_theory"]["max"]), float(rows["fmean_theory"]["max"]))


# ROWS
@dataclass(frozen=True)
class Miss:
    row: str
    where: str
    text: str

    def __str__(self):
        return f"{self.row}: {self.where}: {self.text}"


def where(item):
    return f"{item.corner}, {item.view}, {item.delays}"


def no_points(row):
    return [Miss(row, "table", "no point to check, so the row cannot hold")]


def fc_row(items, limits):
    if not items:
        return no_points("fc")
    return [Miss("fc", where(item), f"{item.fc / 1e6:.2f} MHz outside {limits.fc_min / 1e6:g} to "
                                     f"{limits.fc_max / 1e6:g} MHz")
            for item in items if not limits.fc_min <= item.fc <= limits.fc_max]


def eq10_row(items, limits):
    if not items:
        return no_points("fc_theory")
    return [Miss("fc_theory", where(item), f"{item.eq10_error:.2f} % from eq. (10), over {limits.eq10_max:g} %")
            for item in items if not item.eq10_error <= limits.eq10_max]


def eq24_row(items, limits):
    if not items:
        return no_points("fmean_theory")
    return [Miss("fmean_theory", where(item), f"{item.eq24_error:.2f} % from eq. (24), over {limits.eq24_max:g} %")
            for item in items if not item.eq24_error <= limits.eq24_max]


def halved_row(items, limits):
    """The halved MiM array must fail the fc row at every locked ff corner."""
    chosen = [item for item in items if item.locked and item.process == "ff"]
    if not chosen:
        return [Miss("mim_halved", "table", "no locked ff corner, so the planted fault is not shown caught")]
    return [Miss("mim_halved", where(item), f"{item.fc_halved / 1e6:.2f} MHz with the MiM array halved is not "
                                            f"above {limits.fc_max / 1e6:g} MHz, so the fault is not caught")
            for item in chosen if not item.fc_halved > limits.fc_max]


def step_row(items, limits):
    if not items:
        return no_points("cff_step")
    return [Miss("cff_step", where(item), f"Cff step {item.step * 1e3:.1f} mV is not inside the "
                                          f"{item.window * 1e3:.1f} mV window")
            for item in items if not item.step < item.window]


ROWS = {"fc": fc_row, "fc_theory": eq10_row, "fmean_theory": eq24_row, "mim_halved": halved_row,
        "cff_step": step_row}


def misses(items, limits):
    return [miss for row in ROWS.values() for miss in row(items, limits)]


def worst(items, key, greatest=True):
    """The item with the greatest (or least) key, the first of equals."""
    if not items:
        raise LoopError("no point to pick from")
    chosen = items[0]
    for item in items[1:]:
        if (key(item) > key(chosen)) if greatest else (key(item) < key(chosen)):
            chosen = item
    return chosen


# BEHAVIOURAL MODEL
def behavioural(item, halved=False):
    """The event-exact loop of the point: ideal integrator, Schmitt trigger, delay and the zero of Cff."""
    rc = item.rc / 2 if halved else item.rc
    delay = (HALVED_LAG * item.lag if halved else item.lag) + item.rest
    return Loop(Filter([1.0], [rc, 0.0]), item.vth, feedback=Filter([item.tau_z, 1.0], [1.0]), delay=delay)


def simulated_carrier(item, halved=False):
    estimate = item.fc_halved if halved else item.fc
    stop = (MODEL_SETTLE + MODEL_PERIODS + 0.5) / estimate
    run = simulate(behavioural(item, halved), Input(), stop)
    return measure.carrier(run.edges, run.initial, MODEL_SETTLE / estimate, stop)


def simulated_mean_carrier(item):
    period = 1 / MODEL_TONE
    stop = (1 + MODEL_TONE_PERIODS) * period
    run = simulate(behavioural(item), Input.sine(AMPLITUDE, MODEL_TONE), stop)
    return measure.carrier(run.edges, run.initial, period, stop)


# REPORT
HEADINGS = ("corner", "view", "RC (ns)", "τz (ns)", "d (ns)", "d - τz (ns)", "fc eq. (10) (MHz)",
            "fc (MHz)", "eq. (10) error (%)", "eq. (24) error (%)", "MiM halved fc (MHz)", "Cff step (mV)")


def markdown(items):
    lines = ["| " + " | ".join(HEADINGS) + " |", "|" + "---|" * len(HEADINGS)]
    for item in items:
        cells = [item.corner, item.view, f"{item.rc * 1e9:.2f}", f"{item.tau_z * 1e9:.2f}",
                 f"{item.delay * 1e9:.2f}", f"{item.residual * 1e9:.2f}", f"{item.fc_eq10 / 1e6:.1f}",
                 f"{item.fc / 1e6:.1f}", f"{item.eq10_error:.1f}", f"{item.eq24_error:.1f}",
                 f"{item.fc_halved / 1e6:.1f}", f"{item.step * 1e3:.1f}"]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def summary(items):
    picks = [
        ("least fc", worst(items, lambda item: item.fc, greatest=False), lambda item: f"{item.fc / 1e6:.2f} MHz"),
        ("greatest fc", worst(items, lambda item: item.fc), lambda item: f"{item.fc / 1e6:.2f} MHz"),
        ("greatest eq. (10) error", worst(items, lambda item: item.eq10_error),
         lambda item: f"{item.eq10_error:.2f} %"),
        ("greatest eq. (24) error", worst(items, lambda item: item.eq24_error),
         lambda item: f"{item.eq24_error:.2f} %"),
        ("greatest Cff step", worst(items, lambda item: item.step / item.window),
         lambda item: f"{item.step * 1e3:.1f} mV in {item.window * 1e3:.1f} mV"),
    ]
    ff = [item for item in items if item.locked and item.process == "ff"]
    if ff:
        picks.append(("least MiM halved fc at a locked ff corner", worst(ff, lambda item: item.fc_halved, False),
                      lambda item: f"{item.fc_halved / 1e6:.2f} MHz"))
    return [f"- {label}: {show(item)} ({where(item)})" for label, item, show in picks]


def model_lines(items):
    lines = ["| corner | view | delays | fc table (MHz) | fc model (MHz) | difference (%) | "
             "mean carrier table (MHz) | mean carrier model (MHz) | difference (%) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for item in items:
        if item.corner not in MODEL_CORNERS:
            continue
        fc, fmean = simulated_carrier(item), simulated_mean_carrier(item)
        lines.append(f"| {item.corner} | {item.view} | {item.delays} | {item.fc / 1e6:.3f} | {fc / 1e6:.3f} | "
                     f"{100 * (fc / item.fc - 1):+.2g} | {item.fmean / 1e6:.3f} | {fmean / 1e6:.3f} | "
                     f"{100 * (fmean / item.fmean - 1):+.2g} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="loop numbers of the modulator per corner")
    parser.add_argument("--delays", type=Path, default=DELAYS)
    parser.add_argument("--passives", type=Path, default=passives.TABLE)
    parser.add_argument("--model", action="store_true", help="also run the behavioural model at "
                        f"{' and '.join(MODEL_CORNERS)}")
    parser.add_argument("--cff", type=int, default=CFF_UNITS, help="Cff in 2.2 um MiM units")
    parser.add_argument("--report", action="store_true", help="exit 0 even when a row is missed")
    args = parser.parse_args(argv)
    try:
        limits = read_limits()
        table, delays = passives.read_table(args.passives), read_delays(args.delays)
        items = points(table, delays, cff_units=args.cff)
        found = misses(items, limits)
        best, errors = choose_cff(table, delays)
    except (TableError, LoopError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1

    print(f"Vth = {VTH:.4f} (string {':'.join(map(str, STRING))}), Vfs = {VFS:g} V, eq. (24) at A = {AMPLITUDE:g}, "
          f"MiM halved with the OTA lag times {HALVED_LAG:g}, Cff {args.cff} units of 2.2 um")
    print("greatest eq. (10) error by Cff units: " + ", ".join(f"{units}: {error:.1f} %" for units, error in errors.items())
          + f"; least at {best} units")
    for delay_set in DELAY_SETS:
        print(f"\nOTA lag with {delay_set}\n")
        print(markdown([item for item in items if item.delays == delay_set]))
    print("\nWorst points\n")
    print("\n".join(summary(items)))
    if args.model:
        print("\nBehavioural model, ideal integrator\n")
        print("\n".join(model_lines(items)))
    print(f"\n{len(found)} misses" + (":" if found else ""))
    for miss in found:
        print(f"- {miss}")
    return 0 if args.report or not found else 1


if __name__ == "__main__":
    sys.exit(main())
