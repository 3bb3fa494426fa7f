import dataclasses
import math

import pytest

from ohmmeter.model import (ModelError, Parameters, conversion_range, crossing_jitter_s,
                            intercept_s, main, period_s, period_terms_s, printed_values,
                            ratio_error_pct, ratio_noise_pct, read_parameters,
                            loop_ride_v, simulation_faults, tap_time_s,
                            two_point_intercept_s,
                            write_parameters)

VDD = 1.8
C = 10e-12


def ideal(**changes):
    values = dict(capacitance_f=C, switch_high_ohm=0.0, switch_low_ohm=0.0, vdd_v=VDD,
                  vcm_v=VDD / 2, high_v=0.75 * VDD, low_v=0.25 * VDD, delay_high_s=0.0,
                  delay_low_s=0.0, weight_high=0.0, weight_low=0.0, unity_rad_s=math.inf,
                  beta=1.0, shunt_f=0.0, lead_high_s=0.0,
                  lead_low_s=0.0, tap_time_high_s=0.0, tap_time_low_s=0.0)
    values.update(changes)
    return Parameters(**values)


# PERIOD

def test_ideal_period_is_2rc():
    for resistance in (20e3, 100e3, 200e3):
        assert period_s(resistance, ideal()) == pytest.approx(2 * resistance * C, rel=1e-12)


def test_delay_adds_four_td():
    td = 2e-9
    shifted = period_s(50e3, ideal(delay_high_s=td, delay_low_s=td))
    assert shifted - period_s(50e3, ideal()) == pytest.approx(4 * td, rel=1e-9)


def test_unequal_delays_in_both_orders():
    one = period_s(50e3, ideal(delay_high_s=1e-9, delay_low_s=3e-9))
    other = period_s(50e3, ideal(delay_high_s=3e-9, delay_low_s=1e-9))
    assert one - period_s(50e3, ideal()) == pytest.approx(8e-9, rel=1e-9)
    assert other == pytest.approx(one, rel=1e-12)


def test_unequal_delays_weigh_by_slopes():
    # VCM above mid-supply makes the rising ramp the faster one, so the VL crossing, entered
    # on the slow falling ramp, counts more
    skewed = dict(vcm_v=1.0)
    base = period_s(50e3, ideal(**skewed))
    high = period_s(50e3, ideal(delay_high_s=1e-9, **skewed)) - base
    low = period_s(50e3, ideal(delay_low_s=1e-9, **skewed)) - base
    rising, falling = 1.0, 0.8
    assert high == pytest.approx(1e-9 * (1 + rising / falling), rel=1e-9)
    assert low == pytest.approx(1e-9 * (1 + falling / rising), rel=1e-9)
    assert low < high


def test_capacitance_scales_period():
    assert period_s(50e3, ideal(capacitance_f=2 * C)) == pytest.approx(
        2 * period_s(50e3, ideal()), rel=1e-12)


def test_switch_adds_2_rsw_c():
    extra = period_s(50e3, ideal(switch_high_ohm=25, switch_low_ohm=25)) - period_s(50e3, ideal())
    assert extra == pytest.approx(2 * 25 * C, rel=1e-9)


def test_shunt_takes_4_r_cr():
    short = period_s(50e3, ideal()) - period_s(50e3, ideal(shunt_f=0.1e-12))
    assert short == pytest.approx(4 * 50e3 * 0.1e-12, rel=1e-9)


def test_opamp_term_and_sign_of_weight():
    wu = 2 * math.pi * 60e6
    beta = 0.68
    plain = period_s(50e3, ideal(unity_rad_s=wu, beta=beta)) - period_s(50e3, ideal())
    assert plain == pytest.approx((2 + 4 / beta) / wu, rel=1e-9)
    weighted = ideal(unity_rad_s=wu, beta=beta, weight_high=3.0, weight_low=3.0)
    extra = period_s(50e3, weighted) - period_s(50e3, ideal())
    assert extra == pytest.approx((2 + 4 / beta - 12) / wu, rel=1e-9)
    assert extra < 0


