import math
import os
import shutil
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import datasheet_measure as sheet  # noqa: E402
import datasheet_plots as plots  # noqa: E402
import ds_chain  # noqa: E402
import measure  # noqa: E402

CASES = os.path.join(HERE, "cases")
RUN = os.path.join(CASES, "datasheet_run")


def log_grid(low, high, per_decade=20):
    count = int(round(math.log10(high / low) * per_decade))
    return [low * 10 ** (k / per_decade) for k in range(count + 1)]


# slopes and ratios
def test_end_slope_keeps_the_sign_of_a_falling_output():
    assert sheet.end_slope([1.62, 1.80, 1.98], [0.700, 0.695, 0.682]) == pytest.approx(-0.05)
    assert sheet.end_slope([1.19, 1.21], [0.662, 0.691]) == pytest.approx(1.45)


def test_end_slope_needs_two_distinct_points():
    with pytest.raises(measure.MeasureError):
        sheet.end_slope([1.8], [0.7])
    with pytest.raises(measure.MeasureError):
        sheet.end_slope([1.8, 1.8], [0.7, 0.71])


def test_rejection_of_a_millivolt_per_volt_is_60_db_either_sign():
    assert sheet.rejection_db(1e-3) == pytest.approx(60.0)
    assert sheet.rejection_db(-1e-3) == pytest.approx(60.0)
    assert sheet.rejection_db(0.5) == pytest.approx(6.0206, abs=1e-3)


def test_reference_tc_from_sensitivity():
    # 1000 mV/V at 1.2 V moves the output 1.2 mV per 1000 ppm, so 0.05 mV/C allows 41.7 ppm/C
    assert sheet.reference_tc_ppm(1000.0, 1.2, 0.05) == pytest.approx(41.667, abs=1e-3)
    assert sheet.reference_tc_ppm(-500.0, 1.2, 0.05) == pytest.approx(83.333, abs=1e-3)
    with pytest.raises(measure.MeasureError):
        sheet.reference_tc_ppm(0.0, 1.2, 0.05)


# bandwidth
def test_corner_of_a_single_pole():
    frequency = log_grid(0.1, 1e8)
    gain = [0.052 / math.sqrt(1 + (f / 3.0e5) ** 2) for f in frequency]
    assert sheet.corner_frequency(frequency, gain) == pytest.approx(3.0e5, rel=0.01)


def test_corner_is_the_first_fall_not_the_last():
    frequency = log_grid(1, 1e6, 10)
    gain = [1.0 if f < 100 else 0.5 if f < 1000 else 1.0 if f < 1e4 else 0.1 for f in frequency]
    assert sheet.corner_frequency(frequency, gain) < 200


def test_corner_missing_within_the_sweep_fails():
    frequency = log_grid(1, 1e3)
    with pytest.raises(measure.MeasureError):
        sheet.corner_frequency(frequency, [1.0] * len(frequency))


# noise
def test_white_noise_integrates_to_density_times_root_bandwidth():
    frequency = log_grid(0.1, 1e6)
    density = [1e-7] * len(frequency)
    assert sheet.integrated_noise(frequency, density, 0.1, 10.0) == pytest.approx(1e-7 * math.sqrt(9.9))
    assert sheet.integrated_noise(frequency, density, 1.0, 1e4) == pytest.approx(1e-7 * math.sqrt(9999))


def test_flicker_noise_integrates_to_the_log_of_the_band():
    frequency = log_grid(0.1, 1e3)
    density = [1e-6 / math.sqrt(f) for f in frequency]
    expected = 1e-6 * math.sqrt(math.log(100.0))
    assert sheet.integrated_noise(frequency, density, 0.1, 10.0) == pytest.approx(expected, rel=1e-6)


def test_noise_band_outside_the_sweep_fails():
    frequency = log_grid(1.0, 100.0)
    with pytest.raises(measure.MeasureError):
        sheet.integrated_noise(frequency, [1e-7] * len(frequency), 0.1, 10.0)


NOISE_PRINT = """inoise_total = 1.0e-04
onoise_total = 4.0e-06
onoise_total.r.xchain.xcore.xsum.x1.x0.rbody = 1.0e-06
onoise_total.r.xchain.xcore.xsum.x1.x0.rbody_thermal = 1.0e-06
onoise_total.r.xchain.xcore.xsum.x1.x0.rbody_1overf = 0.0
onoise_total.r.xchain.xcore.xtrim.xru1.rhead = 2.0e-06
onoise_total.m.xchain.xcore.xsum.x88.msky130_fd_pr__nfet_01v8 = 3.0e-06
onoise_total.m.xchain.xcore.xsum.x88.msky130_fd_pr__nfet_01v8.1overf = 2.9e-06
onoise_total.m.xchain.xcore.xsum.x88.msky130_fd_pr__nfet_01v8.id = 0.7e-06
onoise_total.n.xchain.xsensor.nsensor = 0.5e-06
onoise_total.n.xchain.xsensor.nsensor_electrode = 0.5e-06
"""


