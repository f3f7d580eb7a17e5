# ==============================================================================
# test_model.py  known answers of the enkwad model
# ==============================================================================

import json
import math

import pytest

from enkwad import model

INDUCTANCE = 10e-9
SERIES     = 19.2
CAPACITANCE = 500e-15
ICORE      = 0.75e-3


# ------------------------------------------------------------------------------
# Synthetic parameters
# ------------------------------------------------------------------------------

def parameters(ratio=1.0, lag_deg=0.0, coupling=0.8, coupling_phase_deg=0.0, factor=3.0,
               r_noise=2e-8, common_noise=1e-7, common_slope=2e7, mismatch=None):
    """Flat tables: every value the same at every frequency and swing, with the
    gm pair's current independent of the swing."""
    frequencies = [1.5e9, 2.5e9, 3.5e9]
    swings = [0.5, 1.0, 1.5]
    grid = lambda value: [[value / swing] * 2 for swing in swings]      # noqa: E731
    tune = -ratio * ICORE * complex(math.cos(math.radians(lag_deg)),
                                    -math.sin(math.radians(lag_deg)))
    return {
        "corner": "test", "temp_c": 27.0,
        "tank": {"frequency_hz": frequencies,
                 "inductance_h": [INDUCTANCE] * 3,
                 "series_ohm": [SERIES] * 3,
                 "capacitance_f": [CAPACITANCE] * 3,
                 "conductance_s": [0.0] * 3,
                 "coupling": [coupling] * 3,
                 "coupling_phase_deg": [coupling_phase_deg] * 3},
        "pairs": {"swing_v": swings, "frequency_hz": [2.0e9, 3.0e9],
                  "core_re_s": grid(-ICORE), "core_im_s": grid(0.0),
                  "codes": {"0": {"tune_re_s": grid(tune.real), "tune_im_s": grid(tune.imag),
                                  "gate_re_s": grid(0.0), "gate_im_s": grid(0.0)}}},
        "dac": {"codes": [0], "itune_a": [0.8e-3], "icore_a": 1.13e-3},
        "noise": {"codes": [0], "factor": [factor], "r_relative_rthz": [r_noise],
                  "common_relative_rthz": [common_noise], "common_slope_hz": [common_slope]},
        "stray_coupling": 0.002,
        **({"mismatch": mismatch} if mismatch else {}),
    }


def solve(**settings):
    return model.operating(model.parse(parameters(**settings), "test"), 0)


def f0():
    return 1 / (2 * math.pi * math.sqrt(INDUCTANCE * CAPACITANCE))


def q0():
    return 2 * math.pi * f0() * INDUCTANCE / SERIES


# ------------------------------------------------------------------------------
# Winding equation
# ------------------------------------------------------------------------------

def test_no_tuning_current_gives_f0_with_its_loss_term():
    u, g = model.winding_u(0.8, 0.0, math.radians(10), 8.0)
    assert g == 1
    assert u == pytest.approx(math.sqrt(1 - 1 / 64), rel=1e-12)


def test_tuning_current_raises_the_frequency():
    u, g = model.winding_u(0.8, 1.0, 0.0, 8.0)
    b = 0.8 / 8
    assert g == 1
    assert u == pytest.approx((b + math.sqrt(b * b + 4 * (1 - 1 / 64))) / 2, rel=1e-12)
    assert u > 1.04


def test_lag_changes_b_and_g():
    k, r, theta, q = 0.8, 2.0, math.radians(10), 8.0
    u, g = model.winding_u(k, r, theta, q)
    g_expected = 1 + k * r * math.sin(theta)
    b = k * r * math.cos(theta) / (g_expected * q)
    assert g == pytest.approx(g_expected, rel=1e-12)
    assert u == pytest.approx((b + math.sqrt(b * b + 4 * (1 - 1 / (g_expected * q * q)))) / 2,
                              rel=1e-12)
    assert u < model.winding_u(k, r, 0.0, q)[0]


