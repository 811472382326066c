import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import sar_check  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.8
LSB = 0.75e-3


def tie_levels(vos_sum):
    return [vos_sum - (code - 32) * LSB for code in range(64)]


# expected code
@pytest.mark.parametrize("vos_sum, code", [
    (1.0e-3, 33), (-1.0e-3, 30), (0.1e-3, 32), (-0.1e-3, 31), (20e-3, 58), (-20e-3, 5),
    (-24.5e-3, 0), (23.5e-3, 63), (-100e-3, 0), (100e-3, 63)])
def test_expected_code_is_the_last_code_above_vcm(vos_sum, code):
    assert sar_check.expected_code(tie_levels(vos_sum)) == code


def test_expected_code_takes_the_comparator_offset():
    assert sar_check.expected_code(tie_levels(1.0e-3), threshold=0.5e-3) == 32
    assert sar_check.expected_code(tie_levels(1.0e-3), threshold=-0.6e-3) == 34


def test_expected_code_needs_64_levels():
    with pytest.raises(measure.MeasureError):
        sar_check.expected_code(tie_levels(0.0)[:63])


def test_boundaries_are_the_offsets_that_null_each_code():
    found = sar_check.boundaries(tie_levels(0.0))
    assert found[33] == pytest.approx(LSB)
    assert found[1] == pytest.approx(-31 * LSB)
    assert sorted(found) == list(range(1, 64))


# reading the DC deck's log
def level_log(levels, skip=None):
    return "\n".join(f"level_{code} = {level:.6g}" for code, level in enumerate(levels) if code != skip)


def test_levels_are_read_in_code_order():
    levels = sar_check.read_levels("noise\n" + level_log(tie_levels(2e-3)) + "\nmore noise\n")
    assert levels[0] == pytest.approx(26e-3)
    assert levels[63] == pytest.approx(2e-3 - 31 * LSB)


def test_a_missing_level_fails():
    with pytest.raises(measure.MeasureError):
        sar_check.read_levels(level_log(tie_levels(0.0), skip=17))


def test_a_garbled_level_fails():
    with pytest.raises(measure.MeasureError):
        sar_check.read_levels(level_log(tie_levels(0.0)).replace("level_5 = ", "level_5 = x"))


# sequence checks on a drawn run
# code 38 (100110): the trial codes after rising edges 11 to 22 of a search
TRIALS_38 = {11: 32, 12: 48, 13: 48, 14: 40, 15: 40, 16: 36, 17: 36, 18: 38, 19: 38, 20: 39, 21: 39,
             22: 38}


def drawn_run(release=2.2e-6, code=38, done_edge=23, tie_edge=3, stop=30e-6, tie_off_edge=None,
              late_code=None, idle_from=None, trials=TRIALS_38):
    """Outputs as the plan draws them, switching 5 ns after the clock's rising edges."""
    period, step = 1e-6, 25e-9
    edges = [0.5e-6 + k * period for k in range(int(stop / period) + 1) if 0.5e-6 + k * period < stop]
    after = [t for t in edges if t > release]
    tie_off = after[(tie_off_edge or done_edge) - 1] + 5e-9
    table = {name: [] for name in ["time", "v(clk)", "v(done)", "v(tie)", "v(cmp_en)"]
             + [f"v(d{bit})" for bit in range(6)]}
    for index in range(int(stop / step) + 1):
        t = index * step
        phase = (t - 0.5e-6) % period
        clock = VDD if t >= 0.5e-6 and phase < 0.5 * period else 0.0
        tie_edge_time = after[tie_edge - 1] + 5e-9
        finished = t >= after[done_edge - 1] + 5e-9
        searching = tie_edge_time <= t < tie_off
        passed = sum(1 for edge in after if edge + 5e-9 <= t)
        value = code if finished else trials.get(passed, 32)
        if late_code is not None and t > after[done_edge - 1] + 3e-6:
            value = late_code
        if idle_from is not None and t >= idle_from:
            finished, searching, value = False, False, 32
        table["time"].append(t)
        table["v(clk)"].append(clock)
        table["v(done)"].append(VDD if finished else 0.0)
        table["v(tie)"].append(VDD if searching else 0.0)
        table["v(cmp_en)"].append(VDD if searching else 0.0)
        for bit in range(6):
            table[f"v(d{bit})"].append(VDD if value >> bit & 1 else 0.0)
    return sar_check.Run(table, VDD)


def search_problems(end=30e-6, **drawing):
    """The checker's problems with a drawn search released at 2.2 us that ends at code 38."""
    return sar_check.check_search(drawn_run(**drawing), 2.2e-6, end, 38)


def test_the_planned_sequence_passes():
    assert search_problems() == []


def test_trial_codes_of_code_38():
    assert {number: sar_check.trial_code(38, number) for number in range(11, 23)} == TRIALS_38
    with pytest.raises(measure.MeasureError):
        sar_check.trial_code(38, 23)


def test_trial_bits_applied_an_edge_late_fail():
    late = {number + 1: value for number, value in TRIALS_38.items()}
    problems = search_problems(trials=late)
    assert any("code =" in problem for problem in problems)


def test_a_wrong_code_fails():
    assert search_problems(code=37)


def test_done_a_cycle_late_fails():
    problems = search_problems(done_edge=24)
    assert any("24 clock edges" in problem for problem in problems)


def test_done_a_cycle_early_fails():
    problems = search_problems(done_edge=22)
    assert any("22 clock edges" in problem for problem in problems)


def test_tie_dropped_a_cycle_before_done_fails():
    assert search_problems(tie_off_edge=22)


def test_tie_raised_a_cycle_late_fails():
    assert search_problems(tie_edge=4)


def test_a_code_that_moves_after_done_fails():
    problems = search_problems(late_code=39)
    assert any("held" in problem for problem in problems)


def test_a_search_cut_short_fails():
    assert search_problems(end=20e-6)


def test_idle_holds_the_reset_state():
    run = drawn_run(idle_from=12.2e-6)
    assert sar_check.check_idle(run, 12.2e-6, 30e-6) == []
    assert sar_check.check_idle(run, 8.2e-6, 30e-6)


def test_a_table_without_an_output_fails():
    run_table = {"time": [0.0, 1e-6], "v(clk)": [0.0, 1.8]}
    with pytest.raises(measure.MeasureError):
        sar_check.Run(run_table, VDD)


def test_a_garbled_table_fails():
    with pytest.raises(measure.MeasureError):
        sar_check.Run(measure.read_table(os.path.join(CASES, "garbled_table.txt")), VDD)
