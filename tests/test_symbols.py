import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

from liclayout import symbols
from liclayout.layout.library import kinds

ROOT = Path(__file__).resolve().parents[1]
KINDS = kinds()


def fake(name, ports):
    return SimpleNamespace(name=name, port_names=lambda: list(ports))


# COMMITTED VIEWS
def test_committed_symbols_are_rebuilt(tmp_path):
    names = symbols.write(KINDS, tmp_path)
    committed = sorted(path.stem for path in (ROOT / "xschem").glob("lic_*.sym"))
    assert committed == names
    for name in names:
        assert (ROOT / "xschem" / f"{name}.sym").read_text() == (tmp_path / f"{name}.sym").read_text(), name


def test_one_symbol_per_kind():
    assert sorted(symbols.symbols(KINDS)) == sorted(f"lic_{kind}" for kind in KINDS)


# PORT LISTS
def test_cells_of_one_kind_must_share_ports():
    with pytest.raises(ValueError, match="lic_b has ports"):
        symbols.symbols({"pair": [fake("lic_a", "D1 D2 S B".split()), fake("lic_b", "D2 D1 S B".split())]})
    with pytest.raises(ValueError, match="lic_a has ports"):
        symbols.symbols({"pair": [fake("lic_b", "D2 D1 S B".split()), fake("lic_a", "D1 D2 S B".split())]})


def test_empty_kind_fails():
    with pytest.raises(ValueError, match="has no cell"):
        symbols.symbols({"pair": []})


def test_mos_symbol_needs_mos_ports():
    with pytest.raises(ValueError, match="must have ports D G S B"):
        symbols.symbols({"nfet": [fake("lic_a", "G D S B".split())]})
    with pytest.raises(ValueError, match="must have ports D G S B"):
        symbols.symbols({"pfet_lvt": [fake("lic_a", "D G B S".split())]})


@pytest.mark.parametrize("kind, device", [("nfet_lvt", "nfet_01v8_lvt"), ("pfet_lvt", "pfet_01v8_lvt")])
def test_lvt_kinds_draw_the_mos_glyph(kind, device):
    text = symbols.symbols({kind: KINDS[kind]})[f"lic_{kind}"]
    assert f'kind="{device}"' in text
    plain = symbols.symbols({kind[:4]: KINDS[kind[:4]]})[f"lic_{kind[:4]}"]
    assert symbols.pin_places(text) == symbols.pin_places(plain)


def test_pins_follow_the_port_order():
    for name, text in symbols.symbols(KINDS).items():
        kind = name[len("lic_"):]
        assert [place[0] for place in symbols.pin_places(text)] == KINDS[kind][0].port_names()


# NETLISTING
def test_xschem_netlists_every_cell_in_port_order(tmp_path):
    (tmp_path / "xschemrc").write_text(
        "set XSCHEM_LIBRARY_PATH {}\n"
        f"append XSCHEM_LIBRARY_PATH :{ROOT / 'xschem'}\n"
        "append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices\n")
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    expected = []
    texts = symbols.symbols(KINDS)
    count = 0
    for kind, cells in KINDS.items():
        places = symbols.pin_places(texts[f"lic_{kind}"])
        for cell in cells:
            count += 1
            x, y = 0, 400 * count
            lines.append(f"C {{lic_{kind}.sym}} {x} {y} 0 0 {{name=X{count} cell={cell.name}}}")
            nets = []
            for index, (port, px, py) in enumerate(places):
                net = f"n{count}_{port.lower()}"
                nets.append(net)
                lines.append(f"C {{lab_pin.sym}} {x + px:g} {y + py:g} 0 0 {{name=p{count}_{index} lab={net}}}")
            expected.append(f"X{count} {' '.join(nets)} {cell.name}")
    (tmp_path / "all.sch").write_text("\n".join(lines) + "\n")
    # xschem 3.4.7 exits 10 after a good batch netlist, so the netlist itself is judged
    subprocess.run(["xschem", "-q", "-x", "-n", "-s", "--rcfile", "xschemrc", "-o", ".", "-N", "all.spice",
                    "all.sch"], cwd=tmp_path, capture_output=True, timeout=60)
    netlist = (tmp_path / "all.spice").read_text().splitlines()
    instances = [line for line in netlist if line.startswith("X")]
    assert sorted(instances) == sorted(expected)
