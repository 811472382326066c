#!/usr/bin/env python3
"""Chain model against transistors: block benches, fitted parameters, nine held-code points."""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import chain_run  # noqa: E402
import measure  # noqa: E402
import tc  # noqa: E402

PH_POINTS = [4, 7, 10]
TEMPERATURE_POINTS = [0, 25, 65]
SWEEP = (0, 65, 5)
MODEL_SWEEP = (0, 65, 1)
KELVIN = 273.15
ROOM = 298.15
VREF_SOURCE = 1.2
VREF_SOURCE_OHMS = 100.0
# Rf over Rtc, both from the summer's own 0.35 um poly, so the ratio holds at every corner
GAIN_TC = 0.25
MODEL_OSDI = os.path.join(chain_run.ROOT, "build", "models", "lugtec_chain.osdi")

SAVE_TABLES = """set wr_singlescale
set wr_vecnames
"""

# CVCC, ISFET, pnp_core and summer in run mode, wired as the chain but placed by the deck
FRONT_END = """
.param code=32 tie_on=0
VDD vdd 0 {vdd}
Vph ph 0 7
Xsrc vdd 0 ib_src vsref s s cvcc_src_amp
Xgate vdd 0 ib_gate d vdref refe cvcc_gate_amp
Xsum vdd 0 ib_sum vcm refe vt vtrim vtc tie vout summer
Xcmp vdd 0 ib_cmp tie vdd vout vcm cmp comparator

.control
* source stepping alone, as in pnp_dc: the comparator latch stalls gmin stepping
option gminsteps=0
%(save)s
foreach p 4 7 10
  alter vph dc=$p
  dc temp %(first)d %(last)d %(step)d
  wrdata front_ph{$p}.txt v(refe) v(vt) v(vref) v(vcm) v(vtc) v(vout) v(d) v(s) v(bias_ok)
end
* The span sweep looks for the gate amplifier's limits, so it runs from pH -30 to 40, far past
* where the CVCC holds, and only the runs above and below guard their working points.
alter vph dc=7
dc vph -30 40 35
wrdata span.txt v(refe)
dc vref_source 1.15 1.25 0.05
wrdata vref.txt v(refe) v(vref) v(d) v(s) v(bias_ok)
.endc
.end
"""

# The summer with its trim DAC, the ladder and bias_gen, V_G and V_T from sources behind the
# gate amplifier's 1 k and the pnp divider's R1||R2 of 110 k. The code is one source decoded to
# the six bit lines, so one dc sweep covers every code.
SUMMER = """
VDD vdd 0 {vdd}
Vph ph 0 7

.control
option gminsteps=0
* From a sweep's previous point Newton often fails here, and where source stepping fails too,
* ngspice's default 10 us transient operating point left the CVCC off its Vds at some points.
* A 100 us transient at 1 us steps settles them, with gear integration, since trapezoidal steps
* that long ring on BIAS_OK and left it up to 33 mV above the supply.
optran 1 0 1 1u 100u 0
option method=gear
%(save)s
* Run mode only: in tie, with the comparator enabled, a code sweep at ss_cold left the CVCC
* off its Vds at some codes.
dc vcode 3 63 4
wrdata run_codes.txt v(vout) v(vtrim) v(vcm) v(vtc) v(vref) v(vg) v(vt) v(d) v(s) v(bias_ok)
dc vgs 0.9 1.1 0.1
wrdata gain_g.txt v(vout) v(vg) v(vcm) v(vtrim) v(vtc) v(vt) v(vref) v(d) v(s) v(bias_ok)
dc vgs 0 1.8 1.8
wrdata range.txt v(vout) v(vref) v(d) v(s) v(bias_ok)
dc vts 0.5 0.66 0.08
wrdata gain_t.txt v(vout) v(vt) v(vref) v(d) v(s) v(bias_ok)
dc temp 0 65 13
wrdata run_temp.txt v(vout) v(vtrim) v(vcm) v(vtc) v(vref) v(vg) v(vt) v(d) v(s) v(bias_ok)
.endc
.end
"""

# The chain holds the code that its calibration found; the bench holds the same code as bits.
HELD = """
Vdd vdd 0 {vdd}
%(bits)s
Vph ph 0 7
Xchain vdd ph vout d0 d1 d2 d3 d4 d5 held_code_fixture

.control
save v(vout) v(xchain.bias_ok) v(xchain.d) v(xchain.s) v(xchain.vref)
%(save)s
foreach p %(points)s
  alter vph dc=$p
  foreach t %(temperatures)s
    dc temp $t $t 1
    wrdata %(prefix)s_ph{$p}_t{$t}.txt v(vout) v(xchain.bias_ok) v(xchain.d) v(xchain.s) v(xchain.vref)
  end
end
.endc
.end
"""

