import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def ph_steps(slope_v_per_ph, steps=(7.0, 4.0, 7.0, 10.0), dwell=10e-6, points=200, offset=0.67):
    """VOUT against time for pH plateaus, with a first-order settle into each level."""
    time, vout, ph = [], [], []
    level = offset
    for index, value in enumerate(steps):
        target = offset + slope_v_per_ph * (value - 7.0)
        for k in range(points):
            t = index * dwell + k * dwell / points
            time.append(t)
            ph.append(value)
            level_now = target + (level - target) * pow(2.718281828, -k / (points / 20))
            vout.append(level_now)
        level = target
    return time, vout, ph


def write_table(path, time, vout, ph):
    with open(path, "w") as handle:
        handle.write("time v(vout) v(ph)\n")
        for row in zip(time, vout, ph):
            handle.write(" ".join(f"{x:.9e}" for x in row) + "\n")


# slope
def test_falling_output_reads_positive_52():
    time, vout, ph = ph_steps(-0.052)
    levels = measure.settled_levels(time, vout, ph)
    assert measure.slope_mv_per_ph(levels) == pytest.approx(52.0, abs=0.01)


def test_rising_output_reads_negative_52():
    time, vout, ph = ph_steps(+0.052)
    levels = measure.settled_levels(time, vout, ph)
    assert measure.slope_mv_per_ph(levels) == pytest.approx(-52.0, abs=0.01)


def test_half_slope_is_not_mistaken_for_full():
    time, vout, ph = ph_steps(-0.026)
    levels = measure.settled_levels(time, vout, ph)
    assert measure.slope_mv_per_ph(levels) == pytest.approx(26.0, abs=0.01)


def test_missing_ph10_step_fails():
    time, vout, ph = ph_steps(-0.052, steps=(7.0, 4.0, 7.0))
    with pytest.raises(measure.MeasureError, match="pH 10"):
        measure.settled_levels(time, vout, ph)


def test_plateau_just_off_its_planned_level_keeps_its_name():
    # the stimulus reads 6.99 at one corner; the plateau is still the pH 7 one
    time, vout, ph = ph_steps(-0.052, steps=(7.0, 4.0, 6.99, 10.0))
    levels = measure.settled_levels(time, vout, ph)
    assert sorted(levels) == [4.0, 7.0, 10.0]
    assert levels[7.0] == pytest.approx(0.67 + 0.00052, abs=1e-5)


def test_plateau_far_from_its_planned_level_is_missing():
    time, vout, ph = ph_steps(-0.052, steps=(6.8, 4.0, 6.8, 10.0))
    with pytest.raises(measure.MeasureError, match="pH 7"):
        measure.settled_levels(time, vout, ph)


def test_slope_command_prints_every_planned_level(tmp_path, capsys, monkeypatch):
    time, vout, ph = ph_steps(-0.052, steps=(7.0, 4.0, 7.01, 10.0))
    write_table(tmp_path / "steps.txt", time, vout, ph)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["slope", "steps.txt"]) == 0
    out = capsys.readouterr().out
    for name in ("vout_ph4_v", "vout_ph7_v", "vout_ph10_v"):
        assert name in out


def test_settled_level_ignores_the_transient():
    time, vout, ph = ph_steps(-0.052)
    levels = measure.settled_levels(time, vout, ph)
    assert levels[4.0] == pytest.approx(0.67 + 0.156, abs=1e-5)
    assert levels[10.0] == pytest.approx(0.67 - 0.156, abs=1e-5)


def test_slope_command_end_to_end(tmp_path, capsys, monkeypatch):
    time, vout, ph = ph_steps(-0.052)
    write_table(tmp_path / "steps.txt", time, vout, ph)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["slope", "steps.txt"]) == 0
    assert "sens_mv_per_ph = 52.0000" in capsys.readouterr().out


def test_slope_command_fails_without_table(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["slope", "absent.txt"]) == 1


# tables
def test_garbled_table_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_table(os.path.join(CASES, "garbled_table.txt"))


def test_short_row_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_table(os.path.join(CASES, "short_row_table.txt"))


def test_missing_column_fails(tmp_path):
    write_table(tmp_path / "t.txt", [0, 1e-6], [0.7, 0.7], [7, 7])
    table = measure.read_table(tmp_path / "t.txt")
    with pytest.raises(measure.MeasureError):
        measure.column(table, "v(done)")


