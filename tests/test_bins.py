import re
from pathlib import Path

import pytest

from liclayout.checks import bins
from liclayout.checks.bins import Corner, Point, ScanError
from liclayout.layout import library, mos, names, tech
from liclayout.layout.mirror import MirrorParams, draw_mirror
from liclayout.layout.mos import BadBin, BinTableError, MosParams, check_model_bin, draw_mos, read_bad_bins
from liclayout.layout.pair import PairParams
from liclayout.layout.tech import RuleError

ROOT = Path(__file__).resolve().parents[1]
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
HEADER = ",".join(mos.BAD_BIN_FIELDS)
STAMP = f"{mos.BAD_BIN_STAMP}. Do not edit."
NO_BIN = "no model bin (could not find a valid modelname)"
ROW = f"{NFET},0.15,8,2.1,2.1,5,tt ss_cold,{NO_BIN}"
TABLE = (BadBin(NFET, 0.15, 8.0, 2.1, 2.1, 5, "tt", NO_BIN),
         BadBin(NFET, 0.15, 8.0, 4.2, 4.2, 10, "tt", NO_BIN))
KIT_MOS = set(tech.KIT_DEVICES.values()) | set(tech.LVT_DEVICES.values())


def table_file(tmp_path, *lines):
    path = tmp_path / "bad_bins.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def holds_any(table, model, l, w, nf):
    return [row for row in table if row.holds(model, l, w, nf)]


# TABLE
def test_committed_table_loads():
    table = read_bad_bins()
    assert table
    assert {row.device for row in table} <= KIT_MOS
    assert mos.BAD_BINS.read_text().startswith(f"{mos.BAD_BIN_STAMP}. Do not edit.\n")


def test_table_reads_back(tmp_path):
    table = read_bad_bins(table_file(tmp_path, STAMP, "# a note", HEADER, ROW))
    assert table == (BadBin(NFET, 0.15, 8.0, 2.1, 2.1, 5, "tt ss_cold", NO_BIN),)


def test_table_with_no_rows_reads_empty(tmp_path):
    assert read_bad_bins(table_file(tmp_path, STAMP, HEADER)) == ()


def test_written_table_reads_back(tmp_path):
    rows = [{"device": NFET, "l_min": 0.15, "l_max": 8.0, "w_min": 2.1, "w_max": 2.1, "nf": 5,
             "corners": "tt ff_hot", "message": "u0 at current temperature is not positive (nshort_model.16)"}]
    path = tmp_path / "written.csv"
    path.write_text(bins.table_text(rows, "a note"))
    assert read_bad_bins(path)[0].message.startswith("u0 at current temperature")


def test_missing_table_fails(tmp_path):
    with pytest.raises(BinTableError, match="cannot read"):
        read_bad_bins(tmp_path / "absent.csv")


@pytest.mark.parametrize("lines, words", [
    ((), "first line"),
    (("device,l_min", HEADER, ROW), "first line"),
    ((STAMP, ROW), "header"),
    ((STAMP,), "header"),
    ((STAMP, HEADER, f"{NFET},0.15,8,2.1,2.1,5,tt"), "7 fields"),
    ((STAMP, HEADER, f"{NFET},short,8,2.1,2.1,5,tt,{NO_BIN}"), "could not convert"),
    ((STAMP, HEADER, f"{NFET},0.15,8,2.1,2.1,five,tt,{NO_BIN}"), "invalid literal"),
    ((STAMP, HEADER, f"{NFET},8,0.15,2.1,2.1,5,tt,{NO_BIN}"), "not a failing cell"),
    ((STAMP, HEADER, f"{NFET},0.15,8,2.2,2.1,5,tt,{NO_BIN}"), "not a failing cell"),
    ((STAMP, HEADER, f"nokit_nfet,0.15,8,2.1,2.1,5,tt,{NO_BIN}"), "not a failing cell"),
    ((STAMP, HEADER, f"{NFET},0.15,8,2.1,2.1,0,tt,{NO_BIN}"), "not a failing cell"),
    ((STAMP, HEADER, f"{NFET},0.15,8,2.1,2.1,5,tt,"), "not a failing cell"),
])
def test_garbled_table_fails(tmp_path, lines, words):
    with pytest.raises(BinTableError, match=words):
        read_bad_bins(table_file(tmp_path, *lines))


