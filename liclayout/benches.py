import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCHEMATICS = ROOT / "xschem" / "tb"
CELLS = ("ota", "schmitt", "dac", "outbuf")   # drawn cells: signoff supplies them, so their schematics stay out of the decks
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(RuntimeError):
    """A bench could not be netlisted, or its simulation could not run or be read."""


# NETLISTING
def library_paths(extra=()):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "xschem"
    if not (kit / "sky130_fd_pr").is_dir():
        raise BenchError(f"no kit symbols under {kit}")
    return [*map(str, extra), str(ROOT / "xschem"), str(kit), "${XSCHEM_SHAREDIR}/xschem_library/devices"]


def rcfile(paths):
    lines = ["set XSCHEM_LIBRARY_PATH {}"]
    lines += [f"append XSCHEM_LIBRARY_PATH :{path}" for path in paths]
    lines.append("set xschem_libs {" + " ".join(f"{{/{cell}\\.sym$}}" for cell in CELLS) + "}")
    return "\n".join(lines) + "\n"


def deck_name(schematic):
    if not schematic.stem.startswith("tb_"):
        raise BenchError(f"{schematic}: a testbench schematic is named tb_<bench>.sch")
    return schematic.stem[len("tb_"):] + ".spice"


def check_deck(path, schematic, log):
    if not path.is_file() or not path.stat().st_size:
        raise BenchError(f"{schematic.name}: xschem wrote no netlist\n{log}")
    text = path.read_text()
    problems = [line for line in log.splitlines() if re.search(r"not found|error|cannot", line, re.IGNORECASE)]
    if problems:
        raise BenchError(f"{schematic.name}: " + "; ".join(problems))
    if not re.search(r"^\.control\s*$", text, re.MULTILINE) or "set num_threads=1" not in text:
        raise BenchError(f"{schematic.name}: the deck has no control block with set num_threads=1")
    if not any(re.match(rf"^x\S*\s.*\s({'|'.join(CELLS)})\s*$", line, re.IGNORECASE) for line in text.splitlines()):
        raise BenchError(f"{schematic.name}: no instance of {' or '.join(CELLS)}")
    return text


def netlist(out, schematics=None, library=()):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    schematics = sorted(SCHEMATICS.glob("tb_*.sch")) if schematics is None else [Path(s) for s in schematics]
    if not schematics:
        raise BenchError(f"no tb_*.sch under {SCHEMATICS}")
    written = []
    with tempfile.TemporaryDirectory() as scratch:
        rc = Path(scratch) / "xschemrc"
        rc.write_text(rcfile(library_paths(library)))
        for schematic in schematics:
            name = deck_name(schematic)
            target = out.resolve() / name
            target.unlink(missing_ok=True)
            # xschem 3.4.7 exits 10 after a good batch netlist, so the netlist itself is judged
            result = subprocess.run(
                ["xschem", "-q", "-x", "-n", "-s", "-r", "--rcfile", str(rc), "-o", str(out.resolve()),
                 "-N", name, str(schematic.resolve())],
                cwd=scratch, capture_output=True, text=True, timeout=120)
            if result.returncode not in (0, 10):
                raise BenchError(f"{schematic.name}: xschem exited {result.returncode}\n{result.stderr}")
            check_deck(target, schematic, result.stdout + result.stderr)
            written.append(target)
    return written


# SPICE READING
def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise BenchError(f"unreadable line: {line!r}")
            if current is not None:
                raise BenchError(f".subckt {words[1]} opens inside .subckt {current[0]}")
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1].lower(), ports, [])
        elif keyword == ".ends":
            if current is None:
                raise BenchError(f".ends with no .subckt: {line!r}")
            found[current[0]] = (current[1], current[2])
            current = None
        elif current is not None and keyword[0] == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise BenchError(f"unreadable instance: {line!r}")
            current[2].append((words[0].lower(), nodes[:-1], nodes[-1].lower()))
    if current is not None:
        raise BenchError(f".subckt {current[0]} has no .ends")
    return found


def net_root(net):
    return net.split("__", 1)[0].lower()