# box TC
def test_box_tc_takes_max_minus_min_in_either_order():
    temps = [0, 13, 26, 39, 52, 65]
    rising = [0.700, 0.701, 0.703, 0.702, 0.706, 0.704]
    assert measure.box_tc(temps, rising) == pytest.approx(0.006 / 65)
    assert measure.box_tc(list(reversed(temps)), list(reversed(rising))) == pytest.approx(0.006 / 65)
    falling = [0.706, 0.704, 0.703, 0.702, 0.701, 0.700]
    assert measure.box_tc(temps, falling) == pytest.approx(0.006 / 65)


def test_box_tc_needs_two_temperatures():
    with pytest.raises(measure.MeasureError):
        measure.box_tc([25], [0.7])
    with pytest.raises(measure.MeasureError):
        measure.box_tc([25, 25], [0.7, 0.71])


# calibration time
def startup_waveform(t_en, t_done, t_settle, band_excursion=5e-3):
    time = [k * 0.1e-6 for k in range(600)]
    en = [1.8 if t >= t_en else 0.0 for t in time]
    done = [1.8 if t >= t_done else 0.0 for t in time]
    vout = [0.75 + (band_excursion if t < t_settle else 0.0) for t in time]
    return time, en, done, vout


def test_cal_time_counts_from_enable_to_done():
    time, en, done, vout = startup_waveform(5e-6, 30e-6, 20e-6)
    assert measure.cal_time(time, en, done, vout, 1.8) == pytest.approx(25e-6, abs=0.2e-6)


def test_cal_time_waits_for_vout_after_done():
    time, en, done, vout = startup_waveform(5e-6, 30e-6, 38e-6)
    assert measure.cal_time(time, en, done, vout, 1.8) == pytest.approx(33e-6, abs=0.2e-6)


def test_cal_time_fails_without_done():
    time, en, done, vout = startup_waveform(5e-6, 90e-6, 20e-6)
    with pytest.raises(measure.MeasureError):
        measure.cal_time(time, en, done, vout, 1.8)


def test_window_mean_of_a_ramp():
    time = [0.0, 1.0, 2.0]
    values = [0.0, 1.0, 2.0]
    assert measure.window_mean(time, values, 0.5, 1.5) == pytest.approx(1.0)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(time, values, 1.0, 3.0)


# summer offset
def offset_waveform(before_mv, after_mv, t_tie=5e-6, t_done=25e-6, stop=34e-6):
    time = [k * 0.05e-6 for k in range(int(stop / 0.05e-6) + 1)]
    tie = [1.8 if t_tie <= t < t_done else 0.0 for t in time]
    done = [1.8 if t >= t_done else 0.0 for t in time]
    vcm = [0.75] * len(time)
    vout = []
    for t in time:
        if t < t_tie + 9e-6:
            vout.append(0.75 + before_mv * 1e-3)
        elif t < t_done + 2e-6:
            vout.append(0.75 + 0.02)  # search in progress
        else:
            vout.append(0.75 + after_mv * 1e-3)
    return time, vout, vcm, tie, done


def test_offsets_read_before_and_after():
    time, vout, vcm, tie, done = offset_waveform(6.0, -0.4)
    before, after = measure.offsets(time, vout, vcm, tie, done, 1.8)
    assert before == pytest.approx(6.0e-3, abs=1e-6)
    assert after == pytest.approx(-0.4e-3, abs=1e-6)
    time, vout, vcm, tie, done = offset_waveform(-6.0, 0.4)
    before, after = measure.offsets(time, vout, vcm, tie, done, 1.8)
    assert before == pytest.approx(-6.0e-3, abs=1e-6)
    assert after == pytest.approx(0.4e-3, abs=1e-6)


def test_offsets_fail_when_the_run_stops_at_done():
    time, vout, vcm, tie, done = offset_waveform(6.0, -0.4, stop=26e-6)
    with pytest.raises(measure.MeasureError):
        measure.offsets(time, vout, vcm, tie, done, 1.8)


def test_offsets_fail_without_tie():
    time, vout, vcm, tie, done = offset_waveform(6.0, -0.4)
    with pytest.raises(measure.MeasureError):
        measure.offsets(time, vout, vcm, [0.0] * len(time), done, 1.8)