def test_binary_table_fails(tmp_path):
    path = tmp_path / "bad_bins.csv"
    path.write_bytes(b"\xff\xfe\x00garbage")
    with pytest.raises(BinTableError, match="cannot read"):
        read_bad_bins(path)


# RULE
def test_finger_on_the_bin_edge_fails_and_its_neighbour_passes():
    with pytest.raises(RuleError, match="ngspice's check of the kit model"):
        check_model_bin(NFET, 0.5, 2.1, 5, TABLE)
    check_model_bin(NFET, 0.5, 2.125, 5, TABLE)      # 0.425 um fingers
    check_model_bin(NFET, 0.5, 2.095, 5, TABLE)


def test_same_total_width_passes_with_other_fingers():
    with pytest.raises(RuleError, match="nf = 10"):
        check_model_bin(NFET, 0.5, 4.2, 10, TABLE)
    check_model_bin(NFET, 0.5, 4.2, 5, TABLE)        # 0.84 um fingers
    check_model_bin(NFET, 0.5, 4.2, 9, TABLE)
    check_model_bin(NFET, 0.5, 4.2, 11, TABLE)


def test_length_limits_of_a_row():
    for l in (0.15, 8.0):
        with pytest.raises(RuleError):
            check_model_bin(NFET, l, 2.1, 5, TABLE)
    check_model_bin(NFET, 0.145, 2.1, 5, TABLE)
    check_model_bin(NFET, 8.005, 2.1, 5, TABLE)


def test_other_device_passes():
    check_model_bin(PFET, 0.5, 2.1, 5, TABLE)


def test_message_names_the_device_and_corners():
    with pytest.raises(RuleError) as caught:
        check_model_bin(NFET, 1.0, 2.1, 5, (BadBin(NFET, 0.15, 8.0, 2.1, 2.1, 5, "tt ss_cold", NO_BIN),))
    text = str(caught.value)
    assert NFET in text and "l = 1.0 um" in text and "tt, ss_cold" in text and "could not find" in text


# GENERATORS AGAINST THE COMMITTED TABLE
def test_mos_at_the_narrowest_finger_and_five_fingers_is_refused():
    for fingers in (5, 10):
        with pytest.raises(RuleError, match="no model bin"):
            draw_mos("nfet", 0.42, 0.5, fingers)
    with pytest.raises(RuleError, match="no model bin"):
        MosParams("pfet", 0.42, 0.35, 5, vt="lvt").validate()


def test_mos_neighbours_are_drawn():
    for w, fingers in ((0.425, 5), (0.42, 4), (0.42, 6), (0.84, 5)):
        cell = draw_mos("nfet", w, 0.5, fingers)
        device = cell.devices[0]
        assert (device.params["w"], device.params["nf"]) == (round(w * fingers, 4), fingers)


def test_long_pfet_with_one_micron_fingers_is_refused_at_any_nf():
    for fingers in (1, 3, 16):
        with pytest.raises(RuleError, match="Pclm is not positive"):
            draw_mos("pfet", 1.0, 6.0, fingers)
    with pytest.raises(RuleError, match="ss_cold, ss_hot"):
        MosParams("pfet", 1.035, 8.0, 2).validate()


def test_long_pfet_neighbours_are_drawn():
    for w, l, fingers in ((1.04, 6.0, 1), (0.995, 6.0, 1), (1.0, 5.555, 3), (3.0, 6.0, 1)):
        MosParams("pfet", w, l, fingers).validate()
    draw_mos("nfet", 1.0, 6.0, 3)


def test_mirror_refuses_a_device_in_a_failing_bin():
    with pytest.raises(RuleError, match="nf = 10"):
        MirrorParams("nfet", 0.42, 0.5, 5, (1,), 1).validate()
    with pytest.raises(RuleError, match="nf = 10"):
        MirrorParams("nfet", 0.42, 0.5, 1, (2, 5), 1).validate()
    with pytest.raises(RuleError, match="nf = 10"):
        MirrorParams("nfet", 0.42, 0.5, 1, (1,), 5).validate()
    MirrorParams("nfet", 0.42, 0.5, 4, (6,), 3).validate()
    draw_mirror("nfet", 0.425, 0.5, 5, (1,), 1)


