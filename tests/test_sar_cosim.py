"""The SAR logic in ngspice through d_cosim, against a comparator model."""
import os
import re
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
TEMPLATE = os.path.join(ROOT, "tests", "cases", "sar_directed.cir")
SAR_SO = os.path.abspath(os.path.join(ROOT, "build", "sar", "sar_cal_cosim.so"))


def run(tmp_path, offset_mv, en_at=2.2e-6, bias_at=3.2e-6, drop_at=200e-6, rise_at=201e-6,
        stop_at=40e-6, last_rise=1):
    if not os.path.exists(SAR_SO):
        pytest.fail(f"{SAR_SO} is missing: run make sar")
    deck = open(TEMPLATE).read()
    for key, value in {"MEAS_AT": stop_at - 0.5e-6, "OFFSET_MV": offset_mv, "SAR_SO": SAR_SO,
                       "EN_AT": en_at, "BIAS_AT": bias_at,
                       "DROP_AT": drop_at, "RISE_AT": rise_at, "STOP_AT": stop_at,
                       "LAST_RISE": last_rise}.items():
        deck = deck.replace(key, str(value))
    path = tmp_path / "sar.cir"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    if result.returncode != 0 or "code" not in figures:
        pytest.fail(f"ngspice failed:\n{result.stdout[-1500:]}\n{result.stderr[-1500:]}")
    return {key: float(value) for key, value in figures.items()}


def expected_code(offset_mv):
    """The SAR's result by hand: keep a bit while VOUT stays above VCM."""
    code = 0
    for bit in range(5, -1, -1):
        trial = code | (1 << bit)
        if offset_mv - (trial - 32) * 0.75 > 0:
            code = trial
    return code


@pytest.mark.parametrize("offset_mv, code", [(1.0, 33), (-1.0, 30), (20.0, 58), (-20.0, 5)])
def test_search_ends_at_the_right_code(tmp_path, offset_mv, code):
    assert expected_code(offset_mv) == code
    figures = run(tmp_path, offset_mv)
    assert figures["code"] == pytest.approx(code, abs=0.01)
    assert figures["tie"] < 0.1


def test_done_follows_bias_ok_by_the_planned_cycles(tmp_path):
    figures = run(tmp_path, 1.0)
    # 23 rising edges from the first one after bias_ok: reset release 2, settle 8, six trials
    # of 2, final 1
    assert 22e-6 <= figures["done_us"] - 3.2e-6 <= 23e-6


def test_enable_tied_high_still_calibrates(tmp_path):
    figures = run(tmp_path, 1.0, en_at=0.0, bias_at=10e-6, stop_at=50e-6)
    assert figures["code"] == pytest.approx(33, abs=0.01)


def test_bias_drop_restarts_the_search(tmp_path):
    # the first search completes, bias_ok drops and returns, and a second full search runs
    figures = run(tmp_path, -1.0, drop_at=32e-6, rise_at=34e-6, stop_at=70e-6, last_rise=2)
    assert figures["code"] == pytest.approx(30, abs=0.01)
    assert figures["done_us"] > 34e-6 + 22e-6