# the chain model in run mode at a held code, with the chain's reference source and output load
MODEL_CIRCUIT = """.control
pre_osdi '%(osdi)s'
.endc

.model chain_fit lugtec_chain %(parameters)s

Vdd vdd 0 %(vdd)s
Vref_source vref_source 0 %(vref)s
Rref_source vref_source vref %(ohms)s
Vph ph 0 7
Vtie tie 0 0
Vcmp_en cmp_en 0 0
%(bits)s
Nchain vdd 0 vref ph tie cmp_en d0 d1 d2 d3 d4 d5 vout cmp chain_fit
Cload vout 0 2p
Rload vout 0 1Meg
"""

MODEL = """
.control
%(save)s
foreach p %(points)s
  alter vph dc=$p
  dc temp %(first)d %(last)d %(step)d
  wrdata %(prefix)s_ph{$p}.txt v(vout)
end
.endc
.end
"""


# ---- fitting --------------------------------------------------------------------------------

def solve(matrix, vector):
    """Gaussian elimination with partial pivoting; a singular system is an error."""
    size = len(vector)
    rows = [list(map(float, row)) + [float(value)] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda index: abs(rows[index][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise measure.MeasureError("the fit is singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for index in range(column + 1, size):
            share = rows[index][column] / rows[column][column]
            for k in range(column, size + 1):
                rows[index][k] -= share * rows[column][k]
    result = [0.0] * size
    for column in reversed(range(size)):
        rest = sum(rows[column][k] * result[k] for k in range(column + 1, size))
        result[column] = (rows[column][size] - rest) / rows[column][column]
    return result


def least_squares(basis_rows, values):
    """Coefficients of the basis that fit the values best; more points than terms are needed."""
    if len(basis_rows) != len(values) or not values:
        raise measure.MeasureError("a fit needs one value for every row of its basis")
    terms = len(basis_rows[0])
    if len(values) <= terms:
        raise measure.MeasureError(f"{len(values)} points cannot fit {terms} terms")
    for row, value in zip(basis_rows, values):
        if len(row) != terms:
            raise measure.MeasureError("ragged fit basis")
        if not all(math.isfinite(x) for x in list(row) + [value]):
            raise measure.MeasureError("a fit point is not a finite number")
    normal = [[sum(row[i] * row[j] for row in basis_rows) for j in range(terms)] for i in range(terms)]
    right = [sum(row[i] * value for row, value in zip(basis_rows, values)) for i in range(terms)]
    return solve(normal, right)


def line_slope(x, y):
    return least_squares([[1.0, value] for value in x], y)[1]


def fit_quadratic_tc(temperatures, values):
    """Value at 25 C, first and second order TC per C, with temperatures in C."""
    dt = [t + KELVIN - ROOM for t in temperatures]
    return least_squares([[1.0, d, d * d] for d in dt], values)


def fit_gate(points, vg_vref, vref_nom):
    """vg_7, vg_tc, vg_tc2 and vg_slope from (pH, temperature C, VREF pin, V_G) points."""
    basis, values = [], []
    for ph, temperature, vref, vg in points:
        dt = temperature + KELVIN - ROOM
        basis.append([1.0, dt, dt * dt, (temperature + KELVIN) / ROOM * (ph - 7.0)])
        values.append(vg - vg_vref * (vref - vref_nom))
    if len({point[0] for point in points}) < 2:
        raise measure.MeasureError("the gate voltage fit needs at least two pH values")
    return dict(zip(("vg_7", "vg_tc", "vg_tc2", "vg_slope"), least_squares(basis, values)))


def fit_trim(codes, levels):
    """trim_mid, trim_step and trim_bow from the DAC level (fraction of VREF) at each code."""
    centred = [code - 32.0 for code in codes]
    return dict(zip(("trim_mid", "trim_step", "trim_bow"),
                    least_squares([[1.0, c, c * c] for c in centred], levels)))


def worst_error(model, chain):
    """Largest |model - chain| over the points of the chain, in the units given, and its point.

    Both are {point: value}; every chain point must be in the model, and no value may be missing
    or other than a finite number."""
    if not chain:
        raise measure.MeasureError("no transistor points to compare")
    if set(model) != set(chain):
        missing = sorted(set(chain) ^ set(model), key=str)
        raise measure.MeasureError(f"model and chain points differ at {missing}")
    worst, where = -1.0, None
    for point in sorted(chain, key=str):
        for value in (model[point], chain[point]):
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise measure.MeasureError(f"point {point} has no number ({value!r})")
        error = abs(model[point] - chain[point])
        if error > worst:
            worst, where = error, point
    return worst, where


# ---- tables ---------------------------------------------------------------------------------

def sweep(table, *names):
    """The scale column (first) and the named columns of a dc sweep table."""
    scale = next(iter(table))
    return [table[scale]] + [measure.column(table, name) for name in names]


def at_points(scale, values, points, tolerance=1e-6):
    """Values at the given scale points, each of which must be in the sweep."""
    found = {}
    for point in points:
        matches = [v for s, v in zip(scale, values) if abs(s - point) < tolerance]
        if len(matches) != 1:
            raise measure.MeasureError(f"the sweep has {len(matches)} points at {point}")
        found[point] = matches[0]
    return found


def check_operating(table, supply, prefix=""):
    """Every point of a transistor run must have its bias running and the CVCC holding Vds at
    5/12 of VREF within 5 mV; a failed operating point shows up here. BIAS_OK may sit a few mV
    past the supply in a DC run, since its latch is only weakly held there."""
    vref = measure.column(table, prefix + "vref")
    vds = [d - s for d, s in zip(measure.column(table, prefix + "d"), measure.column(table, prefix + "s"))]
    bias_ok = measure.column(table, prefix + "bias_ok")
    for index, (level, held, ok) in enumerate(zip(vref, vds, bias_ok)):
        if abs(held - level * 5.0 / 12.0) > 5e-3:
            raise measure.MeasureError(f"point {index}: the CVCC holds Vds at {held:.4f} V")
        if not 0.9 * supply < ok < supply + 20e-3:
            raise measure.MeasureError(f"point {index}: BIAS_OK is at {ok:.4f} V")


def checked(setting, run, name, prefix=""):
    """A table of a transistor run whose every point passed check_operating."""
    table = setting.table(run, name)
    check_operating(table, setting.vdd, prefix)
    return table


def check_temperatures(scale, sweep_range=SWEEP):
    expected = list(range(sweep_range[0], sweep_range[1] + 1, sweep_range[2]))
    if len(scale) != len(expected) or any(abs(a - b) > 1e-6 for a, b in zip(scale, expected)):
        raise measure.MeasureError(f"temperature sweep is {scale}, expected {expected}")


# ---- bench ----------------------------------------------------------------------------------

def sweep_fields():
    return {"first": SWEEP[0], "last": SWEEP[1], "step": SWEEP[2], "save": SAVE_TABLES}


def fit_front_end(setting):
    """Gate voltage, VT pin, ladder fractions, VREF current and the gate amplifier's span."""
    rows, vt_points, fractions_cm, fractions_tc, currents = [], [], [], [], []
    for ph in PH_POINTS:
        temperature, refe, vt, vref, vcm, vtc = sweep(checked(setting, "front", f"front_ph{ph}.txt"),
                                                      "refe", "vt", "vref", "vcm", "vtc")
        check_temperatures(temperature)
        for index, t in enumerate(temperature):
            rows.append((ph, t, vref[index], refe[index]))
            vt_points.append((t, vt[index]))
            fractions_cm.append(vcm[index] / vref[index])
            fractions_tc.append(vtc[index] / vref[index])
            currents.append((t, (VREF_SOURCE - vref[index]) / VREF_SOURCE_OHMS))

    source, refe, vref = sweep(checked(setting, "front", "vref.txt"), "refe", "vref")
    vg_vref = line_slope(vref, refe)
    current = fit_quadratic_tc([t for t, _ in currents], [i for _, i in currents])
    vref_nom = VREF_SOURCE - VREF_SOURCE_OHMS * current[0]

    parameters = {"f_cm": sum(fractions_cm) / len(fractions_cm),
                  "f_tc": sum(fractions_tc) / len(fractions_tc),
                  "vref_nom": vref_nom, "vg_vref": vg_vref,
                  "i_vref": current[0], "i_vref_tc": current[1]}
    parameters.update(fit_gate(rows, vg_vref, vref_nom))
    vt_fit = fit_quadratic_tc([t for t, _ in vt_points], [v for _, v in vt_points])
    parameters.update(zip(("vt_25", "vt_tc", "vt_tc2"), vt_fit))

    _, span = sweep(setting.table("front", "span.txt"), "refe")
    parameters["vg_min"], parameters["vg_max"] = min(span), max(span)
    return parameters


def offsets(parameters, vout, vcm, vg, vt, vtrim, vtc):
    """The summer's output offset at each point, from its pin voltages and fitted gains."""
    return [vout[i] - vcm[i] - parameters["gain_g"] * (vcm[i] - vg[i])
            - parameters["gain_t"] * (vcm[i] - vt[i]) - parameters["gain_trim"] * (vcm[i] - vtrim[i])
            - parameters["gain_tc"] * (vcm[i] - vtc[i]) for i in range(len(vout))]


def fit_summer(setting, temperature):
    """Path gains, trim levels, output offset and output range of the summer."""
    parameters = {"gain_tc": GAIN_TC}

    source, vout, vg = sweep(checked(setting, "summer", "gain_g.txt"), "vout", "vg")
    parameters["gain_g"] = -line_slope(vg, vout)
    source, vout, vt = sweep(checked(setting, "summer", "gain_t.txt"), "vout", "vt")
    parameters["gain_t"] = -line_slope(vt, vout)
    # The output's ends come from a V_G source at 0 and 1.8 V, which no CVCC state bears on, and
    # at ss_cold the first of them leaves the CVCC unsettled, so that run is not checked.
    source, vout = sweep(setting.table("summer", "range.txt"), "vout")
    parameters["vout_min"], parameters["vout_max"] = min(vout), max(vout)

    # trim levels at the bench temperature, moved to 25 C with the level's own TC below
    codes, vout, vtrim, vcm, vtc, vref, vg, vt = sweep(
        checked(setting, "summer", "run_codes.txt"), "vout", "vtrim", "vcm", "vtc", "vref", "vg", "vt")
    if [round(c) for c in codes] != list(range(3, 64, 4)):
        raise measure.MeasureError(f"the code sweep holds {codes}")
    parameters["gain_trim"] = -line_slope(vtrim, vout)
    trim = fit_trim(codes, [a / b for a, b in zip(vtrim, vref)])
    by_code = offsets(parameters, vout, vcm, vg, vt, vtrim, vtc)

    temperatures, vout, vtrim, vcm, vtc, vref, vg, vt = sweep(
        checked(setting, "summer", "run_temp.txt"), "vout", "vtrim", "vcm", "vtc", "vref", "vg", "vt")
    run = offsets(parameters, vout, vcm, vg, vt, vtrim, vtc)
    parameters.update(zip(("vos_sum", "vos_tc", "vos_tc2"), fit_quadratic_tc(temperatures, run)))
    level_tc = line_slope(temperatures, [a / b for a, b in zip(vtrim, vref)])
    trim["trim_mid"] -= level_tc * (temperature - 25.0)
    parameters.update(trim, trim_tc=level_tc)

    # spread of the offset over the codes, which the gains should leave flat; printed only
    parameters["vos_code_spread"] = max(by_code) - min(by_code)
    return parameters


MODEL_PARAMETERS = (
    "f_cm", "f_tc", "vref_nom", "i_vref", "i_vref_tc", "vg_7", "vg_tc", "vg_tc2", "vg_slope",
    "vg_vref", "vg_min", "vg_max", "vt_25", "vt_tc", "vt_tc2", "gain_g", "gain_t", "gain_trim",
    "gain_tc", "vos_sum", "vos_tc", "vos_tc2", "vout_min", "vout_max", "trim_mid", "trim_step",
    "trim_bow", "trim_tc")


def model_circuit(title, parameters, code, supply):
    """A deck's title and the fitted chain model at a held code, ahead of its analyses."""
    missing = [name for name in MODEL_PARAMETERS if name not in parameters]
    if missing:
        raise measure.MeasureError(f"no fitted value for {', '.join(missing)}")
    values = " ".join(f"{name}={parameters[name]:.9g}" for name in MODEL_PARAMETERS)
    return title + "\n" + MODEL_CIRCUIT % {
        "osdi": MODEL_OSDI, "parameters": values, "vdd": supply, "vref": VREF_SOURCE,
        "ohms": VREF_SOURCE_OHMS, "bits": chain_run.code_bits(code, supply)}


def model_deck(parameters, code, supply, points=PH_POINTS, sweep_range=MODEL_SWEEP, prefix="model"):
    """A plain deck of the chain model at a held code, swept over temperature at each pH."""
    return model_circuit("Lugtec chain model at the bench's points", parameters, code, supply) + MODEL % {
        "save": SAVE_TABLES, "points": " ".join(f"{p:g}" for p in points), "first": sweep_range[0],
        "last": sweep_range[1], "step": sweep_range[2], "prefix": prefix}


def held_deck(setting, code, points=PH_POINTS, temperatures=TEMPERATURE_POINTS, prefix="chain"):
    """The transistor chain in run mode at a held code, one operating point at each pH and
    temperature."""
    stimulus = HELD % {"bits": chain_run.code_bits(code, setting.vdd), "save": SAVE_TABLES,
                       "points": " ".join(f"{p:g}" for p in points),
                       "temperatures": " ".join(f"{t:g}" for t in temperatures), "prefix": prefix}
    return chain_run.deck(setting, f"Lugtec chain with code {code} held", stimulus,
                          fixture="held_code_fixture.spice")


def chain_levels(setting, run, prefix, points=PH_POINTS, temperatures=TEMPERATURE_POINTS, held=True):
    """VOUT of the held-code chain, {(pH, temperature): volts}, each point checked. Beyond the
    pH range that the CVCC holds (held false) only BIAS_OK is checked."""
    levels = {}
    for ph in points:
        for t in temperatures:
            name = f"{prefix}_ph{ph:g}_t{t:g}.txt"
            if held:
                table = checked(setting, run, name, "xchain.")
            else:
                table = setting.table(run, name)
                if min(measure.column(table, "xchain.bias_ok")) < 0.9 * setting.vdd:
                    raise measure.MeasureError(f"BIAS_OK is low at pH {ph:g}, {t:g} C")
            vout = measure.column(table, "vout")
            if len(vout) != 1:
                raise measure.MeasureError(f"{len(vout)} points at pH {ph:g}, {t:g} C, expected one")
            levels[(ph, t)] = vout[0]
    return levels


def model_levels(setting, run, prefix, points=PH_POINTS, sweep_range=MODEL_SWEEP):
    """The model's VOUT against temperature at each pH, {pH: (temperatures, volts)}."""
    curves = {}
    for ph in points:
        temperature, vout = sweep(setting.table(run, f"{prefix}_ph{ph:g}.txt"), "vout")
        check_temperatures(temperature, sweep_range)
        curves[ph] = (temperature, vout)
    return curves


def fit(setting):
    """Every model parameter from the block runs of this corner."""
    parameters = fit_front_end(setting)
    if "SIGNOFF_TEMP" not in os.environ:
        raise measure.MeasureError("SIGNOFF_TEMP is not set")
    parameters.update(fit_summer(setting, float(os.environ["SIGNOFF_TEMP"])))
    return parameters


def block_decks(setting):
    fields = sweep_fields()
    return {
        "front": chain_run.deck(setting, "Lugtec model bench, CVCC and pnp in the chain",
                                FRONT_END % fields, fixture="chain_blocks.spice"),
        "summer": chain_run.deck(setting, "Lugtec model bench, summer and trim DAC",
                                 SUMMER % dict(fields, vdd=setting.vdd), fixture="model_summer.spice"),
    }


def calibrate_and_fit(setting):
    """The trim code of one calibrated start-up of the chain, and the model fitted from the block
    decks of this corner, run side by side."""
    decks = {"calibration": chain_run.deck(setting, "Lugtec chain model, calibrated start-up",
                                           tc.STIMULUS)}
    decks.update(block_decks(setting))
    logs = chain_run.run_all(setting, decks)
    measure.done_time(setting.table("calibration", "tc.txt"), setting.vdd)
    return round(chain_run.figure(logs["calibration"], "trim_code")), fit(setting)


def body(setting):
    code, parameters = calibrate_and_fit(setting)

    chain_run.run_all(setting, {"chain": held_deck(setting, code),
                                "model": model_deck(parameters, code, setting.vdd)})
    chain = chain_levels(setting, "chain", "chain")
    curves = model_levels(setting, "model", "model")
    model = {}
    for ph, (temperature, vout) in curves.items():
        for t, v in at_points(temperature, vout, TEMPERATURE_POINTS).items():
            model[(ph, t)] = v
    error, where = worst_error(model, chain)

    for ph, t in sorted(chain):
        print(f"vout_ph{ph}_t{t}_chain_v = {chain[(ph, t)]:.6f}")
        print(f"vout_ph{ph}_t{t}_model_v = {model[(ph, t)]:.6f}")
    print(f"err_mv = {error * 1e3:.4f}")
    print(f"err_at_ph = {where[0]}")
    print(f"err_at_c = {where[1]}")
    for ph in (4, 10):
        temperature, vout = curves[ph]
        print(f"tc_ph{ph}_mv_per_c = {measure.box_tc(temperature, vout) * 1e3:.5f}")
    print(f"trim_code = {code}")
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(chain_run.main("model", body))