def test_pair_refuses_its_sides_and_dummies(monkeypatch):
    row = BadBin(NFET, 0.15, 8.0, 0.42 * 8, 0.42 * 8, 8, "tt", NO_BIN)
    monkeypatch.setattr(mos, "bad_bins", lambda: (row,))
    with pytest.raises(RuleError, match="nf = 8"):
        PairParams("nfet", 0.42, 0.5, 8, 1).validate()
    with pytest.raises(RuleError, match="nf = 8"):
        PairParams("nfet", 0.42, 0.5, 4, 2).validate()
    PairParams("nfet", 0.42, 0.5, 4, 1).validate()


def devices_in_table(cell, table):
    return [(device.model, device.params) for device in cell.devices
            if device.model in KIT_MOS and holds_any(table, device.model, device.params["l"],
                                                     device.params["w"], device.params["nf"])]


def test_library_cells_are_outside_the_table():
    table = read_bad_bins()
    cells = library.primitives()
    assert any(device.model in KIT_MOS for cell in cells for device in cell.devices)
    for cell in cells:
        assert not devices_in_table(cell, table), cell.name


def test_ota_cells_are_outside_the_table():
    table = read_bad_bins()
    cells = sorted(set(re.findall(r"\bcell=(lic_\w+)", (ROOT / "xschem" / "ota.sch").read_text())))
    assert len(cells) > 10
    for name in cells:
        cell = names.parse(name).draw()
        assert not devices_in_table(cell, table), name


# SCAN
def test_samples_hold_every_edge_and_mid_point():
    assert bins.samples([0.15, 0.18, 0.25, 0.5, 20.2], 0.15, 0.5) == [0.15, 0.165, 0.18, 0.215, 0.25, 0.375, 0.5]
    assert bins.samples([0.42, 1.0], 0.42, 8.0) == [0.42, 0.71, 1.0, 4.5, 8.0]


def test_fine_samples_add_the_grid_points_beside_each_edge():
    assert bins.samples([0.42, 1.0], 0.42, 8.0, True) == [0.42, 0.425, 0.71, 0.995, 1.0, 1.005, 4.5, 7.995, 8.0]


def test_grid_points_cover_every_nf_on_the_coarse_grid_only():
    coarse = ([0.15, 0.5], [0.42, 1.0])
    fine = ([0.15, 0.155, 0.5], [0.42, 0.425, 1.0])
    points = bins.grid_points(coarse, fine)
    assert len(points) == 4 * bins.NF_TOP + 5
    assert Point(0.5, 1.0, 16) in points and Point(0.155, 0.425, 1) in points
    assert Point(0.155, 0.425, 2) not in points


def test_kit_bins_tile_the_narrowest_finger():
    found = bins.read_bins(bins.kit_library(), NFET)
    assert len(found) == 48
    assert bins.bin_of(found, 0.15, 0.42) == ["nshort_model.48"]
    assert bins.bin_of(found, 0.75, 6.0) == ["nshort_model.13"]
    assert bins.bin_of(found, 0.5, 6.0) == ["nshort_model.13", "nshort_model.14"]


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ScanError, match="PDK_ROOT"):
        bins.kit_library()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ScanError, match="no continuous kit models"):
        bins.kit_library()


def test_fake_models_without_limits_fail(tmp_path):
    models = tmp_path / "continuous" / "models_fet.spice"
    models.parent.mkdir()
    models.write_text(f".subckt {NFET} d g s b\nMa d g s b nfake l=1 w=1\n.model nfake.1 nmos\n"
                      "+ level = 54 lmin = 1e-6 lmax = 2e-6 wmin = 1e-6\n.ends\n")
    with pytest.raises(ScanError, match="no wmax"):
        bins.read_bins(tmp_path, NFET)
    with pytest.raises(ScanError, match="no subcircuit"):
        bins.read_bins(tmp_path, PFET)


def test_corners_of_the_specification():
    corners = bins.read_corners()
    assert [corner.name for corner in corners] == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
    assert corners[1] == Corner("ss_cold", "ss", 1.62, -40.0, "high", "high")


@pytest.mark.parametrize("text, words", [
    ("kind = 'analog'\n", "no \\[\\[corner\\]\\]"),
    ("[[corner]]\nname = 'tt'\nprocess = 'tt'\ntemp = 27\n", "vdd"),
    ("[[corner]]\nname = 'tt'\nprocess = 'nokit'\nvdd = 1.8\ntemp = 27\n", "unknown process"),
    ("[[corner\n", "Expected"),
])
def test_garbled_corners_fail(tmp_path, text, words):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(ScanError, match=words):
        bins.read_corners(path)


