import argparse
import csv
import io
import re
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass, replace
from pathlib import Path

from liclayout.layout import mos, tech
from liclayout.sizing import gmid

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ROOT / "signoff" / "asdm.limits.toml"
L_TOP = 8.0               # um, longest gate scanned
W_TOP = 8.0               # um, widest finger scanned
NF_TOP = 16
CHUNK = 100               # instances in one deck
TIMEOUT = 300             # s, one deck
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SPREADS = ("typical", "low", "high")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
NO_OP = "no operating point (op does not converge)"

# Sign-off's own settings without ng_nomodcheck. The kit's models are binned on
# w/nf only under ngbehavior=hsa, so "none" is there to show what a deck without
# the kit's settings does and never writes the committed table.
BEHAVIOUR = {
    "hsa": ["set num_threads=1", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"],
    "none": ["set num_threads=1", "set norefvalue", "set numdgt=10"],
}


class ScanError(RuntimeError):
    """The scan could not run or could not read what ngspice printed."""


@dataclass(frozen=True)
class Bin:
    model: str
    l_min: float
    l_max: float
    w_min: float              # per finger
    w_max: float


@dataclass(frozen=True)
class Point:
    l: float
    finger: float             # w of one finger
    nf: int

    @property
    def w(self):
        return round(self.finger * self.nf, 4)


# KIT AND CORNERS
# The model lines and the corners are those of the gm/Id sweeps, which follow the sign-off decks.
Corner = gmid.Corner


def kit_library():
    try:
        return gmid.kit_models()
    except gmid.SimulationError as error:
        raise ScanError(str(error)) from error


def read_corners(path=CORNERS):
    try:
        found = list(gmid.corners(Path(path)).values())
    except gmid.TableError as error:
        raise ScanError(str(error)) from error
    for corner in found:
        if (corner.process not in PROCESSES or (corner.res or "typical") not in SPREADS
                or (corner.cap or "typical") not in SPREADS):
            raise ScanError(f"{path}: corner {corner.name} has an unknown process, res or cap")
    return found


def header(corner, combined):
    """The model lines of a sign-off deck at one corner, each included file checked."""
    lines = gmid.header(corner, combined)
    for line in lines:
        if line.startswith(".include "):
            path = Path(line.split(None, 1)[1])
            if not path.is_file():
                raise ScanError(f"no kit file {path}")
    return lines + [f".param vdd={corner.vdd:g}"]


# MODEL BINS
def read_bins(combined, device):
    """The bins of a kit device's model, in um, as its subcircuit defines them."""
    text = (combined / "continuous" / "models_fet.spice").read_text()
    body = re.search(rf"^\.subckt\s+{re.escape(device)}\s.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise ScanError(f"no subcircuit {device} in the kit models")
    instance = re.search(r"^M\S*(?:\s+\S+){4}\s+(\S+)", body.group(0), re.MULTILINE | re.IGNORECASE)
    if not instance:
        raise ScanError(f"no transistor line in the subcircuit {device}")
    base = instance.group(1)
    bins = []
    for card in re.finditer(rf"^\.model\s+({re.escape(base)}\.\d+)\s+\w+[^\n]*\n((?:\+[^\n]*\n)+)",
                            body.group(0), re.MULTILINE | re.IGNORECASE):
        limits = {}
        for key in ("lmin", "lmax", "wmin", "wmax"):
            found = re.search(rf"\b{key}\s*=\s*({NUMBER})", card.group(2), re.IGNORECASE)
            if not found:
                raise ScanError(f"{card.group(1)} of {device} gives no {key}")
            limits[key] = round(float(found.group(1)) * 1e6, 4)
        bins.append(Bin(card.group(1), limits["lmin"], limits["lmax"], limits["wmin"], limits["wmax"]))
    if not bins:
        raise ScanError(f"no binned model {base} in the subcircuit {device}")
    return bins


def bin_of(bins, l, finger):
    return [item.model for item in bins
            if item.l_min <= l <= item.l_max and item.w_min <= finger <= item.w_max]


def on_grid(value):
    return round(round(value / tech.GRID) * tech.GRID, 4)


def samples(edges, low, high, beside=False):
    """Every edge from low to high and the mid-point between neighbours, on the grid.

    beside adds the grid points on either side of each edge.
    """
    points = sorted({low, high} | {edge for edge in edges if low < edge < high})
    chosen = set(points) | {on_grid((first + second) / 2) for first, second in zip(points, points[1:])}
    if beside:
        chosen |= {on_grid(edge + step * tech.GRID) for edge in points for step in (-1, 1)}
    return sorted(value for value in chosen if low <= value <= high)


def generator_devices():
    """Each kit device that the MOS generators draw, with its shortest gate and narrowest finger."""
    devices = {}
    for polarity in ("nfet", "pfet"):
        devices[tech.device_model(polarity, "std")] = (tech.MOS_L_MIN, tech.MOS_W_MIN)
        w_min, _, l_min, _ = tech.LVT_LIMITS[polarity]
        devices[tech.device_model(polarity, "lvt")] = (l_min, w_min)
    return devices


def grids(bins, l_min, w_min):
    """Lengths and finger widths, coarse for every nf and fine for one finger."""
    l_edges = [edge for item in bins for edge in (item.l_min, item.l_max)]
    w_edges = [edge for item in bins for edge in (item.w_min, item.w_max)]
    coarse = (samples(l_edges, l_min, L_TOP), samples(w_edges, w_min, W_TOP))
    fine = (samples(l_edges, l_min, L_TOP, True), samples(w_edges, w_min, W_TOP, True))
    return coarse, fine


def grid_points(coarse, fine):
    points = [Point(l, finger, nf) for l in coarse[0] for finger in coarse[1] for nf in range(1, NF_TOP + 1)]
    points += [Point(l, finger, 1) for l in fine[0] for finger in fine[1]
               if l not in coarse[0] or finger not in coarse[1]]
    return points


# DECKS
def number(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def deck(device, corner, points, combined):
    bias = corner.vdd / 2 if "nfet" in device else -corner.vdd / 2
    lines = [f"* {device} bins at {corner.name}"] + header(corner, combined)
    for index, point in enumerate(points):
        lines.append(f"X{index} d g 0 0 {device} w={number(point.w)} l={number(point.l)} nf={point.nf}")
    lines += [f"Vd d 0 {bias:g}", f"Vg g 0 {bias:g}",
              ".control", "set num_threads=1", "op", "print i(vd)", ".endc", ".end", ""]
    return "\n".join(lines)


def run(text, folder, behaviour):
    (folder / ".spiceinit").write_text("\n".join(BEHAVIOUR[behaviour]) + "\n")
    (folder / "scan.sp").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", "scan.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT)
    except FileNotFoundError as error:
        raise ScanError("ngspice is not on the PATH") from error
    except subprocess.TimeoutExpired as error:
        raise ScanError(f"ngspice ran past {TIMEOUT} s on one deck") from error
    return result.stdout + result.stderr


def verdict(log, count):
    """None where every instance ran, else the index of the failing one and the reason.

    The index is None where ngspice does not name the instance.
    """
    if re.search(rf"^i\(vd\) = {NUMBER}\s*$", log, re.MULTILINE) and "Fatal" not in log:
        return None

    # no bin holds the size
    found = re.search(r"^\s*m\.x(\d+)\.\S+[^\n]*\n\s*could not find a valid modelname", log,
                      re.MULTILINE | re.IGNORECASE)
    if found:
        return checked(int(found.group(1)), count, log), "no model bin (could not find a valid modelname)"

    # the parameter check of the bin that was chosen
    found = re.search(r"parameter checking for\s+model x(\d+):(\S+) of device instance", log, re.IGNORECASE)
    if found:
        index = checked(int(found.group(1)), count, log)
        block = log[:found.start()].rsplit(f"model x{index}:{found.group(2)}", 1)[-1]
        fatal = re.findall(r"^Fatal: (.*?)\.?\s*$", block, re.MULTILINE)
        if not fatal:
            raise ScanError(f"ngspice refused X{index} without a Fatal line:\n{log[-1500:]}")
        reason = re.sub(rf"\s*=\s*{NUMBER}", "", fatal[0])
        return index, f"{reason} ({found.group(2)})"

    # the models load but some instance keeps the operating point from converging
    if re.search(r"operating point could not be simulated", log, re.IGNORECASE):
        return None, NO_OP

    raise ScanError(f"ngspice failed for a reason the scan does not read:\n{log[-1500:]}")


def checked(index, count, log):
    if not 0 <= index < count:
        raise ScanError(f"ngspice names X{index}, which is not in a deck of {count}:\n{log[-1500:]}")
    return index


def scan_points(device, corner, points, combined, folder, behaviour="hsa"):
    """The failing points of one device at one corner, each with its reason."""
    failed = {}
    for start in range(0, len(points), CHUNK):
        failed.update(failing(device, corner, points[start:start + CHUNK], combined, folder, behaviour))
    return failed


def failing(device, corner, points, combined, folder, behaviour):
    # ngspice stops at the first instance that fails its check, so that one is
    # taken out and the rest run again. A deck that does not converge names no
    # instance and is split in halves until one instance alone fails.
    failed = {}
    remaining = list(points)
    while remaining:
        outcome = verdict(run(deck(device, corner, remaining, combined), folder, behaviour), len(remaining))
        if outcome is None:
            break
        index, reason = outcome
        if index is not None:
            failed[remaining.pop(index)] = reason
        elif len(remaining) == 1:
            failed[remaining.pop()] = reason
        else:
            middle = len(remaining) // 2
            found = {}
            for part in (remaining[:middle], remaining[middle:]):
                found.update(failing(device, corner, part, combined, folder, behaviour))
            if not found:
                raise ScanError(f"{device} at {corner.name}: a deck of {len(remaining)} does not converge, "
                                f"though each half does")
            failed.update(found)
            break
    return failed


# REFINEMENT
def neighbours(point, lengths, fingers):
    """The next samples out from a point along l and along the finger width, with their direction."""
    for axis, values in (("l", lengths), ("finger", fingers)):
        index = values.index(getattr(point, axis))
        for step in (-1, 1):
            if 0 <= index + step < len(values):
                yield axis, step, replace(point, **{axis: values[index + step]})


def reach(device, corner, start, outside, axis, combined, folder, behaviour):
    """The failing grid point furthest from start on the way to outside, a neighbour that passes."""
    failing, passing = getattr(start, axis), getattr(outside, axis)
    while abs(passing - failing) > 1.5 * tech.GRID:
        middle = on_grid((failing + passing) / 2)
        probe = replace(start, **{axis: middle})
        if verdict(run(deck(device, corner, [probe], combined), folder, behaviour), 1) is None:
            passing = middle
        else:
            failing = middle
    return failing


def refine(device, corner, failed, lengths, fingers, combined, folder, behaviour):
    """How far each failing single-finger sample's failure reaches towards a passing neighbour."""
    reaches = {}
    for point in failed:
        if point.nf != 1:
            continue
        for axis, step, outside in neighbours(point, lengths, fingers):
            if outside not in failed:
                reaches[(point.l, point.finger, axis, step)] = reach(device, corner, point, outside, axis,
                                                                     combined, folder, behaviour)
    return reaches


def further(reaches, key, value):
    """Keeps the reach that goes further out, over the corners."""
    pick = min if key[3] < 0 else max
    reaches[key] = pick(reaches.get(key, value), value)


# TABLE
@dataclass
class Box:
    """Neighbouring failing samples at one nf, and the limits that hold them."""
    nf: int
    lengths: list
    fingers: list
    corners: list
    reasons: list

    def __post_init__(self):
        self.l_min, self.l_max = self.lengths[0], self.lengths[-1]
        self.finger_min, self.finger_max = self.fingers[0], self.fingers[-1]

    def extend(self, reaches):
        def furthest(keys, pick, start):
            return pick([start] + [reaches[key] for key in keys if key in reaches])
        self.l_min = furthest([(self.lengths[0], finger, "l", -1) for finger in self.fingers], min, self.l_min)
        self.l_max = furthest([(self.lengths[-1], finger, "l", 1) for finger in self.fingers], max, self.l_max)
        self.finger_min = furthest([(l, self.fingers[0], "finger", -1) for l in self.lengths], min,
                                   self.finger_min)
        self.finger_max = furthest([(l, self.fingers[-1], "finger", 1) for l in self.lengths], max,
                                   self.finger_max)

    def row(self, device, nf):
        return {"device": device, "l_min": self.l_min, "l_max": self.l_max,
                "w_min": round(self.finger_min * nf, 4), "w_max": round(self.finger_max * nf, 4), "nf": nf,
                "corners": " ".join(self.corners), "message": "; ".join(self.reasons)}


def cells(failures, lengths, fingers):
    """Failing samples grouped into boxes of neighbours, for each nf.

    failures maps a Point to {corner: reason}.
    """
    boxes = []
    for nf in sorted({point.nf for point in failures}):
        runs = {}
        for finger in fingers:
            bad = [index for index, l in enumerate(lengths) if Point(l, finger, nf) in failures]
            spans = []
            for index in bad:
                if spans and spans[-1][1] == index - 1:
                    spans[-1][1] = index
                else:
                    spans.append([index, index])
            runs[finger] = [tuple(span) for span in spans]

        # merge a span with the same span of the next finger width
        open_boxes = {}
        for position, finger in enumerate(fingers + [None]):
            current = {}
            for span in runs.get(finger, []):
                current[span] = open_boxes.pop(span, position)
            for span, first in open_boxes.items():
                boxes.append(box(nf, lengths[span[0]:span[1] + 1], fingers[first:position], failures))
            open_boxes = current
    return sorted(boxes, key=lambda item: (item.nf, item.l_min, item.finger_min))


def box(nf, lengths, widths, failures):
    corners, reasons = [], []
    for l in lengths:
        for finger in widths:
            for corner, reason in failures[Point(l, finger, nf)].items():
                if corner not in corners:
                    corners.append(corner)
                if reason not in reasons:
                    reasons.append(reason)
    return Box(nf, list(lengths), list(widths), corners, reasons)


def table_rows(device, failures, coarse, fine, reaches):
    """Rows of the table for one device.

    The single-finger boxes on the fine grid, reaching as far as the
    bisection found, stand for every nf, because inside a bin ngspice checks
    the size of one finger. The boxes of each nf on the coarse grid add what
    the rounding of w/nf does on a bin edge.
    """
    rows = []
    for item in cells({point: found for point, found in failures.items() if point.nf == 1}, *fine):
        item.extend(reaches)
        rows += [item.row(device, nf) for nf in range(1, NF_TOP + 1)]
    coarse_points = {Point(l, finger, nf) for l in coarse[0] for finger in coarse[1] for nf in range(1, NF_TOP + 1)}
    for item in cells({point: found for point, found in failures.items() if point in coarse_points}, *coarse):
        row = item.row(device, item.nf)
        if not any(covers(other, row) for other in rows):
            rows.append(row)
    return sorted(rows, key=lambda row: (row["nf"], row["l_min"], row["w_min"]))


def covers(outer, inner):
    return (outer["nf"] == inner["nf"] and outer["l_min"] <= inner["l_min"] and inner["l_max"] <= outer["l_max"]
            and outer["w_min"] <= inner["w_min"] and inner["w_max"] <= outer["w_max"])


def table_text(rows, note):
    out = io.StringIO()
    out.write(f"{mos.BAD_BIN_STAMP}. Do not edit.\n")
    out.write(f"# {note}\n")
    writer = csv.DictWriter(out, fieldnames=mos.BAD_BIN_FIELDS, lineterminator="\n")
    writer.writeheader()
    for row in rows:
        writer.writerow({key: number(value) if isinstance(value, float) else value for key, value in row.items()})
    return out.getvalue()


def ngspice_version():
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=30)
    except (FileNotFoundError, subprocess.TimeoutExpired) as error:
        raise ScanError(f"ngspice does not run: {error}") from error
    found = re.search(r"ngspice-\S+", result.stdout)
    if not found:
        raise ScanError("ngspice -v prints no version")
    return found.group(0)


# MAIN
def scan(devices, corners, behaviour, folder, report=print, verbose=False):
    combined = kit_library()
    limits = generator_devices()
    rows = []
    for device in devices:
        if device not in limits:
            raise ScanError(f"{device} is not a device that the MOS generators draw")
        bins = read_bins(combined, device)
        coarse, fine = grids(bins, *limits[device])
        points = grid_points(coarse, fine)
        failures, reaches = {}, {}
        for corner in corners:
            started = time.monotonic()
            found = scan_points(device, corner, points, combined, folder, behaviour)
            for point, reason in found.items():
                failures.setdefault(point, {})[corner.name] = reason
            for key, value in refine(device, corner, found, *fine, combined, folder, behaviour).items():
                further(reaches, key, value)
            report(f"{device} at {corner.name}: {len(found)} of {len(points)} fail "
                   f"({time.monotonic() - started:.0f} s)")
        if verbose:
            for point in sorted(failures, key=lambda item: (item.nf, item.l, item.finger)):
                report(f"  l {number(point.l)} w {number(point.w)} nf {point.nf}: bin by finger "
                       f"{' '.join(bin_of(bins, point.l, point.finger))}, by total "
                       f"{' '.join(bin_of(bins, point.l, point.w))}: {'; '.join(sorted(set(failures[point].values())))}")
        rows += table_rows(device, failures, coarse, fine, reaches)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m liclayout.checks.bins",
                                     description="find the kit model bins that fail ngspice's parameter check")
    parser.add_argument("--out", type=Path, help=f"table to write (default {mos.BAD_BINS.relative_to(ROOT)})")
    parser.add_argument("--corners", type=Path, default=CORNERS)
    parser.add_argument("--device", action="append", help="one kit device (default: all four)")
    parser.add_argument("--ngbehavior", choices=sorted(BEHAVIOUR), default="hsa")
    parser.add_argument("--work", type=Path, help="folder for the decks (a temporary one if unset)")
    parser.add_argument("--verbose", action="store_true", help="print every failing sample with its bins")
    args = parser.parse_args(argv)
    if args.out is None:
        if args.ngbehavior != "hsa" or args.device:
            parser.error("a partial scan or one without ngbehavior=hsa needs its own --out")
        args.out = mos.BAD_BINS

    started = time.monotonic()
    try:
        corners = read_corners(args.corners)
        devices = args.device or list(generator_devices())
        note = (f"{ngspice_version()} with ngbehavior={args.ngbehavior} and without ng_nomodcheck, "
                f"{tech.KIT} models, corners {' '.join(corner.name for corner in corners)}")
        if args.work:
            args.work.mkdir(parents=True, exist_ok=True)
            rows = scan(devices, corners, args.ngbehavior, args.work, verbose=args.verbose)
        else:
            with tempfile.TemporaryDirectory(prefix="bins_") as folder:
                rows = scan(devices, corners, args.ngbehavior, Path(folder), verbose=args.verbose)
    except ScanError as error:
        print(f"bins: {error}", file=sys.stderr)
        return 1

    text = table_text(rows, note)
    args.out.write_text(text)
    mos.read_bad_bins(args.out)
    print(f"wrote {len(rows)} failing cells to {args.out} in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