def test_solved_point_without_tuning_current():
    point = solve(ratio=0.0)
    assert point.frequency == pytest.approx(f0() * math.sqrt(1 - 1 / q0() ** 2), rel=1e-7)
    assert point.amplitude == pytest.approx(INDUCTANCE * ICORE / (SERIES * CAPACITANCE), rel=1e-7)
    assert point.q == pytest.approx(q0() * math.sqrt(1 - 1 / q0() ** 2), rel=1e-7)


def test_solved_point_with_tuning_current():
    point = solve(ratio=2.0)
    u, g = model.winding_u(0.8, 2.0, 0.0, q0())
    assert point.ratio == pytest.approx(2.0, rel=1e-9)
    assert point.frequency == pytest.approx(u * f0(), rel=1e-7)
    assert point.frequency > 1.08 * f0()


def test_lag_scales_the_amplitude_by_g():
    plain = solve(ratio=2.0)
    lagging = solve(ratio=2.0, lag_deg=10.0)
    g = 1 + 0.8 * 2.0 * math.sin(math.radians(10))
    assert lagging.lag == pytest.approx(math.radians(10), rel=1e-9)
    assert lagging.g == pytest.approx(g, rel=1e-9)
    assert lagging.amplitude / plain.amplitude == pytest.approx(g, rel=1e-7)
    assert lagging.b == pytest.approx(0.8 * 2.0 * math.cos(math.radians(10)) / (g * lagging.q0),
                                      rel=1e-9)


def test_coupling_phase_adds_to_the_lag():
    shifted = solve(ratio=2.0, lag_deg=4.0, coupling_phase_deg=-6.0)
    assert math.degrees(shifted.lag) == pytest.approx(10.0, rel=1e-9)
    assert shifted.frequency == pytest.approx(solve(ratio=2.0, lag_deg=10.0).frequency, rel=1e-9)


def test_coupling_scales_m():
    point = solve(ratio=2.0, coupling=0.4)
    assert point.strength == pytest.approx(0.8, rel=1e-9)
    assert point.frequency == pytest.approx(solve(ratio=1.0).frequency, rel=1e-7)


# ------------------------------------------------------------------------------
# Phase error
# ------------------------------------------------------------------------------

def test_equal_tanks_without_stray_coupling_have_no_phase_error():
    assert model.phase_error(1.5, 8.0, 0.0, 0.0) == 0


def test_phase_error_known_answer():
    assert model.phase_error(1.0, 8.0, 0.01, 0.002) == pytest.approx(0.04 + 0.016, rel=1e-12)
    assert model.phase_error(2.0, 8.0, 0.01, 0.0) == pytest.approx(0.01, rel=1e-12)


def test_phase_error_rises_as_m_falls():
    errors = [model.phase_error(m, 8.0, 0.01, 0.002) for m in (4.0, 2.0, 1.0, 0.5)]
    assert errors == sorted(errors)
    assert errors[-1] > 2 * errors[-2]


def test_phase_error_needs_positive_m():
    with pytest.raises(model.ModelError):
        model.phase_error(0.0, 8.0)


def test_tank_mismatch_known_answers():
    # equal tanks, then 1 % more capacitance on I, then 1 % more tuning current on I
    assert model.tank_mismatch(2.5e9, 1e8, 1e7, (1, 1), (4, 4), (2, 2)) == 0
    assert model.tank_mismatch(2.5e9, 1e8, 1e7, (1, 1), (4, 4), (1.01, 1)) == pytest.approx(
        -math.log(1.01), rel=1e-12)
    assert model.tank_mismatch(2.5e9, 1e8, 1e7, (1, 1), (1.01, 1), (2, 2)) == pytest.approx(
        2 * 1e8 * math.log(1.01) / 2.5e9, rel=1e-12)


def test_tank_mismatch_core_current_in_both_orders():
    # more core current lowers r by the same log, and moves both currents together
    up = model.tank_mismatch(2.5e9, 1e8, 1e7, (1.01, 1), (1, 1), (2, 2))
    down = model.tank_mismatch(2.5e9, 1e8, 1e7, (1, 1.01), (1, 1), (2, 2))
    assert up == pytest.approx(2 * (1e7 - 1e8) * math.log(1.01) / 2.5e9, rel=1e-12)
    assert down == pytest.approx(-up, rel=1e-12)