# OUTPUT STAGE
def output_devices(text, cell="ota", output="OUT", supply="VDDA", prefix="sky130_fd_pr__pfet_"):
    """Every pfet of the cell, at any depth, whose drain and source are the cell's output and supply."""
    circuits = subcircuits(text)
    if cell.lower() not in circuits:
        raise BenchError(f"the netlist has no .subckt {cell}")
    ports, _ = circuits[cell.lower()]
    missing = [port for port in (output, supply) if port.lower() not in (p.lower() for p in ports)]
    if missing:
        raise BenchError(f".subckt {cell} has no port {' '.join(missing)}")
    wanted = {output.lower(), supply.lower()}
    found = []

    def walk(name, nets, path, depth):
        if depth > 20:
            raise BenchError(f"subcircuits nest deeper than 20 levels at {'.'.join(path)}")
        for instance, nodes, model in circuits[name][1]:
            mapped = [nets.get(node.lower(), "." + ".".join(path + [node.lower()])) for node in nodes]
            if model in circuits:
                inner_ports = circuits[model][0]
                if len(inner_ports) != len(mapped):
                    raise BenchError(f"{instance} has {len(mapped)} nodes, .subckt {model} has {len(inner_ports)}")
                walk(model, dict(zip((p.lower() for p in inner_ports), mapped)), path + [instance], depth + 1)
            elif model.startswith(prefix):
                if len(mapped) != 4:
                    raise BenchError(f"{instance} ({model}) has {len(mapped)} nodes, a MOS has 4")
                if {mapped[0], mapped[2]} == wanted:
                    found.append((path + [instance], model))

    top = {port.lower(): port.lower() for port in ports}
    # with rc parasitics the extracted pieces of a net (OUT__label2xt1) are the net itself
    for _, nodes, _ in circuits[cell.lower()][1]:
        for node in nodes:
            if net_root(node) in wanted:
                top.setdefault(node.lower(), net_root(node))
    walk(cell.lower(), top, [], 0)
    return found


def probe(instance, path, model):
    return f"@m.{'.'.join([instance.lower(), *path])}.m{model}[id]"


def bench_body(text, cell="ota"):
    """The deck without its title and control block, and the name of the cell's instance."""
    lines = text.splitlines()[1:]
    body, inside = [], False
    for line in lines:
        keyword = line.strip().lower()
        if keyword == ".control":
            inside = True
        elif keyword == ".endc":
            inside = False
        elif not inside and keyword != ".end":
            body.append(line)
    instances = [line.split()[0] for line in logical_lines("\n".join(body))
                 if line[0] in "xX" and line.split()[-1].lower() == cell.lower()]
    if len(instances) != 1:
        raise BenchError(f"expected one instance of {cell} in the bench, found {len(instances)}")
    return body, instances[0]


def output_current_deck(bench, header, cells, cell="ota"):
    body, instance = bench_body(Path(bench).read_text(), cell)
    devices = output_devices(Path(cells).read_text(), cell)
    if not devices:
        raise BenchError(f"no pfet of {cell} has its drain and source on OUT and VDDA")
    total = " + ".join(f"abs({probe(instance, path, model)})" for path, model in devices)
    return "\n".join([
        f"* output stage current of {cell}",
        f".include {header}",
        f".include {cells}",
        *body,
        ".control",
        "set num_threads=1",
        "op",
        f"let iq_out_ua = 1e6*({total})",
        f"let iq_out_devices = {len(devices)}",
        "print iq_out_ua iq_out_devices",
        ".endc",
        ".end",
        "",
    ])


def figures(log, names):
    values = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*({NUMBER})\s*$", log, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"expected one '{name} = number' line from ngspice, found {len(found)}")
        values[name] = float(found[0])
    return values


def output_current(bench, header, cells, directory):
    directory = Path(directory)
    deck = directory / "iq_out.sp"
    deck.write_text(output_current_deck(bench, header, cells))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    (directory / "iq_out.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"ngspice failed on {deck}, see iq_out.log")
    return figures(log, ["iq_out_ua", "iq_out_devices"])


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m liclayout.benches")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("netlist", help="netlist every xschem/tb/tb_*.sch into a deck")
    command.add_argument("--out", type=Path, default=Path("build/asdm/benches"))
    command.add_argument("--library", type=Path, action="append", default=[], help="one more symbol folder")
    command = commands.add_parser("iq-out", help="the output stage's quiescent current, as a signoff command bench")
    command.add_argument("bench", type=Path, help="the netlisted deck whose circuit sets the operating point")
    args = parser.parse_args(argv)
    try:
        if args.command == "netlist":
            for path in netlist(args.out, library=args.library):
                print(f"wrote {path}")
        else:
            environment = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("HEADER", "NETLIST", "DIR")}
            unset = [f"SIGNOFF_{name}" for name, value in environment.items() if not value]
            if unset:
                raise BenchError(f"{' '.join(unset)} not set: run this as a signoff command bench")
            values = output_current(args.bench, environment["HEADER"], environment["NETLIST"], environment["DIR"])
            for name, value in values.items():
                print(f"{name} = {value:.6g}")
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
