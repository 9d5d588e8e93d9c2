import re
import tomllib
from pathlib import Path

from liclayout.layout.library import kinds, primitives

ROOT = Path(__file__).resolve().parents[1]
MOS = [cell.name for kind in ("nfet", "pfet", "nfet_lvt", "pfet_lvt") for cell in kinds()[kind]]


def test_signoff_lists_every_built_cell():
    config = tomllib.loads((ROOT / "signoff/primitives.toml").read_text())
    assert sorted(config["library"]["cells"]) == sorted(cell.name for cell in primitives())


def test_drive_bench_measures_every_mos_cell_once():
    deck = (ROOT / "benches/primitives/drive.sp").read_text()
    instantiated = re.findall(r"^X\w+ \S+ \S+ \S+ \S+ (lic_\S+)\s*$", deck, re.MULTILINE)
    assert sorted(instantiated) == sorted(MOS)


def test_every_drive_figure_has_a_row():
    deck = (ROOT / "benches/primitives/drive.sp").read_text()
    printed = set(re.findall(r'echo "(\w+) = ', deck))
    config = tomllib.loads((ROOT / "signoff/primitives.toml").read_text())
    rows = {spec["figure"].split(".", 1)[1] for spec in config["spec"] if spec["figure"].startswith("drive.")}
    assert printed == rows and len(rows) == len(MOS)