def samples(spread_pct, count=30):
    """I to Q capacitance spread alone, alternating about equal tanks"""
    caps = [1 + spread_pct / 100 * (1 if index % 2 else -1) for index in range(count)]
    ones = [1.0] * count
    return {"core_i_a": ones, "core_q_a": ones, "tune_i_a": {"0": ones}, "tune_q_a": {"0": ones},
            "cap_i_f": caps, "cap_q_f": ones}


def test_quadrature_spread_known_answer():
    data = model.parse(parameters(ratio=2.0, mismatch=samples(0.1)), "test")
    point = model.operating(data, 0)
    spread = model.quadrature_spread(data, 0)
    epsilon = math.log(1.001)
    sigma = math.degrees(0.5 * point.q * epsilon / point.strength ** 2)
    assert spread.sigma_deg == pytest.approx(sigma * math.sqrt(30 / 29), rel=2e-3)
    assert spread.mean_deg == pytest.approx(math.degrees(0.002 * point.q / point.strength),
                                            rel=1e-12)
    assert spread.bound_deg == pytest.approx(spread.mean_deg + 3 * spread.sigma_deg, rel=1e-12)


def test_quadrature_spread_needs_samples():
    with pytest.raises(model.ModelError, match="no mismatch samples"):
        model.quadrature_spread(model.parse(parameters(), "test"), 0)
    short = samples(0.1)
    short["cap_q_f"] = short["cap_q_f"][:-1]
    with pytest.raises(model.ModelError, match="differ in number"):
        model.quadrature_spread(model.parse(parameters(mismatch=short), "test"), 0)


def test_mismatch_table_with_a_missing_key():
    broken = samples(0.1)
    del broken["cap_i_f"]
    with pytest.raises(model.ModelError, match="cap_i_f"):
        model.parse(parameters(mismatch=broken), "test")


# ------------------------------------------------------------------------------
# Phase noise
# ------------------------------------------------------------------------------

def test_quadrature_noise_known_answer():
    kt = model.BOLTZMANN * 300.0
    value = model.quadrature_noise(2.5e9, 1e6, 0.5e-12, 10.0, 1.0, 1.0, 2.0, 300.0 - model.KELVIN)
    expected = kt / 0.5e-12 * 2 * math.pi * 2.5e9 / 10.0 * 1.0 / (2 * math.pi * 1e6) ** 2 * 5.0
    assert value == pytest.approx(expected, rel=1e-12)


def test_quadrature_noise_falls_with_amplitude_squared():
    low = model.quadrature_noise(2.5e9, 1e6, 0.5e-12, 10.0, 1.0, 2.0, 2.0, 27.0)
    high = model.quadrature_noise(2.5e9, 1e6, 0.5e-12, 10.0, 1.0, 1.0, 2.0, 27.0)
    assert high / low == pytest.approx(4.0, rel=1e-12)


def test_control_noise_known_answer():
    # 1e8 Hz per unit of ln r and 1e-8 per root hertz give 1 Hz^2/Hz
    assert model.control_noise(1e8, 1e6, 1e-8) == pytest.approx(0.5e-12, rel=1e-12)


def test_figures_add_all_three_noise_terms():
    data = model.parse(parameters(ratio=2.0), "test")
    result = model.figures(data, 0)
    total = sum(10 ** (value / 10) for value in
                (result.pn_tank_dbc, result.pn_control_dbc, result.pn_common_dbc))
    assert result.pn_dbc == pytest.approx(10 * math.log10(total), abs=1e-9)
    assert result.df_dlnr > 0
    quiet = model.figures(model.parse(parameters(ratio=2.0, r_noise=1e-9), "test"), 0)
    assert result.pn_control_dbc - quiet.pn_control_dbc == pytest.approx(20 * math.log10(20),
                                                                        abs=1e-6)