def test_noise_share_counts_each_resistor_once():
    totals = sheet.noise_totals(NOISE_PRINT)
    assert sheet.noise_share(totals, ds_chain.POLY_RESISTORS) == pytest.approx((1 + 4) / 16)
    assert sheet.noise_share(totals, ds_chain.TRANSISTORS) == pytest.approx(9 / 16)
    assert sheet.noise_share(totals, ds_chain.ISFET_MODEL) == pytest.approx(0.25 / 16)


def test_noise_totals_without_a_total_fail():
    with pytest.raises(measure.MeasureError):
        sheet.noise_totals("onoise_total.r.x1.rbody = 1e-6\n")
    with pytest.raises(measure.MeasureError):
        sheet.noise_totals("onoise_total = 1e-6x\n")


# plots: a run folder with every table, then the same folder with one missing or garbled
def test_plots_read_the_whole_case_run():
    data = plots.gather(RUN)
    ph, vout = data["ph"][25]
    assert ph[0] == 4.0 and vout[0] > vout[-1]
    temperature, drift = data["drift"][7]
    assert drift[temperature.index(25.0)] == pytest.approx(0.0)
    assert set(data["loops"]["summer"]) == {(c, t) for c in plots.CORNERS for t in (0, 1)}


def test_drift_is_taken_from_the_25_c_value():
    drift = plots.relative_to([0.0, 25.0, 65.0], [0.670, 0.671, 0.6725])
    assert drift == pytest.approx([-1.0, 0.0, 1.5])


def broken_copy(tmp_path, relative, text=None):
    copy = tmp_path / "run"
    shutil.copytree(RUN, copy)
    target = copy / relative
    if text is None:
        target.unlink()
    else:
        target.write_text(text)
    return str(copy)


def test_plots_fail_on_a_missing_table(tmp_path):
    run = broken_copy(tmp_path, "spec/ds_summer_loop/ff_hot/summer_tie1.txt")
    with pytest.raises(plots.PlotError, match="summer_tie1"):
        plots.gather(run)
    assert plots.main([run, str(tmp_path)]) == 1


def test_plots_fail_on_a_garbled_table(tmp_path):
    garbled = open(os.path.join(CASES, "garbled_table.txt")).read()
    run = broken_copy(tmp_path, "spec/ds_chain/tt/drift_ph4/drift.txt", garbled)
    with pytest.raises(plots.PlotError):
        plots.gather(run)


def test_plots_fail_on_a_table_without_its_column(tmp_path):
    run = broken_copy(tmp_path, "spec/ds_chain/tt/calibration/calibration.txt",
                      "time v(vout) v(done)\n0 0.7 0\n1e-6 0.7 1.8\n")
    with pytest.raises(plots.PlotError, match="code"):
        plots.gather(run)


def test_plots_fail_on_a_folder_that_is_no_run(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.gather(str(tmp_path))


def test_named_model_record_must_exist(tmp_path):
    missing = str(tmp_path / "model_drift.csv")
    with pytest.raises(plots.PlotError, match="does not exist"):
        plots.gather(RUN, model_path=missing)
    assert plots.main([RUN, str(tmp_path), "--model-drift", missing]) == 1


def test_model_record_is_read_and_checked(tmp_path):
    record = tmp_path / "model_drift.csv"
    record.write_text("temp_c,vout_ph4_v,vout_ph7_v,vout_ph10_v\n0,0.80,0.67,0.54\n25,0.81,0.67,0.53\n"
                      "65,0.83,0.67,0.51\n")
    data = plots.gather(RUN, model_path=str(record))
    assert data["model"][4][1] == pytest.approx([-10.0, 0.0, 20.0])
    assert data["model"][10][1] == pytest.approx([10.0, 0.0, -20.0])
    record.write_text("temp_c,vout_ph4_v,vout_ph7_v\n0,0.8,0.67\n")
    with pytest.raises(plots.PlotError, match="header"):
        plots.gather(RUN, model_path=str(record))
    record.write_text("temp_c,vout_ph4_v,vout_ph7_v,vout_ph10_v\n0,0.8,0.67,x\n25,0.8,0.67,0.5\n")
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.gather(RUN, model_path=str(record))


# held code lines
def test_held_code_puts_the_lsb_on_d0():
    lines = ds_chain.held_bits(1).splitlines()
    assert lines[0] == "Ed0 d0 0 vdd 0 1"
    assert all(line.endswith(" 0") for line in lines[1:])
    assert ds_chain.held_bits(32).splitlines()[5] == "Ed5 d5 0 vdd 0 1"


def test_held_code_outside_six_bits_fails():
    with pytest.raises(measure.MeasureError):
        ds_chain.held_bits(64)
    with pytest.raises(measure.MeasureError):
        ds_chain.held_bits(-1)