def test_weight_cancels_opamp_at_half_plus_inverse_beta():
    beta = 0.68
    g = 0.5 + 1 / beta
    cancelled = ideal(unity_rad_s=3e8, beta=beta, weight_high=g, weight_low=g)
    assert period_s(50e3, cancelled) == pytest.approx(period_s(50e3, ideal()), rel=1e-12)


def test_terms_add_up_and_intercept_is_fixed():
    p = ideal(switch_high_ohm=20, switch_low_ohm=20, delay_high_s=2e-9, delay_low_s=2e-9,
              shunt_f=0.1e-12)
    terms = period_terms_s(50e3, p)
    assert sum(terms.values()) == pytest.approx(period_s(50e3, p), rel=1e-12)
    assert intercept_s(p) == pytest.approx(8e-9 + 2 * 20 * C - 4 * 20 * 0.1e-12, rel=1e-9)
    slope = (period_s(200e3, p) - period_s(20e3, p)) / 180e3
    assert period_s(20e3, p) - slope * 20e3 == pytest.approx(intercept_s(p), rel=1e-6)


def test_tap_ride_shortens_the_period():
    # a settled ride of 1 mV at each trip, over 45 uA into 10 pF both ways, takes
    # 2 x 1 mV x 2 / 4.5 V/us = 0.89 ns off the period at 20 kOhm
    p = ideal(lead_high_s=1e-3 / 4.5e6, lead_low_s=1e-3 / 4.5e6)
    terms = period_terms_s(20e3, p)
    assert terms["tap"] == pytest.approx(-4 * 1e-3 / 4.5e6, rel=0.01)
    assert period_s(20e3, p) - period_s(20e3, ideal()) == pytest.approx(terms["tap"], rel=1e-9)


def test_tap_ride_of_a_slow_tap_is_smaller():
    settled = loop_ride_v(1e-9, 0.0, 4.5e6, 200e-9)
    assert settled == pytest.approx(4.5e-3, rel=1e-9)
    assert loop_ride_v(1e-9, 100e-9, 4.5e6, 200e-9) == pytest.approx(
        4.5e-3 * math.tanh(1.0), rel=1e-9)
    assert tap_time_s(1e-9, 4.5e-3 * math.tanh(1.0), 4.5e6, 200e-9) == pytest.approx(
        100e-9, rel=1e-6)
    with pytest.raises(ModelError):
        tap_time_s(1e-9, -1e-3, 4.5e6, 200e-9)


def test_two_point_intercept():
    # 2 R C plus 3 ns, fitted through 20 and 50 kOhm in both orders
    points = [(r, 2 * r * C + 3e-9) for r in (20e3, 50e3)]
    assert two_point_intercept_s(*zip(*points)) == pytest.approx(3e-9, rel=1e-6)
    assert two_point_intercept_s(*zip(*points[::-1])) == pytest.approx(3e-9, rel=1e-6)
    with pytest.raises(ModelError):
        two_point_intercept_s((20e3, 20e3), (1e-7, 2e-7))


def test_bad_resistance_raises():
    with pytest.raises(ModelError):
        period_s(0.0, ideal())


# RATIO

def test_ratio_error_from_intercept():
    p = ideal(delay_high_s=1e-9, delay_low_s=1e-9)
    expected = 100 * ((0.4e-6 + 4e-9) / (2e-6 + 4e-9) / 0.2 - 1)
    assert ratio_error_pct(20e3, p) == pytest.approx(expected, rel=1e-9)
    assert ratio_error_pct(20e3, p) > 0
    assert ratio_error_pct(200e3, p) < 0
    assert ratio_error_pct(100e3, p) == pytest.approx(0.0, abs=1e-12)


def test_range_covers_20_to_200k():
    resistances, errors = conversion_range(ideal(delay_high_s=1e-9, delay_low_s=1e-9))
    assert resistances[0] == 20e3
    assert resistances[-1] == pytest.approx(200e3)
    assert len(resistances) == 1801
    assert errors[0] == pytest.approx(ratio_error_pct(20e3, ideal(delay_high_s=1e-9,
                                                                   delay_low_s=1e-9)))


# JITTER

