import re

import pytest

from liclayout.layout import blocks
from liclayout.layout.ota import BuildError


@pytest.mark.parametrize("name", blocks.BLOCKS)
def test_block_spice_is_the_netlist_with_each_cell_once(name):
    text = blocks.schematic_spice(name)
    subckts = re.findall(r"^\.subckt (\S+) (.*)$", text, re.MULTILINE)
    assert subckts[0] == (name, " ".join(blocks.BLOCKS[name]))
    used = {line.split()[-1] for line in text.split(".ends", 1)[0].splitlines() if line.startswith("X")}
    assert sorted(cell for cell, _ in subckts[1:]) == sorted(used)
    assert not re.search(r"^[RCLVIEGB]", text, re.MULTILINE)


def test_an_unknown_block_fails():
    with pytest.raises(BuildError, match="unknown block"):
        blocks.schematic_spice("nokit_block")


def test_a_renamed_port_fails(tmp_path):
    source = (blocks.ROOT / "xschem" / "outbuf.sch").read_text()
    (tmp_path / "outbuf.sch").write_text(source.replace("lab=A}", "lab=AX}"))
    with pytest.raises(BuildError):
        blocks.schematic_spice("outbuf", tmp_path / "outbuf.sch")


def test_write_puts_the_spice_under_spice(tmp_path):
    path = blocks.write("outbuf", tmp_path)
    assert path == tmp_path / "spice" / "outbuf.spice"
    assert path.read_text().startswith("* outbuf, netlisted by xschem")
