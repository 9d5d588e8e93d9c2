import tempfile
from pathlib import Path

from .ota import BuildError, draw_cells, netlist_schematic, read_netlist

ROOT = Path(__file__).resolve().parents[2]

# BLOCKS DRAWN FROM THE PRIMITIVES, with the port order of their symbols
BLOCKS = {
    "dac": ("Q", "D", "VREFP", "VREFN", "VDDA", "VSS"),
    "outbuf": ("A", "OUT", "VDDD", "VSS"),
}


def block_spice(netlist, drawn):
    """The subcircuit xschem wrote for a block, followed by each primitive cell it uses, once."""
    subckts, written = [], set()
    for instance in netlist.instances:
        if instance.cell not in written:
            written.add(instance.cell)
            subckts.append(drawn[instance.name][1].spice())
    return f"* {netlist.name}, netlisted by xschem, with its primitive cells\n" + netlist.text + "\n" + "\n".join(subckts)


def schematic_spice(name, schematic=None, xschem="xschem"):
    """The SPICE that sign-off takes as the schematic of a block: its xschem netlist with the primitive cells."""
    if name not in BLOCKS:
        raise BuildError(f"unknown block {name!r}, the blocks are {', '.join(BLOCKS)}")
    schematic = Path(schematic) if schematic else ROOT / "xschem" / f"{name}.sch"
    with tempfile.TemporaryDirectory() as folder:
        text = netlist_schematic(schematic, folder, xschem)
    netlist = read_netlist(text, name)
    drawn = draw_cells(netlist, BLOCKS[name])
    return block_spice(netlist, drawn)


def write(name, out, schematic=None, xschem="xschem"):
    spice = Path(out) / "spice" / f"{name}.spice"
    spice.parent.mkdir(parents=True, exist_ok=True)
    spice.write_text(schematic_spice(name, schematic, xschem))
    return spice