# supply current
def test_idd_command_averages_after_done(tmp_path, capsys, monkeypatch):
    with open(tmp_path / "idd.txt", "w") as handle:
        handle.write("time done idd\n")
        for k in range(401):
            t = k * 0.1e-6
            done = 1.8 if t >= 20e-6 else 0.0
            current = 300e-6 if t < 22e-6 else 90e-6
            handle.write(f"{t:.9e} {done} {current}\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["idd", "idd.txt", "--vdd", "1.8", "--skip", "5e-6"]) == 0
    assert "idd_ua = 90.000" in capsys.readouterr().out


def test_idd_command_fails_without_done(tmp_path, monkeypatch):
    with open(tmp_path / "idd.txt", "w") as handle:
        handle.write("time done idd\n0 0 1e-4\n1e-6 0 1e-4\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["idd", "idd.txt", "--vdd", "1.8"]) == 1


def test_dc_slope_command(tmp_path, capsys, monkeypatch):
    with open(tmp_path / "sens.txt", "w") as handle:
        handle.write("v-sweep v(vout) v(ph)\n4 0.826 4\n7 0.670 7\n10 0.514 10\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["dc-slope", "sens.txt"]) == 0
    assert "sens_mv_per_ph = 52.0000" in capsys.readouterr().out


# levels after a time
def test_value_at_interpolates_and_fails_outside():
    assert measure.value_at([0.0, 1.0, 2.0], [0.0, 1.8, 1.8], 0.5) == pytest.approx(0.9)
    with pytest.raises(measure.MeasureError):
        measure.value_at([0.0, 1.0], [0.0, 1.0], 1.5)


def test_level_after_averages_the_tail():
    time = [k * 1e-7 for k in range(101)]
    values = [0.60 if t < 5e-6 else 0.70 for t in time]
    assert measure.level_after(time, values, 6e-6) == pytest.approx(0.70)
    assert measure.level_after(time, values, 6e-6, 4e-6) == pytest.approx(0.70)


def test_level_after_fails_on_a_short_tail():
    time = [k * 1e-7 for k in range(101)]
    with pytest.raises(measure.MeasureError):
        measure.level_after(time, [0.7] * len(time), 9.5e-6)


# the trim code read in the command benches
def test_trim_code_reading_weights_each_line_by_its_bit():
    import chain_run
    text = chain_run.trim_code_reading("43.5u", 1.58)
    assert "1*v(xchain.xdut.d0) + 2*v(xchain.xdut.d1)" in text
    assert "32*v(xchain.xdut.d5))/1.58" in text
    assert text.endswith("meas tran trim_code find code at=43.5u")
    assert chain_run.trim_code_reading("1u").split("\n")[0].endswith("/v(vdd)")


# the held-code deck of the tc bench
def held_setting():
    import types
    return types.SimpleNamespace(header=".temp 27\n", netlist="* cells\n", vdd=1.8)


def test_held_deck_sets_each_bit_of_the_code():
    import tc
    text = tc.held_deck(held_setting(), 37)  # 100101: bits 0, 2 and 5
    for bit, level in enumerate([1, 0, 1, 0, 0, 1]):
        assert f"Vd{bit} d{bit} 0 {1.8 * level}" in text
    assert "dc temp 0 65 13" in text
    assert ".subckt held_code_fixture" in text


def test_held_deck_fails_outside_the_code_range():
    import tc
    for code in (-1, 64):
        with pytest.raises(measure.MeasureError):
            tc.held_deck(held_setting(), code)


def test_held_deck_fails_on_uneven_temperatures(monkeypatch):
    import tc
    monkeypatch.setattr(tc, "TEMPERATURES", [0, 13, 30])
    with pytest.raises(measure.MeasureError):
        tc.held_deck(held_setting(), 32)


# d_cosim log check
FINISHED_LOG = """Reducing trtol to 1 for xspice 'A' devices
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
%s
No. of Data Rows : 6165
"""


def test_cosim_log_allows_time_behind_vtime(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(FINISHED_LOG % ("Instance: a.xsar.asar   Message: XSPICE time is behind vtime:\n"
                                    "XSPICE 5.08e-07\nCosim  5.09e-07"))
    measure.check_cosim_log(str(path))


def test_cosim_log_fails_on_a_dropped_input(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(FINISHED_LOG % ("Instance: a.xsar.asar   Message: Warning simulated event is in "
                                    "the past:\nXSPICE 1e-06\nEvent  9e-07\nCosim  1.1e-06"))
    with pytest.raises(measure.MeasureError, match="lost"):
        measure.check_cosim_log(str(path))


def test_cosim_log_fails_when_missing_or_unfinished(tmp_path):
    with pytest.raises(measure.MeasureError, match="no simulator log"):
        measure.check_cosim_log(str(tmp_path / "run.log"))
    path = tmp_path / "run.log"
    path.write_text("Reducing trtol to 1 for xspice 'A' devices\n")
    with pytest.raises(measure.MeasureError, match="not the log of a finished run"):
        measure.check_cosim_log(str(path))


def test_slope_command_checks_the_cosim_log(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text(FINISHED_LOG % "Error: Event queue overflow at 1e-06.")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["slope", "function.txt", "--vdd", "1.8", "--cosim-log", "run.log"]) == 1


# working-point guard
GOOD = "guard ph7 vds 0.5001 vref 1.2 bias_ok 1.79 vdd 1.8 ib_src 2.0e-6 ie_pnp 1.2e-5"
OFF_87 = "guard ph4 vds 0.413 vref 1.2 bias_ok 1.79 vdd 1.8 ib_src 2.0e-6"


def test_guard_passes_a_held_point():
    assert measure.guard_failures(measure.read_guard_lines(GOOD)) == []


def test_guard_fails_a_drain_87_mv_off():
    failures = measure.guard_failures(measure.read_guard_lines(OFF_87))
    assert len(failures) == 1 and "ph4" in failures[0] and "-87.0 mV" in failures[0]


def test_guard_band_is_5_mv_either_side():
    inside = "guard a vds 0.5049 vref 1.2\nguard b vds 0.4951 vref 1.2"
    outside = "guard a vds 0.5051 vref 1.2\nguard b vds 0.4949 vref 1.2"
    assert measure.guard_failures(measure.read_guard_lines(inside)) == []
    assert len(measure.guard_failures(measure.read_guard_lines(outside))) == 2


def test_guard_names_the_off_point_in_either_order():
    for text in (GOOD + "\n" + OFF_87, OFF_87 + "\n" + GOOD):
        failures = measure.guard_failures(measure.read_guard_lines(text))
        assert [f.split(":")[0] for f in failures] == ["ph4"]


def test_guard_fails_low_bias_ok_and_starved_currents():
    text = "guard p bias_ok 1.5 vdd 1.8 ib_gate 0.4e-6 ie_pnp 5e-6"
    failures = measure.guard_failures(measure.read_guard_lines(text))
    assert len(failures) == 3
    assert any("BIAS_OK" in f for f in failures)
    assert any("ib_gate" in f for f in failures) and any("ie_pnp" in f for f in failures)


def test_guard_follows_vref():
    # 5/12 of a 1.18 V reference is 0.4917 V, so 0.5 V there is 8.3 mV off
    failures = measure.guard_failures(measure.read_guard_lines("guard p vds 0.5 vref 1.18"))
    assert len(failures) == 1


@pytest.mark.parametrize("text", [
    "guard ph7 vds nan vref 1.2",
    "guard ph7 vds 0.5 vref",
    "guard ph7 vds 0.5 vref 1.2x",
    "guard ph7 vds 0.5",
    "guard ph7 temperature 27",
    "guard ph7 vds 0.5 vref 1.2\nguard ph7 vds 0.5 vref 1.2",
])
def test_garbled_guard_lines_fail(text):
    with pytest.raises(measure.MeasureError):
        measure.guard_failures(measure.read_guard_lines(text))


def test_guard_command_needs_every_point(tmp_path, capsys, monkeypatch):
    (tmp_path / "run.log").write_text("ngspice\n" + GOOD + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["guard", "--points", "ph7"]) == 0
    assert "working_points_checked = 1" in capsys.readouterr().out
    assert measure.main(["guard", "--points", "ph4,ph7"]) == 1
    (tmp_path / "run.log").write_text(OFF_87 + "\n")
    assert measure.main(["guard", "--points", "ph4"]) == 1
    (tmp_path / "run.log").unlink()
    assert measure.main(["guard", "--points", "ph4"]) == 1
