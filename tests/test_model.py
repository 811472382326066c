import math
import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import model  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")

GATE = {"vg_7": 0.99706, "vg_tc": 1.4247e-3, "vg_tc2": -4.4e-7, "vg_slope": 0.052025}
VT = (0.62078, -1.0224e-3, -3.98e-7)
VG_VREF = 0.41313
VREF_NOM = 1.2 - 100 * 22.7e-6


class TableSetting:
    """Stand-in for the corner setting that reads tables from a folder."""
    vdd = 1.8

    def __init__(self, folder):
        self.outdir = str(folder)

    def table(self, run, name):
        return measure.read_table(os.path.join(self.outdir, run, name))


def held(vref, prefix="v(", vds=None):
    """Columns of a transistor run whose CVCC holds Vds and whose bias runs."""
    vds = vds or [v * 5 / 12 for v in vref]
    return {f"{prefix}vref)": vref, f"{prefix}d)": [0.4 + v for v in vds], f"{prefix}s)": [0.4] * len(vref),
            f"{prefix}bias_ok)": [1.8] * len(vref)}


def write(folder, run, name, columns):
    os.makedirs(os.path.join(folder, run), exist_ok=True)
    names = list(columns)
    with open(os.path.join(folder, run, name), "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def gate_voltage(ph, t, vref, gate=GATE):
    dt = t - 25.0
    return (gate["vg_7"] + VG_VREF * (vref - VREF_NOM) + gate["vg_tc"] * dt + gate["vg_tc2"] * dt * dt
            + gate["vg_slope"] * (t + 273.15) / 298.15 * (ph - 7.0))


def front_tables(folder, gate=GATE, ph_column=None):
    temperatures = list(range(0, 66, 5))
    for ph in model.PH_POINTS:
        vref = [1.2 - 100 * (22.7e-6 - 1e-8 * (t - 25)) for t in temperatures]
        vt = [VT[0] + VT[1] * (t - 25) + VT[2] * (t - 25) ** 2 for t in temperatures]
        write(folder, "front", f"front_ph{ph}.txt", {
            "temp-sweep": temperatures,
            "v(refe)": [gate_voltage(ph, t, v, gate) for t, v in zip(temperatures, vref)],
            "v(vt)": vt, "v(vref)": vref, "v(vcm)": [0.625 * v for v in vref],
            "v(vtc)": [22 / 24 * v for v in vref], "v(vout)": [0.67] * len(temperatures),
            **{k: v for k, v in held(vref).items() if k != "v(vref)"}})
    write(folder, "front", "span.txt", {"v-sweep": [-30, 5, 40], "v(refe)": [0.11, 1.0, 1.78]})
    sources = [1.15, 1.2, 1.25]
    write(folder, "front", "vref.txt", {"v-sweep": sources, "v(refe)": [1.0 + VG_VREF * (s - 1.2) for s in sources],
                                        **held([s - 0.00227 for s in sources])})


SUMMER = {"gain_g": 0.99926, "gain_t": 1.3754, "gain_trim": 0.27752, "gain_tc": 0.25,
          "vos_sum": -0.6e-3, "trim_mid": 0.36124, "trim_step": 2.247e-3, "trim_bow": -1.2e-6,
          "trim_tc": 9.8e-6, "vos_tc": -2.4e-6}


def summer_out(vcm, vg, vt, vtrim, vtc, t=27.0, summer=SUMMER):
    return (vcm + summer["gain_g"] * (vcm - vg) + summer["gain_t"] * (vcm - vt)
            + summer["gain_trim"] * (vcm - vtrim) + summer["gain_tc"] * (vcm - vtc)
            + summer["vos_sum"] + summer["vos_tc"] * (t - 25.0))


def summer_tables(folder, summer=SUMMER, bench_temperature=27.0):
    vref, vcm, vtc = 1.1977, 0.74856, 1.09789

    def level(code, t):
        c = code - 32
        return vref * (summer["trim_mid"] + summer["trim_step"] * c + summer["trim_bow"] * c * c
                       + summer["trim_tc"] * (t - 25.0))

    codes = list(range(3, 64, 4))
    trims = [level(c, bench_temperature) for c in codes]
    write(folder, "summer", "run_codes.txt", {
        "v-sweep": codes, "v(vout)": [summer_out(vcm, 1.0, 0.62, v, vtc, bench_temperature, summer) for v in trims],
        "v(vtrim)": trims, "v(vcm)": [vcm] * 16, "v(vtc)": [vtc] * 16, "v(vg)": [1.0] * 16,
        "v(vt)": [0.62] * 16, **held([vref] * 16)})
    vgs = [0.9, 1.0, 1.1]
    trim = level(32, bench_temperature)
    write(folder, "summer", "gain_g.txt", {
        "v-sweep": vgs, "v(vout)": [summer_out(vcm, v, 0.62, trim, vtc, bench_temperature, summer) for v in vgs],
        "v(vg)": vgs, **held([vref] * 3)})
    vts = [0.5, 0.58, 0.66]
    write(folder, "summer", "gain_t.txt", {
        "v-sweep": vts, "v(vout)": [summer_out(vcm, 1.0, v, trim, vtc, bench_temperature, summer) for v in vts],
        "v(vt)": vts, **held([vref] * 3)})
    write(folder, "summer", "range.txt", {"v-sweep": [0.0, 1.8], "v(vout)": [1.66, 0.006], **held([vref] * 2)})
    temperatures = list(range(0, 66, 13))
    trims = [level(32, t) for t in temperatures]
    write(folder, "summer", "run_temp.txt", {
        "temp-sweep": temperatures,
        "v(vout)": [summer_out(vcm, 1.0, 0.62, v, vtc, t, summer) for v, t in zip(trims, temperatures)],
        "v(vtrim)": trims, "v(vcm)": [vcm] * 6, "v(vtc)": [vtc] * 6,
        "v(vg)": [1.0] * 6, "v(vt)": [0.62] * 6, **held([vref] * 6)})


def nine(values):
    points = [(ph, t) for ph in model.PH_POINTS for t in model.TEMPERATURE_POINTS]
    return dict(zip(points, values))


# known answers
def test_front_end_fit_gives_back_known_gate_and_vt(tmp_path):
    front_tables(tmp_path)
    fitted = model.fit_front_end(TableSetting(tmp_path))
    for name, value in GATE.items():
        assert fitted[name] == pytest.approx(value, rel=1e-6, abs=1e-12)
    assert fitted["vt_25"] == pytest.approx(VT[0], rel=1e-9)
    assert fitted["vt_tc"] == pytest.approx(VT[1], rel=1e-6)
    assert fitted["vg_vref"] == pytest.approx(VG_VREF, rel=1e-9)
    assert fitted["i_vref"] == pytest.approx(22.7e-6, rel=1e-6)
    assert fitted["i_vref_tc"] == pytest.approx(-1e-8, rel=1e-6)
    assert fitted["f_cm"] == pytest.approx(0.625, rel=1e-9)
    assert (fitted["vg_min"], fitted["vg_max"]) == (pytest.approx(0.11), pytest.approx(1.78))


def test_summer_fit_gives_back_known_gains_trim_and_offset(tmp_path):
    summer_tables(tmp_path)
    fitted = model.fit_summer(TableSetting(tmp_path), 27.0)
    for name, value in SUMMER.items():
        assert fitted[name] == pytest.approx(value, rel=1e-5, abs=1e-9), name
    assert fitted["vos_code_spread"] == pytest.approx(0.0, abs=1e-9)


def test_summer_fit_at_a_cold_bench_moves_the_mid_level_to_25_c(tmp_path):
    summer_tables(tmp_path, bench_temperature=0.0)
    fitted = model.fit_summer(TableSetting(tmp_path), 0.0)
    assert fitted["trim_mid"] == pytest.approx(SUMMER["trim_mid"], rel=1e-6)


def test_worst_error_of_known_points():
    chain = nine([0.82, 0.83, 0.85, 0.67, 0.676, 0.677, 0.53, 0.52, 0.50])
    model_points = dict(chain)
    model_points[(7, 25)] += 1.25e-3
    error, where = model.worst_error(model_points, chain)
    assert error == pytest.approx(1.25e-3, abs=1e-12)
    assert where == (7, 25)


# swapped signs
def test_gate_slope_falling_with_ph_reads_negative(tmp_path):
    front_tables(tmp_path, gate=dict(GATE, vg_slope=-0.052025))
    assert model.fit_front_end(TableSetting(tmp_path))["vg_slope"] == pytest.approx(-0.052025, rel=1e-6)


def test_summer_gains_of_inverting_paths_read_positive(tmp_path):
    summer_tables(tmp_path)
    fitted = model.fit_summer(TableSetting(tmp_path), 27.0)
    assert fitted["gain_g"] > 0.9 and fitted["gain_t"] > 1.3 and fitted["gain_trim"] > 0.2


def test_worst_error_counts_a_model_below_the_chain():
    chain = nine([0.5] * 9)
    below = {point: value - 1.5e-3 for point, value in chain.items()}
    above = {point: value + 1.5e-3 for point, value in chain.items()}
    assert model.worst_error(below, chain)[0] == pytest.approx(1.5e-3)
    assert model.worst_error(above, chain)[0] == pytest.approx(1.5e-3)


# unequal errors in both orders
@pytest.mark.parametrize("errors", [
    [-1.7e-3, 0.9e-3, 0.2e-3, 0, 0, 0, 0, 0, 0.1e-3],
    [0.1e-3, 0, 0, 0, 0, 0, 0.2e-3, 0.9e-3, -1.7e-3],
    [0.2e-3, 0.9e-3, 0, 0, -1.7e-3, 0, 0, 0, 0.1e-3],
])
def test_worst_error_is_the_largest_magnitude_wherever_it_stands(errors):
    chain = nine([0.6 + 0.01 * index for index in range(9)])
    model_points = {point: chain[point] + error for point, error in zip(sorted(chain), errors)}
    assert model.worst_error(model_points, chain)[0] == pytest.approx(1.7e-3, abs=1e-12)


@pytest.mark.parametrize("errors", [[0.4e-3, 1.9e-3, 0.3e-3] + [0] * 6, [0] * 6 + [0.3e-3, 1.9e-3, 0.4e-3]])
def test_worst_error_picks_the_largest_of_unequal_positive_errors(errors):
    chain = nine([0.6] * 9)
    model_points = {point: chain[point] + error for point, error in zip(sorted(chain), errors)}
    assert model.worst_error(model_points, chain)[0] == pytest.approx(1.9e-3, abs=1e-12)


# missing or garbled input
def test_worst_error_fails_on_a_missing_model_point():
    chain = nine([0.6] * 9)
    model_points = dict(chain)
    del model_points[(10, 65)]
    with pytest.raises(measure.MeasureError):
        model.worst_error(model_points, chain)


def test_worst_error_fails_on_no_points_and_on_nan():
    with pytest.raises(measure.MeasureError):
        model.worst_error({}, {})
    chain = nine([0.6] * 9)
    model_points = dict(chain, **{})
    model_points[(4, 0)] = math.nan
    with pytest.raises(measure.MeasureError):
        model.worst_error(model_points, chain)
    model_points[(4, 0)] = None
    with pytest.raises(measure.MeasureError):
        model.worst_error(model_points, chain)


def test_front_end_fit_fails_on_a_missing_table(tmp_path):
    front_tables(tmp_path)
    os.remove(os.path.join(tmp_path, "front", "front_ph7.txt"))
    with pytest.raises(measure.MeasureError):
        model.fit_front_end(TableSetting(tmp_path))


def test_front_end_fit_fails_on_a_garbled_table(tmp_path):
    front_tables(tmp_path)
    shutil.copy(os.path.join(CASES, "model_front_garbled.txt"), os.path.join(tmp_path, "front", "front_ph4.txt"))
    with pytest.raises(measure.MeasureError):
        model.fit_front_end(TableSetting(tmp_path))


def test_front_end_fit_fails_on_a_short_temperature_sweep(tmp_path):
    front_tables(tmp_path)
    path = os.path.join(tmp_path, "front", "front_ph10.txt")
    lines = open(path).readlines()
    open(path, "w").writelines(lines[:-1])
    with pytest.raises(measure.MeasureError):
        model.fit_front_end(TableSetting(tmp_path))


def test_summer_fit_fails_on_a_missing_column(tmp_path):
    summer_tables(tmp_path)
    path = os.path.join(tmp_path, "summer", "gain_t.txt")
    lines = [" ".join(line.split()[:2]) + "\n" for line in open(path)]
    open(path, "w").writelines(lines)
    with pytest.raises(measure.MeasureError):
        model.fit_summer(TableSetting(tmp_path), 27.0)


def test_chain_levels_fail_on_a_missing_point_and_a_low_bias_ok(tmp_path):
    def point(vout=0.6, **changes):
        columns = {"temp-sweep": [25], "v(vout)": [vout], **held([1.19773], prefix="v(xchain.")}
        columns.update(changes)
        return columns

    for ph in model.PH_POINTS:
        for t in model.TEMPERATURE_POINTS:
            write(tmp_path, "chain", f"chain_ph{ph}_t{t}.txt", point())
    setting = TableSetting(tmp_path)
    assert len(model.chain_levels(setting, "chain", "chain")) == 9
    write(tmp_path, "chain", "chain_ph7_t25.txt", point(**{"v(xchain.bias_ok)": [0.1]}))
    with pytest.raises(measure.MeasureError):
        model.chain_levels(setting, "chain", "chain")
    os.remove(os.path.join(tmp_path, "chain", "chain_ph7_t25.txt"))
    with pytest.raises(measure.MeasureError):
        model.chain_levels(setting, "chain", "chain")


@pytest.mark.parametrize("first", [True, False])
def test_an_unsettled_cvcc_at_either_end_of_a_sweep_fails(tmp_path, first):
    summer_tables(tmp_path)
    path = os.path.join(tmp_path, "summer", "run_temp.txt")
    table = measure.read_table(path)
    index = 0 if first else -1
    table["v(d)"][index] += 0.0851
    write(tmp_path, "summer", "run_temp.txt", table)
    with pytest.raises(measure.MeasureError):
        model.fit_summer(TableSetting(tmp_path), 27.0)


def test_bias_ok_above_the_supply_fails(tmp_path):
    front_tables(tmp_path)
    path = os.path.join(tmp_path, "front", "front_ph4.txt")
    table = measure.read_table(path)
    table["v(bias_ok)"][3] = 1.85
    write(tmp_path, "front", "front_ph4.txt", table)
    with pytest.raises(measure.MeasureError):
        model.fit_front_end(TableSetting(tmp_path))


def test_points_missing_from_a_sweep_fail():
    with pytest.raises(measure.MeasureError):
        model.at_points([0, 5, 10], [1.0, 1.1, 1.2], [0, 25])


def test_fit_needs_more_points_than_terms():
    with pytest.raises(measure.MeasureError):
        model.fit_quadratic_tc([0, 25, 65], [1.0, 1.1, 1.2])


def test_model_deck_fails_without_every_parameter():
    with pytest.raises(measure.MeasureError):
        model.model_deck({"vos_sum": 0.0}, 31, 1.8)


def test_code_outside_six_bits_fails():
    import chain_run
    with pytest.raises(measure.MeasureError):
        chain_run.code_bits(64, 1.8)
    with pytest.raises(measure.MeasureError):
        chain_run.code_bits(-1, 1.8)


def test_drift_record_writes_one_row_a_temperature(tmp_path):
    import model_records
    curves = {4: ([0.0, 1.0], [0.82, 0.8205]), 7: ([0.0, 1.0], [0.67, 0.67]),
              10: ([0.0, 1.0], [0.53, 0.5295])}
    path = tmp_path / "records" / "model_drift.csv"
    model_records.write_drift(str(path), curves)
    assert path.read_text().splitlines() == ["temp_c,vout_ph4_v,vout_ph7_v,vout_ph10_v",
                                             "0,0.820000,0.670000,0.530000",
                                             "1,0.820500,0.670000,0.529500"]


def test_drift_record_fails_on_sweeps_of_unequal_length(tmp_path):
    import model_records
    curves = {4: ([0.0, 1.0], [0.82, 0.8205]), 7: ([0.0], [0.67]), 10: ([0.0, 1.0], [0.53, 0.5295])}
    with pytest.raises(measure.MeasureError):
        model_records.write_drift(str(tmp_path / "drift.csv"), curves)