def test_missing_corners_fail(tmp_path):
    with pytest.raises(ScanError, match="cannot read"):
        bins.read_corners(tmp_path / "absent.toml")


def test_header_follows_the_corner():
    lines = bins.header(Corner("ss_cold", "ss", 1.62, -40.0, "high", "high"), bins.kit_library())
    text = "\n".join(lines)
    assert "parameters_fet_ss.spice" in text and "parameters_res_high.spice" in text
    assert "rescap/res_high__cap_high__lin.spice" in text and ".temp -40" in lines


def test_deck_biases_a_pfet_below_ground():
    text = bins.deck(PFET, Corner("tt", "tt", 1.8, 27.0), [Point(0.5, 0.42, 5)], bins.kit_library())
    assert f"X0 d g 0 0 {PFET} w=2.1 l=0.5 nf=5" in text
    assert "Vd d 0 -0.9" in text and "set num_threads=1" in text


PASSED = "Doing analysis at TEMP = 27.000000\nNo. of Data Rows : 1\ni(vd) = -1.97e-04\n"
NO_MODEL = ("Error on line 10044 or its substitute:\n"
            "  m.x3.msky130_fd_pr__nfet_01v8 d g 0 0 nshort_model l= 1.5e-01 w= 2.1e+00\n"
            "could not find a valid modelname\n    Simulation interrupted due to error!\n")
FATAL = ("Checking parameters for BSIM 4.5 model x1:nshort_model.16\n"
         "Fatal: u0 at current temperature = -0.030281 is not positive.\n"
         "Fatal: Pclm = -0.234774 is not positive.\n"
         "Warning: Eta0 = -0.00027959 is negative.\n"
         "Fatal error: detected during BSIM4v5.5.0 parameter checking for \n"
         "    model x1:nshort_model.16 of device instance m.x1.msky130_fd_pr__nfet_01v8\n")


def test_verdicts_of_ngspice_logs():
    assert bins.verdict(PASSED, 4) is None
    assert bins.verdict(NO_MODEL, 4) == (3, NO_BIN)
    assert bins.verdict(FATAL, 4) == (1, "u0 at current temperature is not positive (nshort_model.16)")


def test_a_deck_that_does_not_converge_names_no_instance():
    log = "Error: The operating point could not be simulated successfully.\nop simulation(s) aborted\n"
    assert bins.verdict(log, 4) == (None, bins.NO_OP)


def fake_ngspice(refused, stuck):
    """Stands in for ngspice: names the first refused instance, or fails the op where a stuck one is."""
    def run(text, folder, behaviour):
        sizes = re.findall(r"^X(\d+) d g 0 0 \S+ w=(\S+) l=(\S+) nf=(\d+)$", text, re.MULTILINE)
        points = [(int(index), Point(float(l), round(float(w) / int(nf), 4), int(nf))) for index, w, l, nf in sizes]
        for index, point in points:
            if point in refused:
                return NO_MODEL.replace("m.x3.", f"m.x{index}.")
        if any(point in stuck for _, point in points):
            return "Error: The operating point could not be simulated successfully.\n"
        return PASSED
    return run


def test_failing_takes_out_each_named_instance_and_splits_a_stuck_deck(monkeypatch):
    points = [Point(0.5, 1.0, nf) for nf in range(1, 17)]
    monkeypatch.setattr(bins, "run", fake_ngspice({points[4], points[9]}, {points[12]}))
    found = bins.failing(NFET, Corner("tt", "tt", 1.8, 27.0), points, bins.kit_library(), None, "hsa")
    assert found == {points[4]: NO_BIN, points[9]: NO_BIN, points[12]: bins.NO_OP}


def test_a_deck_stuck_only_as_a_whole_fails(monkeypatch):
    points = [Point(0.5, 1.0, nf) for nf in (1, 2)]

    def run(text, folder, behaviour):
        stuck = text.count("\nX") > 1
        return "Error: The operating point could not be simulated successfully.\n" if stuck else PASSED

    monkeypatch.setattr(bins, "run", run)
    with pytest.raises(ScanError, match="each half does"):
        bins.failing(NFET, Corner("tt", "tt", 1.8, 27.0), points, bins.kit_library(), None, "hsa")


