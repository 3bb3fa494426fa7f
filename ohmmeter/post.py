"""Figures of the loop testbenches, from the waveforms that their decks write.

Each subcommand prints `name = number` lines for signoff and exits non-zero when a
figure cannot be made.
"""

import argparse
import os
import sys

import numpy as np

from . import periods
from .counts import CLOCK_HZ
from .waveform import WaveformError, column, crossings, read_wrdata


def supply_volts(arguments):
    value = arguments.vdd if arguments.vdd is not None else os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise WaveformError("no supply given (--vdd or SIGNOFF_VDD)")
    return float(value)


def run_file(name):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return os.path.join(folder, name)


def osc_edges(columns, vdd, direction=1):
    return crossings(column(columns, "time"), column(columns, "v(osc)"), vdd / 2, direction)


def select_edge(columns, vdd):
    edges = crossings(column(columns, "time"), column(columns, "v(sel)"), vdd / 2, 1)
    if len(edges) != 1:
        raise WaveformError(f"SEL rises {len(edges)} times, once expected")
    return edges[0]


def ratio(arguments):
    vdd = supply_volts(arguments)
    columns = read_wrdata(run_file(arguments.file))
    edges = osc_edges(columns, vdd)
    stop = column(columns, "time")[-1]
    select = select_edge(columns, vdd)
    sensor, reference = periods.channel_periods(edges, select, stop)
    error = periods.ratio_error_pct(sensor, reference, arguments.sensor, arguments.reference)
    odd = periods.odd_periods(edges, 0.0, select) + periods.odd_periods(edges, select, stop)
    print(f"sensor_period_ns = {sensor * 1e9:.4f}")
    print(f"reference_period_ns = {reference * 1e9:.4f}")
    print(f"ratio = {sensor / reference:.6f}")
    print(f"error_pct = {error:.4f}")
    print(f"odd_periods = {odd}")


def select_step(arguments):
    vdd = supply_volts(arguments)
    columns = read_wrdata(run_file(arguments.file))
    phase, shortest = periods.select_step(osc_edges(columns, vdd), select_edge(columns, vdd))
    print(f"select_phase = {phase:.4f}")
    print(f"shortest_interval_ns = {shortest * 1e9:.3f}")
    print(f"shortest_interval_clocks = {shortest * CLOCK_HZ:.3f}")


def intercept(arguments):
    vdd = supply_volts(arguments)
    if len(arguments.files) != len(arguments.resistances):
        raise WaveformError("one waveform file per resistance")
    found = []
    for name, resistance in zip(arguments.files, arguments.resistances):
        columns = read_wrdata(run_file(name))
        edges = osc_edges(columns, vdd)
        period = periods.whole_periods(edges, 0.0, column(columns, "time")[-1])
        found.append(period)
        print(f"period_{resistance / 1e3:g}k_ns = {period * 1e9:.4f}")
    slope, offset = periods.line_fit(arguments.resistances, found)
    fitted = slope * np.asarray(arguments.resistances) + offset
    worst = periods.worst_deviation_pct(found, fitted)
    print(f"slope_ns_per_kohm = {slope * 1e12:.5f}")
    print(f"linearity_pct = {worst:.4f}")
    print(f"intercept_ns = {offset * 1e9:.4f}")


def startup(arguments):
    vdd = supply_volts(arguments)
    for label, name in (("low", arguments.low), ("high", arguments.high)):
        columns = read_wrdata(run_file(name))
        time = column(columns, "time")
        enable = crossings(time, column(columns, "v(en)"), vdd / 2, 1)
        if len(enable) != 1:
            raise WaveformError(f"EN rises {len(enable)} times in {name}, once expected")
        both = np.sort(np.concatenate([osc_edges(columns, vdd, 1), osc_edges(columns, vdd, -1)]))
        edge, settled = periods.first_settled_edge(both[both > enable[0]])
        print(f"settled_period_{label}_ns = {settled * 1e9:.3f}")
        print(f"first_edge_{label}_us = {(edge - enable[0]) * 1e6:.4f}")


def supply(arguments):
    vdd = supply_volts(arguments)
    columns = read_wrdata(run_file(arguments.file))
    time = column(columns, "time")
    current = -column(columns, "i(vsupply)")
    edges = osc_edges(columns, vdd)
    start = periods.SETTLE_PERIODS
    stop = start + periods.COUNT_PERIODS
    if len(edges) <= stop:
        raise WaveformError(f"{len(edges)} edges, {stop + 1} needed")
    keep = (time >= edges[start]) & (time <= edges[stop])
    charge = np.trapezoid(np.interp(np.r_[edges[start], time[keep], edges[stop]], time, current),
                          np.r_[edges[start], time[keep], edges[stop]])
    print(f"idd_ua = {charge / (edges[stop] - edges[start]) * 1e6:.3f}")


def activity(arguments):
    vdd = supply_volts(arguments)
    if len(arguments.files) != len(arguments.labels):
        raise WaveformError("one label per waveform file")
    for name, label in zip(arguments.files, arguments.labels):
        columns = read_wrdata(run_file(name))
        time = column(columns, "time")
        current = -column(columns, "i(vsupply)")
        edges = osc_edges(columns, vdd)
        later = edges[edges > arguments.after]
        print(f"edges_{label} = {len(later)}")
        if len(later) >= 2:
            gaps = np.diff(later)
            print(f"shortest_period_{label}_ns = {gaps.min() * 1e9:.3f}")
            print(f"median_period_{label}_ns = {np.median(gaps) * 1e9:.3f}")
        keep = time > arguments.after
        if keep.sum() < 2:
            raise WaveformError(f"{name} ends before {arguments.after:g} s")
        charge = np.trapezoid(current[keep], time[keep])
        print(f"idd_{label}_ua = {charge / (time[keep][-1] - time[keep][0]) * 1e6:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ohmmeter.post")
    parser.add_argument("--vdd", type=float)
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("ratio")
    command.add_argument("--file", default="loop.dat")
    command.add_argument("--sensor", type=float, required=True)
    command.add_argument("--reference", type=float, default=100e3)
    command.set_defaults(action=ratio)

    command = commands.add_parser("select-step")
    command.add_argument("--file", default="sel_step.dat")
    command.set_defaults(action=select_step)

    command = commands.add_parser("intercept")
    command.add_argument("--files", nargs="+", required=True)
    command.add_argument("--resistances", nargs="+", type=float, required=True)
    command.set_defaults(action=intercept)

    command = commands.add_parser("startup")
    command.add_argument("--low", default="start_low.dat")
    command.add_argument("--high", default="start_high.dat")
    command.set_defaults(action=startup)

    command = commands.add_parser("supply")
    command.add_argument("--file", default="supply.dat")
    command.set_defaults(action=supply)

    command = commands.add_parser("activity")
    command.add_argument("--files", nargs="+", required=True)
    command.add_argument("--labels", nargs="+", required=True)
    command.add_argument("--after", type=float, default=5e-6)
    command.set_defaults(action=activity)

    arguments = parser.parse_args(argv)
    try:
        arguments.action(arguments)
    except WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
