import numpy as np
import pytest

from ohmmeter.reversal import Bench, block_figures, loop_parts, main, report
from ohmmeter.waveform import WaveformError

VDD = 1.8
R = 20e3
C = 10e-12
STEP = 0.05e-9
STOP = 2.76e-6
VCM = VDD / 2
HIGH = 0.75 * VDD
LOW = 0.25 * VDD
BENCH = Bench(VDD, R, 0.0, 0.0)


# SYNTHETIC WAVEFORMS

def block_columns(time, delay, weight=3.0, lead=0.0, turn=0.4e-9):
    """The deck's bench ramps into a comparator that trips delay after its level.

    VCM rides lead times the VO slope, and SUM stays on its bench source, so the comparator
    sees VO - weight (SUM - VCM).
    """
    lo, hi = 0.1 * VDD, 0.9 * VDD
    points = [(0, lo), (0.2, lo), (0.52, hi), (0.56, hi), (0.88, lo), (0.92, lo),
              (1.24, hi), (1.28, hi), (1.6, lo), (1.64, lo),
              (1.848, 0.62 * VDD), (2.136, 0.8 * VDD), (2.176, hi), (2.2, hi),
              (2.408, 0.38 * VDD), (2.696, 0.2 * VDD), (2.736, lo), (2.76, lo)]
    vo = np.interp(time, [p[0] * 1e-6 for p in points], [p[1] for p in points])
    vcm = VCM + lead * np.gradient(vo, time)
    summing = np.full_like(time, VCM)
    summing[time < 0.905e-6] += 10e-3
    summing[(time >= 0.905e-6) & (time < 1.625e-6)] -= 10e-3
    seen = vo - weight * (summing - vcm)
    switches = []
    state = 0
    for index in range(1, len(time)):
        threshold = HIGH if state == 0 else LOW
        before, after = seen[index - 1] - threshold, seen[index] - threshold
        if (state == 0 and before < 0 <= after) or (state == 1 and before > 0 >= after):
            moment = time[index - 1] + before / (before - after) * STEP
            if not switches or moment + delay > switches[-1]:
                switches.append(moment + delay)
                state = 1 - state

    def steps(moments):
        level = np.zeros_like(time)
        for number, moment in enumerate(moments):
            ramp = np.clip((time - moment) / STEP + 0.5, 0.0, 1.0)
            level += ramp if number % 2 == 0 else -ramp
        return level * VDD

    pol = steps(switches)
    pin = steps([moment + turn for moment in switches])
    return {"v(block_vo)": vo, "v(block_pol)": pol, "v(block_sum)": summing,
            "v(block_vcm)": vcm, "v(block_vh)": np.full_like(time, HIGH),
            "v(block_vl)": np.full_like(time, LOW), "v(block_drvs)": pin,
            "v(block_sw)": np.full_like(time, VCM)}


def loop_columns(time, delay_high, delay_low, turn=0.4e-9):
    """An ideal integrator whose comparator trips delay after each level, stepped exactly."""
    vo = np.empty_like(time)
    pol = np.empty_like(time)
    pin = np.empty_like(time)
    level, state, drive = 0.5 * VDD, 0, 0
    trip = reverse = None
    for index, instant in enumerate(time):
        pin[index] = drive * VDD
        vo[index] = level
        pol[index] = state * VDD
        stop = instant + STEP
        now = instant
        while True:
            ends = [moment for moment in (trip, reverse) if moment is not None and moment < stop]
            until = min(ends) if ends else stop
            slope = -(drive * VDD - VCM) / R / C
            after = level + slope * (until - now)
            if trip is None and reverse is None:
                for threshold, want, delay in ((HIGH, 0, delay_high), (LOW, 1, delay_low)):
                    crossed = (after - threshold) * (level - threshold) < 0
                    if state == want and crossed:
                        moment = now + (threshold - level) / slope
                        trip, reverse = moment + delay, moment + delay + turn
            level, now = after, until
            if trip is not None and now == trip:
                state, trip = 1 - state, None
            if reverse is not None and now == reverse:
                drive, reverse = 1 - drive, None
            if now >= stop:
                break
    return {"v(xchip.vo)": vo, "v(sum)": np.full_like(time, VCM), "v(drvs)": pin,
            "v(xchip.vcm)": np.full_like(time, VCM), "v(xchip.vh)": np.full_like(time, HIGH),
            "v(xchip.vl)": np.full_like(time, LOW), "v(xchip.pol)": pol, "v(osc)": pol}