@pytest.mark.parametrize("log, words", [
    ("", "does not read"),
    ("Error: incomplete or empty netlist\n", "does not read"),
    (NO_MODEL, "not in a deck of 3"),
    (FATAL.replace("Fatal: ", "Note: "), "without a Fatal line"),
    (PASSED + "Fatal: vsat is not positive\n", "does not read"),
])
def test_unreadable_logs_fail(log, words):
    with pytest.raises(ScanError, match=words):
        bins.verdict(log, 3)


def test_cells_group_neighbouring_samples():
    lengths, fingers = [0.15, 0.5, 1.0, 2.0], [0.42, 1.0, 3.0]
    failures = {Point(l, finger, 5): {"tt": "x"} for l in (0.15, 0.5) for finger in (0.42, 1.0)}
    failures[Point(2.0, 0.42, 5)] = {"ss_hot": "y"}
    failures[Point(1.0, 3.0, 2)] = {"tt": "x"}
    boxes = bins.cells(failures, lengths, fingers)
    assert [(item.nf, item.lengths, item.fingers, item.corners) for item in boxes] == [
        (2, [1.0], [3.0], ["tt"]),
        (5, [0.15, 0.5], [0.42, 1.0], ["tt"]),
        (5, [2.0], [0.42], ["ss_hot"]),
    ]
    assert boxes[1].row(NFET, 5)["w_max"] == 5.0


def test_box_reaches_the_furthest_bisection():
    item = bins.Box(1, [6.0, 8.0], [1.0], ["ss_cold"], ["Pclm is not positive (pshort_model.26)"])
    item.extend({(6.0, 1.0, "l", -1): 5.56, (8.0, 1.0, "l", 1): 8.0,
                 (6.0, 1.0, "finger", 1): 1.005, (8.0, 1.0, "finger", 1): 1.035,
                 (6.0, 2.0, "finger", -1): 0.5})
    assert (item.l_min, item.l_max, item.finger_min, item.finger_max) == (5.56, 8.0, 1.0, 1.035)
    row = item.row(PFET, 3)
    assert (row["w_min"], row["w_max"], row["nf"]) == (3.0, 3.105, 3)


@pytest.mark.parametrize("lows, highs", [((5.6, 5.56), (1.005, 1.035)), ((5.56, 5.6), (1.035, 1.005))])
def test_further_keeps_the_outer_reach_in_either_order(lows, highs):
    reaches = {}
    for low, high in zip(lows, highs):
        bins.further(reaches, (6.0, 1.0, "l", -1), low)
        bins.further(reaches, (8.0, 1.0, "finger", 1), high)
    assert reaches == {(6.0, 1.0, "l", -1): 5.56, (8.0, 1.0, "finger", 1): 1.035}


def test_single_finger_boxes_stand_for_every_nf():
    coarse = ([6.0, 8.0], [1.0, 2.0])
    fine = ([6.0, 8.0], [1.0, 1.005, 2.0])
    failures = {Point(6.0, 1.0, nf): {"ss_cold": "Pclm"} for nf in (1, 2)}
    failures[Point(8.0, 2.0, 7)] = {"ff_cold": "Pclm"}
    rows = bins.table_rows(PFET, failures, coarse, fine, {(6.0, 1.0, "finger", 1): 1.005})
    assert len(rows) == bins.NF_TOP + 1
    assert {row["nf"] for row in rows if row["w_max"] == round(1.005 * row["nf"], 4)} == set(range(1, 17))
    assert [row for row in rows if row["l_min"] == 8.0] == [
        {"device": PFET, "l_min": 8.0, "l_max": 8.0, "w_min": 14.0, "w_max": 14.0, "nf": 7,
         "corners": "ff_cold", "message": "Pclm"}]


def test_neighbours_stop_at_the_ends():
    found = list(bins.neighbours(Point(0.15, 1.0, 1), [0.15, 0.5], [0.42, 1.0]))
    assert found == [("l", 1, Point(0.5, 1.0, 1)), ("finger", -1, Point(0.15, 0.42, 1))]


def test_scan_finds_a_known_failing_instance(tmp_path):
    points = [Point(0.5, 0.42, 4), Point(0.5, 0.42, 5), Point(0.5, 0.425, 5)]
    failed = bins.scan_points(NFET, Corner("tt", "tt", 1.8, 27.0), points, bins.kit_library(), tmp_path)
    assert failed == {Point(0.5, 0.42, 5): NO_BIN}
