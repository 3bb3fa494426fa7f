import numpy as np
import pytest

from ohmmeter import periods, post
from ohmmeter.waveform import WaveformError, crossings, read_wrdata

VDD = 1.8


def square(edges_rising, time, duty=0.5, edge=5e-9):
    """A 0/VDD wave whose rising edges cross VDD/2 at edges_rising, with linear edges."""
    knots, levels = [time[0]], [0.0]
    for start, stop in zip(edges_rising[:-1], edges_rising[1:]):
        fall = start + duty * (stop - start)
        knots += [start - edge / 2, start + edge / 2, fall - edge / 2, fall + edge / 2]
        levels += [0.0, VDD, VDD, 0.0]
    return np.interp(time, knots, levels)


def write(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.12e")


def loop_file(path, sensor_period, reference_period, select=30e-6, stop=60e-6, step=1e-9):
    time = np.arange(0, stop, step)
    rising = np.r_[np.arange(1e-6, select, sensor_period), np.arange(select + 0.3e-6, stop, reference_period)]
    osc = square(np.r_[rising, stop], time, duty=0.3)
    sel = np.where(time >= select, VDD, 0.0)
    write(path, {"time": time, "v(osc)": osc, "v(sel)": sel})


def figures(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


def test_crossing_is_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 1.0, 0.0, 1.0])
    assert crossings(time, signal, 0.25, 1) == pytest.approx([0.25, 2.25])
    assert crossings(time, signal, 0.25, -1) == pytest.approx([1.75])


