"""Oscillator periods and ratios from comparator edges."""

import numpy as np

from .waveform import WaveformError

SETTLE_PERIODS = 2
COUNT_PERIODS = 4


def whole_periods(edges, start, stop, settle=SETTLE_PERIODS, count=COUNT_PERIODS):
    """Mean period of count whole periods after settle periods, from edges in [start, stop)."""
    inside = edges[(edges >= start) & (edges < stop)]
    needed = settle + count + 1
    if len(inside) < needed:
        raise WaveformError(
            f"{len(inside)} edges between {start:.3e} s and {stop:.3e} s, {needed} needed")
    first = inside[settle]
    last = inside[settle + count]
    return (last - first) / count


def channel_periods(edges, select_edge, stop):
    """Sensor period before the select edge and reference period after it."""
    sensor = whole_periods(edges, 0.0, select_edge)
    reference = whole_periods(edges, select_edge, stop)
    return sensor, reference


def odd_periods(edges, start, stop, settle=SETTLE_PERIODS, tolerance=0.1):
    """Periods after settling in [start, stop) that stray from the median by more than tolerance.

    A spurious comparator edge splits a period in two, and a missed one joins two, so either
    shows here while the mean over whole periods can still look right.
    """
    inside = edges[(edges >= start) & (edges < stop)][settle:]
    if len(inside) < 3:
        raise WaveformError(f"{len(inside)} edges after settling, 3 needed to judge periods")
    periods = np.diff(inside)
    median = np.median(periods)
    return int(np.count_nonzero(np.abs(periods / median - 1.0) > tolerance))


def select_step(edges, select_edge, before=3):
    """Phase of the select edge in the sensor period, and the shortest interval after it.

    The counter restarts its short-period check at a change of SEL, so only intervals between
    edges after the select edge count.
    """
    edges = np.asarray(edges, dtype=float)
    earlier = edges[edges < select_edge]
    later = edges[edges > select_edge]
    if len(earlier) < before + 1:
        raise WaveformError(f"{len(earlier)} edges before SEL, {before + 1} needed for the phase")
    if len(later) < 2:
        raise WaveformError(f"{len(later)} edges after SEL, 2 needed for an interval")
    period = np.median(np.diff(earlier[-before - 1:]))
    phase = (select_edge - earlier[-1]) / period
    return phase, np.diff(later).min()


def ratio_error_pct(sensor_period, reference_period, sensor_ohm, reference_ohm):
    """Error of the period ratio against the resistor ratio, in percent of reading."""
    if sensor_period <= 0 or reference_period <= 0:
        raise WaveformError("a period is not positive")
    expected = sensor_ohm / reference_ohm
    return 100.0 * ((sensor_period / reference_period) / expected - 1.0)


def line_fit(resistance, period):
    """Least-squares slope (s/Ohm) and intercept (s) of period against resistance."""
    resistance = np.asarray(resistance, dtype=float)
    period = np.asarray(period, dtype=float)
    if len(resistance) != len(period) or len(resistance) < 3:
        raise WaveformError("the fit needs at least three resistor values, one period each")
    slope, intercept = np.polyfit(resistance, period, 1)
    return slope, intercept


def worst_deviation_pct(measured, fitted):
    """Largest deviation of measured from fitted, either sign, in percent of fitted."""
    deviation = np.asarray(measured, dtype=float) / np.asarray(fitted, dtype=float) - 1.0
    return 100.0 * np.max(np.abs(deviation))


def first_settled_edge(edges, tolerance=0.02, tail=3):
    """Earliest edge after which every period is within tolerance of the settled period.

    edges holds both directions in time order, so a period spans two edges. The settled
    period is the median of the last tail periods.
    """
    edges = np.asarray(edges, dtype=float)
    periods = edges[2:] - edges[:-2]
    if len(periods) < tail + 2:
        raise WaveformError(f"{len(edges)} edges are too few to judge settling")
    settled = np.median(periods[-tail:])
    bad = np.nonzero(np.abs(periods / settled - 1.0) > tolerance)[0]
    first = 0 if len(bad) == 0 else bad[-1] + 1
    if first >= len(periods) - tail:
        raise WaveformError("the oscillator never settles within the run")
    return edges[first], settled