def test_crossing_jitter_of_symmetric_ramps():
    slope = VDD / (2 * 50e3 * C)
    assert crossing_jitter_s(50e3, ideal(), 1e-3) == pytest.approx(2e-3 / slope, rel=1e-9)


def test_ratio_noise_quantization_alone():
    quiet = ratio_noise_pct(ideal(), 0.0, 0.0, lambda resistance: 0.0)
    assert quiet == pytest.approx(100 * math.sqrt(4 / 12) / 32e6 / 0.5e-3, rel=1e-9)


def test_ratio_noise_grows_with_crossing_noise():
    quiet = ratio_noise_pct(ideal(), 0.0, 0.0, lambda resistance: 0.0)
    high = ratio_noise_pct(ideal(), 1e-3, 0.0, lambda resistance: 0.0)
    low = ratio_noise_pct(ideal(), 0.0, 1e-3, lambda resistance: 0.0)
    both = ratio_noise_pct(ideal(), 2e-3, 2e-3, lambda resistance: 0.0)
    assert quiet < low < high
    assert both > 2 * low


# PARAMETER FILES

def test_parameters_round_trip(tmp_path):
    p = ideal(unity_rad_s=3.7e8, beta=0.68, weight_high=2.9, weight_low=3.3)
    path = tmp_path / "parameters.toml"
    write_parameters(p, path)
    assert read_parameters(path) == p


def test_missing_file_raises(tmp_path):
    with pytest.raises(ModelError):
        read_parameters(tmp_path / "absent.toml")


def test_garbled_file_raises(tmp_path):
    path = tmp_path / "parameters.toml"
    path.write_text("[parameters]\ncapacitance_f = = 1e-11\n")
    with pytest.raises(ModelError):
        read_parameters(path)


def test_missing_parameter_raises(tmp_path):
    p = ideal(unity_rad_s=3e8)
    path = tmp_path / "parameters.toml"
    write_parameters(p, path)
    text = "\n".join(line for line in path.read_text().splitlines()
                     if not line.startswith("delay_low_s"))
    path.write_text(text)
    with pytest.raises(ModelError):
        read_parameters(path)


def test_text_value_raises(tmp_path):
    p = ideal(unity_rad_s=3e8)
    path = tmp_path / "parameters.toml"
    write_parameters(p, path)
    path.write_text(path.read_text().replace("beta = 1.0", 'beta = "1.0"'))
    with pytest.raises(ModelError):
        read_parameters(path)


def test_inverted_window_raises():
    with pytest.raises(ModelError):
        ideal(high_v=0.4, low_v=1.3)


def test_range_command(tmp_path, capsys):
    path = tmp_path / "parameters.toml"
    write_parameters(ideal(delay_high_s=5e-9, delay_low_s=5e-9), path)
    assert main(["range", "--parameters", str(path)]) == 0
    values = printed_values(capsys.readouterr().out)
    assert values["points"] == 1801
    assert values["misses"] > 0
    assert values["worst_error_pct"] == pytest.approx(
        ratio_error_pct(20e3, ideal(delay_high_s=5e-9, delay_low_s=5e-9)), abs=1e-4)


def test_range_command_fails_on_garbled_file(tmp_path):
    path = tmp_path / "parameters.toml"
    path.write_text("not toml at all [")
    assert main(["range", "--parameters", str(path)]) != 0


# SIMULATION LOGS

def test_clean_log_has_no_faults():
    log = "Doing analysis at TEMP = 27.000000\nhigh_v = 1.3426\nmeasure_failures = 0\n"
    assert simulation_faults(log, 0) == []
    assert simulation_faults("Warning: Dynamic gmin stepping failed\n" + log, 0) == []
    assert printed_values(log) == {"high_v": 1.3426, "measure_failures": 0.0}


def test_failed_logs_are_faults():
    assert simulation_faults("Error: no such vector v(x)\n", 0)
    assert simulation_faults("doAnalyses: TRAN:  Timestep too small\n", 0)
    assert simulation_faults("meas tran cross failed!\n", 0)
    assert simulation_faults("", 1)


def test_bench_without_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
                 "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert main(["bench"]) != 0