def columns(delay_high=2e-9, delay_low=2e-9, block_delay=2e-9, lead=0.0):
    time = np.arange(0.0, STOP, STEP)
    return {"time": time, **block_columns(time, block_delay, lead=lead),
            **loop_columns(time, delay_high, delay_low)}


def figures(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


@pytest.fixture(scope="module")
def even():
    return figures(report(columns(), BENCH))


# KNOWN ANSWERS

def test_ideal_loop_excess_is_four_crossing_delays(even):
    assert even["ideal_period_ns"] == pytest.approx(2 * R * C * 1e9, rel=1e-3)
    assert even["capacitance_pf"] == pytest.approx(10.0, rel=1e-3)
    assert even["excess_ns"] == pytest.approx(4 * 2.4, abs=0.05)
    assert abs(even["residual_ns"]) < 0.05


def test_delays_land_in_trip_and_reversal(even):
    for name in ("high", "low"):
        assert even[f"trip_{name}_ns"] == pytest.approx(4.0, abs=0.05)
        assert even[f"pol_reversal_{name}_ns"] == pytest.approx(0.8, abs=0.05)
        assert abs(even[f"weight_{name}_ns"]) < 0.01
        assert abs(even[f"level_{name}_ns"]) < 0.05


def test_block_figures_of_a_plain_comparator(even):
    for name in ("high", "low"):
        assert even[f"block_delay_{name}_ns"] == pytest.approx(2.0, abs=0.05)
        assert even[f"weight_{name}"] == pytest.approx(3.0, rel=0.01)
        assert abs(even[f"hidden_{name}_ns"]) < 0.02


def test_ride_is_hidden_from_a_held_sum():
    time = np.arange(0.0, STOP, STEP)
    block = block_figures({"time": time, **block_columns(time, 2e-9, lead=0.5e-9)}, VDD)
    for name in ("high", "low"):
        assert block[f"{name}_delay"] == pytest.approx(2e-9, abs=0.05e-9)
        assert block[f"{name}_delay"] - block[f"{name}_held_delay"] == pytest.approx(
            1.5e-9, abs=0.05e-9)


def test_unequal_delays_in_both_orders():
    one = figures(report(columns(delay_high=1e-9, delay_low=3e-9), BENCH))
    other = figures(report(columns(delay_high=3e-9, delay_low=1e-9), BENCH))
    assert one["trip_high_ns"] == pytest.approx(2.0, abs=0.1)
    assert one["trip_low_ns"] == pytest.approx(6.0, abs=0.1)
    assert other["trip_high_ns"] == pytest.approx(6.0, abs=0.1)
    assert other["trip_low_ns"] == pytest.approx(2.0, abs=0.1)
    assert one["excess_ns"] == pytest.approx(other["excess_ns"], abs=0.1)


# BAD INPUT

def test_missing_column_fails():
    data = columns()
    del data["v(xchip.vcm)"]
    time = data["time"]
    block = block_figures(data, VDD)
    with pytest.raises(WaveformError):
        loop_parts(data, BENCH, block)
    assert len(time) > 0


def test_extra_block_edge_fails():
    data = columns()
    data["v(block_pol)"] = data["v(block_pol)"].copy()
    data["v(block_pol)"][(data["time"] > 2.74e-6) & (data["time"] < 2.75e-6)] = VDD
    with pytest.raises(WaveformError):
        block_figures(data, VDD)


def test_missing_file_fails(tmp_path):
    assert main(["--vdd", "1.8", "--file", str(tmp_path / "absent.dat")]) != 0


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "reversal.dat"
    path.write_text("time v(osc)\n0 0\n1e-9 nonsense\n")
    assert main(["--vdd", "1.8", "--file", str(path)]) != 0


def test_level_ride_is_taken_out_of_the_trip():
    data = columns()
    data["v(xchip.vh)"] = data["v(xchip.vh)"] + 1e-3
    ridden = figures(report(data, BENCH))
    even = figures(report(columns(), BENCH))
    # 1 mV over the ramp currents of VDD/2R in each direction
    scale = C * 2 * (2 * R / VDD) * 1e9
    assert ridden["level_ride_high_ns"] == pytest.approx(1e-3 * scale, rel=0.02)
    assert ridden["trip_high_ns"] == pytest.approx(even["trip_high_ns"] - 1e-3 * scale, abs=0.01)
    assert abs(ridden["level_ride_low_ns"]) < 1e-3
