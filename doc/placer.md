# Placer

Every block of the modulator is placed and routed by one placer, `liclayout/layout/placer.py`, from the netlist that xschem writes of the block's schematic. A block brings only its description: a `Block` called `BLOCK` in a module of the block's own name in `liclayout/layout` (the OTA's is `liclayout/layout/ota.py`). `python -m liclayout block --schematic xschem/NAME.sch --out build/asdm` finds the description by the schematic's name and writes `gds/NAME.gds` and `spice/NAME.spice`. `make asdm` does this for every name in the Makefile's `BLOCKS`, and `python -m liclayout ota` still builds the OTA alone.

## Flow

- xschem netlists the schematic in batch, with the primitive symbols on its library path. Every instance of the schematic must reach the netlist, and the schematic's pins must equal the ports of its symbol. This is checked because xschem takes the port order from the symbol and silently keeps a symbol port that the schematic lacks.
- Each instance's cell is drawn from its name. Every net must reach two pins or a port, and the `.subckt` ports must be the description's, in its order.
- The cells stand in rows, from the placement table or the band's default row. A linear program sets the x of every cell to shorten the weighted span of each net, with the cells of a row in their order and 2 µm apart.
- Each pin drops on met3 into the channel above or below its row, to a met4 trunk. A net whose trunks lie in more than one channel gets a met3 riser in a free column of the core, or else a spine beside it.
- A p-tap ring on the ground net closes around the rows, with its tie drawn up into the lowest channel.
- The metal check traces met1 to met4 from every pin, the ring and every port, and the build fails on any open or short before anything is written.

## Block description

| field | meaning |
|---|---|
| top | subcircuit and GDS cell, and the name of the module that holds the description |
| ports | in the order of the `.subckt` line |
| left_ports | ports that leave on the left side; the rest leave on the right |
| ground | the net of the p-tap ring, one of the ports |
| default_rows | the row of an instance that the table does not name, for each band (n, p, passive) |
| places | instance to (row, order in the row, flip), rows counted from the bottom |
| weights | net to its weight per µm of span; a net that is not named weighs 1 |

A flip is "", "x" (left to right), "y" (bottom to top) or "xy". A cell whose pins leave only downwards (a MiM array) cannot be flipped bottom to top. An instance that the table does not name goes to the end of its band's default row, in the order of its x in the schematic. The bands are n (nfet, npair and nmirror cells, standard and lvt), p (the same for pfets) and passive (MiM and xhigh_po). The ringed, deep n-well and pnp cells are not placed.

The description is checked when it is made, and a garbled field raises a `BuildError` that names the block and the field. Its tables are copied and read-only.

Adding a block takes one module and its name in `BLOCKS`. The test block inverter_chain (Test blocks, below) would be added to the product, with its pfets flipped, as `liclayout/layout/inverter_chain.py`:

```python
from .placer import Block

PLACES = {
    "XN1": (0, 1, ""), "XN2": (0, 2, ""), "XN3": (0, 3, ""),
    "XP1": (1, 1, "y"), "XP2": (1, 2, "y"), "XP3": (1, 3, "y"),
}

BLOCK = Block(top="inverter_chain", ports=("A", "Y", "VDD", "VSS"), left_ports=("A", "VDD", "VSS"),
              ground="VSS", default_rows={"n": 0, "p": 1, "passive": 2}, places=PLACES, weights={"N1": 2})
```

## Wells and the substrate

Each pfet cell carries its own n-well, tied through its body pin, and cells stand 2 µm apart, over the 1.27 µm of nwell.2a. So pfets with bodies on different nets (VDDA, VDDD, VREFP) can stand side by side in one row. The bodies of the nfets and the rings of the xhigh_po cells tap the one substrate, which the ring ties to the ground net, so the placer refuses any of them on another net.

## Crowded cells

A single-finger cell of minimum width is about 1.5 µm wide and has four pins, while a drop takes 0.74 µm of a channel (0.34 µm of met3 and 0.4 µm of space). When such cells face each other across a channel, the pins of the cell planned later may find no free columns. Such a part is planned first on the next attempt. If it fails again, it also gets 0.74 µm more room on each side, up to 2.96 µm, and the placement is made again from the start. The OTA's cells are wide enough that it never takes this path.

## Test blocks

`tests/cases/blocks` holds two small schematics drawn from the primitive symbols, each with its symbol, and their descriptions are in `tests/test_placer.py`:

- inverter_chain: three inverters of single-finger devices from 0.42/0.15 to 4/0.5 µm, ports A, Y, VDD and VSS. It is built as the fallback places it and with a table that flips the pfets bottom to top.
- split_supply: an inverter on VDDA driving one on VDDD, so two pfet wells on different nets stand side by side.

Both pass the metal check, and the chain's ring passes the ring check of the primitives. The kit's DRC and LVS were run on them with `signoff run CONFIG --only drc,lvs` and a configuration outside the repository (kind analog, kit sky130, corners tt, ss_cold and ff_hot), on the builds of the work tree of commit fb7313a:

| block | build attempts | size (µm) | DRC | LVS |
|---|---|---|---|---|
| inverter_chain, fallback places | 9 | 21.08 × 18.88 | no violation | 6 devices and 4 ports match |
| inverter_chain, pfets flipped | 9 | 19.40 × 17.39 | no violation | 6 devices and 4 ports match |
| split_supply | 9 | 17.14 × 13.39 | no violation | 4 devices and 5 ports match |

These runs are not part of CI, because the test blocks are no cells of the product.

## Comparing a build

`python -m liclayout.checks.unchanged BEFORE AFTER CELL` compares `gds/CELL.gds` and `spice/CELL.spice` in two build folders. The GDS files are flattened and compared by XOR on every layer, with their labels, and the SPICE files line by line. It exits 1 on any difference or on a file that is missing or cannot be read.

The OTA of commit 1a44dbc, before the placer was shared, was built from an export of that commit and compared with the OTA that `make asdm` builds at commit fb7313a. The XOR is empty on all 29 layers and the SPICE is equal, and `signoff run signoff/asdm.toml --only drc,lvs` passes drc and lvs on the ota cell at fb7313a. The command is not run in CI, because it needs the build of an older commit:

    mkdir -p /tmp/before && git archive 1a44dbc | tar -x -C /tmp/before
    python=$PWD/.venv/bin/python && (cd /tmp/before && $python -m liclayout ota --out build/asdm)
    make asdm
    .venv/bin/python -m liclayout.checks.unchanged /tmp/before/build/asdm build/asdm ota