def test_common_term_known_answer():
    # 2e7 Hz per unit of ln I and 1e-7 per root hertz give 4 Hz^2/Hz, 2e-12 / Hz at 1 MHz
    result = model.figures(model.parse(parameters(), "test"), 0)
    assert result.pn_common_dbc == pytest.approx(10 * math.log10(2e-12), abs=1e-9)
    louder = model.figures(model.parse(parameters(common_noise=2e-7), "test"), 0)
    assert louder.pn_common_dbc - result.pn_common_dbc == pytest.approx(20 * math.log10(2),
                                                                        abs=1e-9)
    assert louder.pn_tank_dbc == result.pn_tank_dbc
    assert louder.pn_control_dbc == result.pn_control_dbc


def test_common_sensitivity_of_flat_tables_is_nil():
    # the flat tables give a swing-free gm pair, so the amplitude follows the
    # currents and nothing else moves the frequency
    data = model.parse(parameters(ratio=2.0), "test")
    assert abs(model.common_sensitivity(data, 0)) < 1e-3 * model.sensitivity(data, 0)


def test_sensitivity_matches_the_winding_equation():
    data = model.parse(parameters(ratio=2.0), "test")
    up = model.winding_u(0.8, 2.0 * 1.01, 0.0, q0())[0]
    down = model.winding_u(0.8, 2.0 * 0.99, 0.0, q0())[0]
    expected = (up - down) / 0.02 * f0()
    assert model.sensitivity(data, 0) == pytest.approx(expected, rel=1e-3)


# ------------------------------------------------------------------------------
# Worst cases
# ------------------------------------------------------------------------------

def test_worst_error_either_order():
    model_f = {0: 2.30e9, 15: 2.60e9}
    assert model.worst_error(model_f, {0: 2.33e9, 15: 2.61e9}) == pytest.approx(
        (abs(2.30 / 2.33 - 1) * 100, 0))
    assert model.worst_error(model_f, {0: 2.31e9, 15: 2.65e9}) == pytest.approx(
        (abs(2.60 / 2.65 - 1) * 100, 15))
    assert model.worst_error({0: 2.40e9, 15: 2.60e9}, {0: 2.33e9, 15: 2.60e9})[1] == 0


def test_worst_error_needs_the_same_codes():
    with pytest.raises(model.ModelError):
        model.worst_error({0: 2.3e9}, {15: 2.6e9})


def test_worst_noise_either_order():
    assert model.worst_noise({0: -112.0, 15: -103.0}) == (-103.0, 15)
    assert model.worst_noise({0: -101.0, 15: -104.0}) == (-101.0, 0)


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "model_parameters.json"
    model.save(path, parameters(ratio=2.0))
    assert model.operating(model.load(path), 0).frequency == pytest.approx(
        solve(ratio=2.0).frequency, rel=1e-12)


def test_missing_parameter_file(tmp_path):
    with pytest.raises(model.ModelError, match="parameter file"):
        model.load(tmp_path / "none.json")


def test_garbled_parameter_file(tmp_path):
    path = tmp_path / "model_parameters.json"
    path.write_text('{"corner": "tt", "tank": [1, 2')
    with pytest.raises(model.ModelError, match="garbled"):
        model.load(path)


def test_parameter_file_with_a_missing_key(tmp_path):
    data = parameters()
    del data["tank"]["coupling"]
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps(data))
    with pytest.raises(model.ModelError, match="coupling"):
        model.load(path)


def test_parameter_file_with_a_short_table(tmp_path):
    data = parameters()
    data["pairs"]["codes"]["0"]["tune_re_s"] = [[1.0, 2.0]]
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps(data))
    with pytest.raises(model.ModelError, match="pair tables"):
        model.load(path)


def test_missing_code_fails():
    with pytest.raises(model.ModelError, match="code 5"):
        model.operating(model.parse(parameters(), "test"), 5)


def test_frequency_outside_the_tank_bench_fails():
    data = parameters()
    data["tank"]["frequency_hz"] = [1.0e9, 1.5e9, 2.0e9]
    with pytest.raises(model.ModelError, match="outside"):
        model.operating(model.parse(data, "test"), 0)