def test_ratio_known_answer(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    loop_file(tmp_path / "loop.dat", 0.404e-6, 2.0e-6)
    assert post.main(["--vdd", "1.8", "ratio", "--sensor", "20e3"]) == 0
    found = figures(capsys)
    assert found["sensor_period_ns"] == pytest.approx(404, abs=0.01)
    assert found["reference_period_ns"] == pytest.approx(2000, abs=0.01)
    assert found["error_pct"] == pytest.approx(1.0, abs=1e-3)


def test_ratio_sign_follows_channel_order(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    loop_file(tmp_path / "loop.dat", 0.396e-6, 2.0e-6)
    assert post.main(["--vdd", "1.8", "ratio", "--sensor", "20e3"]) == 0
    assert figures(capsys)["error_pct"] == pytest.approx(-1.0, abs=1e-3)
    loop_file(tmp_path / "loop.dat", 2.0e-6, 0.396e-6, select=40e-6, stop=50e-6)
    assert post.main(["--vdd", "1.8", "ratio", "--sensor", "500e3"]) == 0
    assert figures(capsys)["error_pct"] == pytest.approx(1.0101, abs=1e-3)


def test_settling_periods_are_skipped():
    edges = np.r_[0.0, 0.5, 1.5, np.arange(2.5, 10, 1.0)]
    assert periods.whole_periods(edges, 0.0, 100.0, settle=2, count=4) == pytest.approx(1.0)
    assert periods.whole_periods(edges, 0.0, 100.0, settle=0, count=2) == pytest.approx(0.75)


def test_odd_periods_count_a_spurious_and_a_missed_edge():
    clean = np.arange(0.0, 20.0, 1.0)
    assert periods.odd_periods(clean, 0.0, 100.0) == 0
    spurious = np.sort(np.r_[clean, 10.3])
    assert periods.odd_periods(spurious, 0.0, 100.0) == 2
    missed = np.delete(clean, 10)
    assert periods.odd_periods(missed, 0.0, 100.0) == 1
    assert periods.odd_periods(np.r_[0.0, 0.3, clean[1:]], 0.0, 100.0) == 0


def test_odd_periods_need_edges():
    with pytest.raises(WaveformError):
        periods.odd_periods(np.arange(4.0), 0.0, 100.0)


def test_ratio_reports_a_spurious_edge(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    path = tmp_path / "loop.dat"
    loop_file(path, 0.4e-6, 2.0e-6)
    assert post.main(["--vdd", "1.8", "ratio", "--sensor", "20e3"]) == 0
    assert figures(capsys)["odd_periods"] == 0
    time = np.arange(0, 60e-6, 1e-9)
    rising = np.r_[np.arange(1e-6, 30e-6, 0.4e-6), 20.1e-6, np.arange(30.3e-6, 60e-6, 2.0e-6)]
    osc = square(np.r_[np.sort(rising), 60e-6], time, duty=0.1)
    write(path, {"time": time, "v(osc)": osc, "v(sel)": np.where(time >= 30e-6, VDD, 0.0)})
    assert post.main(["--vdd", "1.8", "ratio", "--sensor", "20e3"]) == 0
    assert figures(capsys)["odd_periods"] == 2


def test_too_few_edges_fail():
    with pytest.raises(WaveformError):
        periods.whole_periods(np.arange(6.0), 0.0, 100.0)


def test_intercept_known_answer(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    names = []
    resistances = [20e3, 50e3, 100e3, 200e3]
    for resistance in resistances:
        period = 2 * resistance * 10e-12 + 5e-9
        time = np.arange(0, 12 * period, period / 400)
        names.append(f"p{resistance:g}.dat")
        write(tmp_path / names[-1], {"time": time, "v(osc)": square(np.arange(0, 13 * period, period), time)})
    arguments = ["--vdd", "1.8", "intercept", "--files", *names, "--resistances", *map(str, resistances)]
    assert post.main(arguments) == 0
    found = figures(capsys)
    assert found["intercept_ns"] == pytest.approx(5.0, abs=0.01)
    assert found["slope_ns_per_kohm"] == pytest.approx(20.0, rel=1e-3)


@pytest.mark.parametrize("measured", [[1.01, 1.0, 0.98], [0.98, 1.0, 1.01]])
def test_worst_deviation_in_either_order(measured):
    assert periods.worst_deviation_pct(measured, [1.0, 1.0, 1.0]) == pytest.approx(2.0)


def test_first_settled_edge_skips_a_spurious_early_edge():
    edges = [0.3, 1.0, 5.0, 7.0, 9.0, 11.0, 13.0, 15.0, 17.0, 19.0]
    edge, settled = periods.first_settled_edge(edges)
    assert settled == pytest.approx(4.0)
    assert edge == pytest.approx(5.0)


def test_first_settled_edge_needs_a_settled_tail():
    with pytest.raises(WaveformError):
        periods.first_settled_edge([0.0, 1.0, 3.0, 6.0, 10.0, 15.0, 21.0, 28.0])


def test_startup_reports_both_rails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    time = np.arange(0, 40e-6, 2e-9)
    en = np.where(time > 1e-6, VDD, 0.0)
    for name, first in (("start_low.dat", 4e-6), ("start_high.dat", 7e-6)):
        osc = square(np.arange(first, 41e-6, 4e-6), time)
        write(tmp_path / name, {"time": time, "v(osc)": osc, "v(en)": en})
    assert post.main(["--vdd", "1.8", "startup"]) == 0
    found = figures(capsys)
    assert found["first_edge_low_us"] == pytest.approx(3.0, abs=0.01)
    assert found["first_edge_high_us"] == pytest.approx(6.0, abs=0.01)


def test_supply_current_known_answer(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    time = np.arange(0, 10e-6, 1e-9)
    osc = square(np.arange(0.5e-6, 11e-6, 0.4e-6), time)
    current = np.where(osc > VDD / 2, -300e-6, -100e-6)
    write(tmp_path / "supply.dat", {"time": time, "v(osc)": osc, "i(vsupply)": current})
    assert post.main(["--vdd", "1.8", "supply"]) == 0
    assert figures(capsys)["idd_ua"] == pytest.approx(200.0, rel=2e-3)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["--vdd", "1.8", "ratio", "--sensor", "20e3"]) == 1


def test_garbled_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "loop.dat").write_text("time v(osc) v(sel)\n0 0 0\n1e-9 0.9 x\n")
    assert post.main(["--vdd", "1.8", "ratio", "--sensor", "20e3"]) == 1
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "loop.dat")


def test_missing_supply_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    loop_file(tmp_path / "loop.dat", 0.4e-6, 2.0e-6)
    assert post.main(["ratio", "--sensor", "20e3"]) == 1


def test_ntc_reads_25c_at_its_nominal_value():
    from ohmmeter import ntc
    assert ntc.ntc_celsius(100e3) == pytest.approx(25.0)
    assert ntc.ntc_celsius(50e3) > 25.0 > ntc.ntc_celsius(200e3)
    assert ntc.sensor_ohm(0.6) == pytest.approx(60e3)


def test_activity_counts_edges_and_current(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    time = np.arange(0, 20e-6, 1e-9)
    osc = square(np.arange(0.1e-6, 21e-6, 0.5e-6), time)
    write(tmp_path / "a.dat", {"time": time, "v(osc)": osc, "i(vsupply)": np.full_like(time, -1e-3)})
    assert post.main(["--vdd", "1.8", "activity", "--files", "a.dat", "--labels", "short", "--after", "5e-6"]) == 0
    found = figures(capsys)
    assert found["edges_short"] == 30
    assert found["median_period_short_ns"] == pytest.approx(500, abs=0.1)
    assert found["idd_short_ua"] == pytest.approx(1000, rel=1e-3)


def select_file(path, after, select=2.95e-6, stop=9e-6):
    time = np.arange(0, stop, 1e-9)
    rising = np.r_[np.arange(0.25e-6, select, 0.4e-6), after]
    write(path, {"time": time, "v(osc)": square(np.r_[rising, stop], time, duty=0.1),
                 "v(sel)": np.where(time >= select, VDD, 0.0)})


@pytest.mark.parametrize("after, shortest", [
    ([3.06e-6, 3.12e-6, 5.1e-6, 7.1e-6], 60e-9),
    ([3.5e-6, 5.5e-6, 5.6e-6, 7.6e-6], 100e-9),
    ([4.0e-6, 6.0e-6, 8.0e-6], 2e-6),
])
def test_select_step_known_answer(tmp_path, monkeypatch, capsys, after, shortest):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    select_file(tmp_path / "sel_step.dat", after)
    assert post.main(["--vdd", "1.8", "select-step"]) == 0
    found = figures(capsys)
    assert found["select_phase"] == pytest.approx(0.75, abs=3e-3)
    assert found["shortest_interval_ns"] == pytest.approx(shortest * 1e9, abs=0.01)
    assert found["shortest_interval_clocks"] == pytest.approx(shortest * 32e6, abs=1e-3)


def test_select_step_ignores_the_interval_across_sel():
    edges = np.r_[np.arange(0.0, 4.0, 1.0), 3.2, 5.2, 7.2]
    phase, shortest = periods.select_step(np.sort(edges), 3.1)
    assert phase == pytest.approx(0.1)
    assert shortest == pytest.approx(2.0)


def test_select_step_needs_two_edges_after_sel(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    select_file(tmp_path / "sel_step.dat", [4.0e-6])
    assert post.main(["--vdd", "1.8", "select-step"]) == 1
