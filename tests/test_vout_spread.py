import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import vout_spread  # noqa: E402

AT_VCM = {"vcm": 0.75, "vg": 0.75, "vt": 0.75, "vtrim": 0.75, "vtc": 0.75}


def test_inputs_at_vcm_give_vcm():
    assert vout_spread.ideal_output(AT_VCM) == pytest.approx(0.75)


def test_isfet_path_is_inverting_with_unity_gain():
    levels = dict(AT_VCM, vg=0.85)
    assert vout_spread.ideal_output(levels) == pytest.approx(0.65)


def test_pnp_path_gain_is_rf_over_rt():
    levels = dict(AT_VCM, vt=0.65)
    assert vout_spread.ideal_output(levels) == pytest.approx(0.75 + 0.1 * 400 / 290.4)


def test_trim_and_tc_paths_take_their_own_gains():
    trim = dict(AT_VCM, vtrim=0.35)
    tc = dict(AT_VCM, vtc=1.1)
    assert vout_spread.ideal_output(trim) == pytest.approx(0.75 + 0.4 * 400 / 1450)
    assert vout_spread.ideal_output(tc) == pytest.approx(0.75 - 0.35 * 0.25)


def test_pH7_chain_levels_land_near_the_plan():
    # about 0.67 V at pH 7 with V_G 1.00 V and the pin V_T 0.62 V
    levels = {"vcm": 0.75, "vg": 1.0, "vt": 0.619, "vtrim": 0.40, "vtc": 1.1}
    assert vout_spread.ideal_output(levels) == pytest.approx(0.67, abs=0.02)


def test_a_missing_input_fails():
    levels = dict(AT_VCM)
    del levels["vtc"]
    with pytest.raises(KeyError):
        vout_spread.ideal_output(levels)


def test_nominal_header_switches_mismatch_off():
    header = "* run\n.param MC_MM_SWITCH=1\n.option seed=4\n.param MC_MM_SWITCH=1\n"
    text, count = vout_spread.nominal_header(header)
    assert count == 2 and "MC_MM_SWITCH=1" not in text and text.count("MC_MM_SWITCH=0") == 2


def test_nominal_header_of_a_nominal_run_changes_nothing():
    header = ".param MC_MM_SWITCH=0\n"
    assert vout_spread.nominal_header(header) == (header, 0)


class Stub:
    vdd = 1.8

    def __init__(self, folder):
        self.folder = folder

    def table(self, run, name):
        return measure.read_table(os.path.join(self.folder, run, name))


def test_settled_levels_average_after_done(tmp_path):
    (tmp_path / "seed").mkdir()
    nodes = list(vout_spread.INPUTS.values())
    rows = ["time v(vout) v(done) " + " ".join(f"v({n})" for n in nodes)]
    for k in range(41):
        t = k * 1e-6
        done = 1.8 if t >= 20e-6 else 0.0
        vout = 0.6 if t < 22e-6 else 0.67
        rows.append(f"{t} {vout} {done} 0.75 1.0 0.62 0.4 1.1")
    (tmp_path / "seed" / "spread.txt").write_text("\n".join(rows) + "\n")
    levels = vout_spread.settled(Stub(str(tmp_path)), "seed")
    assert levels["vout"] == pytest.approx(0.67, abs=1e-9)
    assert levels["vg"] == pytest.approx(1.0)


def test_settled_fails_without_a_table(tmp_path):
    with pytest.raises(measure.MeasureError):
        vout_spread.settled(Stub(str(tmp_path)), "seed")
