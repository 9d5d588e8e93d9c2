import math
import subprocess
import sys
from pathlib import Path

import pytest

from liclayout.model import paper, theory
from liclayout.model.loop import integrator

ROOT = Path(__file__).resolve().parents[1]


def row(error, limit=1.0, at_least=False, miss=None):
    return paper.Row("group", "quantity", "", None, None, "", error, "dB", limit, at_least, miss)


# ROW VERDICTS
@pytest.mark.parametrize("error, status", [
    (0.999, "pass"), (-0.999, "pass"), (1.0, "pass"), (1.001, "FAIL"), (-1.001, "FAIL"),
    (math.inf, "FAIL"), (math.nan, "FAIL"), (None, "FAIL"),
])
def test_largest_error(error, status):
    assert row(error).status == status


@pytest.mark.parametrize("error, status", [(20.001, "pass"), (-20.001, "pass"), (19.999, "FAIL"), (None, "FAIL")])
def test_smallest_error(error, status):
    assert row(error, limit=20.0, at_least=True).status == status


def test_listed_and_unlisted_misses():
    assert row(2.0, miss="model_sopa_first_order_hd3").status == "miss"
    assert row(2.0, miss="model_unlisted").status == "FAIL"
    assert row(0.5, miss="model_sopa_first_order_hd3").status == "pass"
    assert row(5.0, limit=None).status == "shown"


def test_every_listed_miss_is_pending_and_back():
    pending = (ROOT / "signoff/pending").read_text().split("\n")
    keys = {line.split()[0] for line in pending if line.startswith("liclayout:miss:model_")}
    assert keys == {f"liclayout:miss:{name}" for name in paper.MISSES}


# IDEAL INTEGRATOR
def test_d3_follows_re_f_through_zero():
    signed, levels = {}, {}
    for leak in (0.2, 0.0, -0.2):
        result = paper.tone_run(integrator(paper.TAU, leak), paper.AMPLITUDE, paper.TONE)
        signed[leak], levels[leak] = result["signed"], result["d3"]
    omega_c = theory.omega_c(paper.TAU, paper.VTH)
    predicted = theory.d3(paper.AMPLITUDE, integrator(paper.TAU, 0.2), omega_c, 2 * math.pi * paper.TONE)

    # K3(0.7) < 0, so a positive Re{F} gives a negative coefficient
    assert predicted < 0 < signed[-0.2]
    assert signed[0.2] < 0
    assert theory.db(signed[0.2]) - theory.db(signed[0.0]) >= 30
    assert theory.db(signed[-0.2]) - theory.db(signed[0.0]) >= 30
    assert abs(theory.db(signed[0.2]) - theory.db(predicted)) < 1


# SECOND METHOD
def test_solve_ivp_and_resampled_fft_agree():
    rows = {item.quantity: item for item in paper.second_method_rows()}
    checked = [item for item in rows.values() if item.limit is not None]
    assert len(checked) == 3
    assert all(item.status == "pass" for item in checked)


# PAPER TABLE
def test_paper_command_exits_zero_and_prints_every_group():
    result = subprocess.run([sys.executable, "-m", "liclayout.model.paper"], capture_output=True, text=True,
                            cwd=ROOT, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    for group in ("first order", "first order, DC", "third order", "Roza", "Re{F} zeroed", "SOPA zeroth order",
                  "SOPA first order", "hand reference", "second method"):
        assert f"| {group} " in result.stdout
    assert " 0 fail," in result.stdout
