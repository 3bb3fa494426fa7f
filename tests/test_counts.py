import pytest

from ohmmeter import counts, ntc
from ohmmeter.counts import ChannelCount, CountError


def test_period_from_counts():
    assert ChannelCount(400, 16000).period_s() == pytest.approx(1.25e-6, rel=1e-12)


def test_ratio_is_sensor_over_reference():
    sensor = ChannelCount(400, 16000)        # 1.25 us
    reference = ChannelCount(200, 16000)     # 2.5 us
    assert counts.ratio(sensor, reference) == pytest.approx(0.5, rel=1e-12)
    assert counts.ratio(reference, sensor) == pytest.approx(2.0, rel=1e-12)


def test_resistance_and_temperature_at_known_points():
    sensor = ChannelCount(300, 15000)
    reference = ChannelCount(250, 15000)
    assert counts.resistance_ohm(sensor, reference) == pytest.approx(100e3 * 250 / 300, rel=1e-12)
    at_25c = counts.resistance_ohm(ChannelCount(250, 16000), ChannelCount(250, 16000))
    assert ntc.ntc_celsius(at_25c) == pytest.approx(25.0, abs=1e-9)


def test_gate_counts_of_a_known_period():
    # 1.2 us from 0.3 us: edges at 0.3 + 1.2 k us, the last inside 500 us is k = 416 at 499.5 us
    result = counts.gate_counts(1.2e-6, 0.3e-6)
    assert result.periods == 416
    assert result.clocks == 15984 - 10


def test_gate_counts_quantization_is_one_clock():
    for first in (0.0, 0.11e-6, 0.47e-6, 0.9e-6):
        result = counts.gate_counts(0.95e-6, first)
        assert abs(result.clocks - result.periods * 0.95e-6 * counts.CLOCK_HZ) <= 1.0


def test_gate_counts_ratio_within_quantization():
    sensor = counts.gate_counts(1.2e-6, 0.25e-6)
    reference = counts.gate_counts(2.0e-6, 1.3e-6)
    assert counts.ratio(sensor, reference) == pytest.approx(0.6, rel=1e-4)
    assert counts.ratio(reference, sensor) == pytest.approx(1 / 0.6, rel=1e-4)


@pytest.mark.parametrize("periods, clocks", [
    (0, 16000),          # no whole period
    (400, 70000),        # beyond 16 bits
    (-1, 16000),
    (400, 399),          # shorter than a clock a period
    (400.5, 16000),      # garbled
    ("400", 16000),
    (None, 16000),
])
def test_bad_counts_fail(periods, clocks):
    with pytest.raises(CountError):
        ChannelCount(periods, clocks)


@pytest.mark.parametrize("period, first", [(0.0, 0.0), (-1e-6, 0.0), (1e-6, 1.5e-6), (1e-3, 0.6e-3)])
def test_bad_gate_input_fails(period, first):
    with pytest.raises(CountError):
        counts.gate_counts(period, first)


def test_command_line(capsys):
    assert counts.main(["416", "15974", "249", "15936"]) == 0
    out = capsys.readouterr().out
    assert "ratio                0.59998" in out


def test_command_line_rejects_empty_gate(capsys):
    assert counts.main(["0", "0", "249", "15936"]) == 1
