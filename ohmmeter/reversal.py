"""Parts of the loop's period at its two reversals, from the reversal testbench's waveforms.

Each crossing is taken from the middle of one ramp to the middle of the next, where VO crosses
SUM. Over that stretch the charge on C is the resistor's and shunt's current less what the
rest of SUM takes, so the stretch's time is its ideal C u0 (1/i_in + 1/i_out) plus the parts
below, each in ns of period. Only the chip's own load on SUM is not seen directly: it is what
the SUM node's charge balance leaves once C, the resistor, its shunt and the bench pin are
counted, and it is printed as a capacitance as well.
"""

import argparse
import dataclasses
import sys

import numpy as np

from .post import osc_edges, run_file, supply_volts
from .waveform import WaveformError, column, crossings, read_wrdata

BLOCK_EDGES = ("plus", "minus", "slow")   # order of the bench ramps in the deck
SLOPE_WINDOW_S = 20e-9


@dataclasses.dataclass(frozen=True)
class Bench:
    vdd_v: float
    resistance_ohm: float
    shunt_f: float
    pin_f: float               # bench capacitance on the SUM pin


def integral(time, signal, start, stop):
    """Trapezoid integral of signal from start to stop, with interpolated ends."""
    if stop < start:
        raise WaveformError("an interval ends before it starts")
    inside = (time > start) & (time < stop)
    points = np.r_[start, time[inside], stop]
    return np.trapezoid(np.interp(points, time, signal), points)


def at(time, signal, instant):
    return float(np.interp(instant, time, signal))


def first_after(edges, instant, before=np.inf):
    later = edges[(edges > instant) & (edges < before)]
    if len(later) == 0:
        raise WaveformError(f"no edge between {instant:.4e} s and {before:.4e} s")
    return later[0]


def slope_before(time, signal, instant, window=SLOPE_WINDOW_S):
    return abs(at(time, signal, instant) - at(time, signal, instant - window)) / window


# COMPARATOR ON BENCH RAMPS

def block_figures(columns, vdd):
    """Static levels, g and delays of the comparator on its bench ramps.

    The trips are read at POL's edge. The static level and the delay to POL come from a line
    through the fast and the slow ramp, first with SUM referred to the comparator's own VCM, as
    the loop's op-amp holds it, then with SUM referred to the ladder's resting VCM, as a deck
    with SUM on a bench source reads it.
    """
    time = column(columns, "time")
    vo = column(columns, "v(block_vo)")
    pol = column(columns, "v(block_pol)")
    error = column(columns, "v(block_sum)") - column(columns, "v(block_vcm)")
    rest = column(columns, "v(block_vcm)")[0]
    reversal = column(columns, "v(block_drvs)") - column(columns, "v(block_sw)")

    figures = {"vcm0": rest, "high0": column(columns, "v(block_vh)")[0],
               "low0": column(columns, "v(block_vl)")[0]}
    for name, direction in (("high", 1), ("low", -1)):
        edges = crossings(time, pol, vdd / 2, direction)
        if len(edges) != len(BLOCK_EDGES):
            raise WaveformError(f"the bench comparator trips {len(edges)} times at {name}, "
                                f"{len(BLOCK_EDGES)} expected")
        trips = {}
        for label, edge in zip(BLOCK_EDGES, edges):
            turn = first_after(crossings(time, reversal, 0.0, direction), edge, edge + 20e-9)
            trips[label] = {"vo": at(time, vo, edge), "error": at(time, error, edge),
                            "slope": slope_before(time, vo, edge), "reversal": turn - edge,
                            "held": at(time, column(columns, "v(block_sum)"), edge) - rest}
        plus, minus, slow = trips["plus"], trips["minus"], trips["slow"]
        if abs(plus["error"] - minus["error"]) < 1e-3:
            raise WaveformError(f"SUM did not step between the weight ramps at {name}")
        weight = (plus["vo"] - minus["vo"]) / (plus["error"] - minus["error"])
        fast_slope = 0.5 * (plus["slope"] + minus["slope"])
        if fast_slope < 2 * slow["slope"]:
            raise WaveformError(f"the fast and slow ramps at {name} are too alike")

        # The fast trip is the mean of the two weight ramps, each referred back to its own SUM.
        def line(key):
            seen = {label: trips[label]["vo"] - weight * trips[label][key] for label in BLOCK_EDGES}
            fast = 0.5 * (seen["plus"] + seen["minus"])
            delay = direction * (fast - seen["slow"]) / (fast_slope - slow["slope"])
            return seen["slow"] - direction * slow["slope"] * delay, delay

        level, delay = line("error")
        _, held_delay = line("held")
        figures.update({f"{name}_level": level, f"{name}_weight": weight,
                        f"{name}_delay": delay, f"{name}_held_delay": held_delay,
                        f"{name}_reversal": 0.5 * (plus["reversal"] + minus["reversal"]),
                        f"{name}_ride": 0.5 * (plus["held"] - plus["error"]
                                               + minus["held"] - minus["error"])})
    return figures


# LOOP

@dataclasses.dataclass(frozen=True)
class Side:
    sign: int                  # +1 while the pin drives from VDD (VO falls), -1 from VSS
    rail: float
    current: float             # ideal resistor current


def loop_parts(columns, bench, block):
    """Parts of the last whole period by crossing, in seconds of period, and its stretches."""
    vdd, resistance = bench.vdd_v, bench.resistance_ohm
    time = column(columns, "time")
    vo = column(columns, "v(xchip.vo)")
    summing = column(columns, "v(sum)")
    pin = column(columns, "v(drvs)")
    vcm = column(columns, "v(xchip.vcm)")
    pol = column(columns, "v(xchip.pol)")
    across = vo - summing
    vcm0 = block["vcm0"]

    middles_up = crossings(time, across, 0.0, 1)
    middles_down = crossings(time, across, 0.0, -1)
    if len(middles_up) < 2:
        raise WaveformError("fewer than two rising ramps in the loop")
    end, start = middles_up[-1], middles_up[-2]
    middle = first_after(middles_down, start, end)

    rising = Side(-1, 0.0, vcm0 / resistance)
    falling = Side(1, vdd, (vdd - vcm0) / resistance)
    current = (pin - summing) / resistance

    capacitance = []
    for first, last, side in ((start, middle, rising), (middle, end, falling)):
        window = (time > first) & (time < first + 0.4 * (last - first))
        if window.sum() < 5:
            raise WaveformError("too few samples in the middle of a ramp")
        slope = np.polyfit(time[window], across[window], 1)[0]
        capacitance.append(-np.mean(current[window]) / slope)
    capacitance = float(np.mean(capacitance))

    def deficit(first, last, side, weight):
        drop = side.sign * (side.rail - pin)
        error = summing - vcm
        shunt = bench.shunt_f * (at(time, pin - summing, last) - at(time, pin - summing, first))
        load = (integral(time, current, first, last) + shunt
                + capacitance * (at(time, across, last) - at(time, across, first)))
        bench_pin = bench.pin_f * (at(time, summing, last) - at(time, summing, first))
        return {"drop": weight * integral(time, drop, first, last) / resistance,
                "error": weight * side.sign * integral(time, error, first, last) / resistance,
                "ride": weight * side.sign * integral(time, vcm - vcm0, first, last) / resistance,
                "shunt": -weight * side.sign * shunt,
                "pin": weight * side.sign * bench_pin,
                "load": weight * side.sign * (load - bench_pin)}

    parts = {}
    stretches = 0.0
    for name, first, last, incoming, outgoing, direction in (
            ("high", start, middle, rising, falling, 1),
            ("low", middle, end, falling, rising, -1)):
        edge = first_after(crossings(time, pol, vdd / 2, direction), first, last)
        turn = first_after(crossings(time, pin - summing, 0.0, direction), edge, last)
        scale = capacitance * (1 / incoming.current + 1 / outgoing.current)
        rest_level = block[f"{name}0"]
        level = block[f"{name}_level"]
        weight = block[f"{name}_weight"]
        error = at(time, summing - vcm, edge)
        level_node = column(columns, "v(xchip.vh)" if name == "high" else "v(xchip.vl)")
        own_ride = at(time, level_node, edge) - rest_level
        ideal = direction * (rest_level - vcm0) * scale

        before = deficit(first, edge, incoming, 1 / incoming.current)
        between = deficit(edge, turn, incoming, -1 / outgoing.current)
        after = deficit(turn, last, outgoing, 1 / outgoing.current)
        steady_error = at(time, summing - vcm, last)
        steady_drop = outgoing.sign * (outgoing.rail - at(time, pin, last))
        recovery = (outgoing.sign * (integral(time, summing - vcm, turn, last)
                                     - steady_error * (last - turn))
                    / resistance / outgoing.current)
        edge_drop = ((integral(time, outgoing.sign * (outgoing.rail - pin), turn, last)
                      - steady_drop * (last - turn)) / resistance / outgoing.current)

        crossing = {
            "level": direction * (level - rest_level) * scale,
            "weight": direction * weight * error * scale,
            "trip": direction * (at(time, vo, edge) - level - weight * error - own_ride) * scale,
            "level_ride": direction * own_ride * scale,
            "error_at_pol": -direction * error * scale,
            "vcm_at_pol": -direction * (at(time, vcm, edge) - vcm0) * scale,
            "pol_reversal": (turn - edge) * (1 + incoming.current / outgoing.current),
            "switch": before["drop"] + between["drop"] + after["drop"] - edge_drop,
            "drive_edge": edge_drop,
            "opamp": before["error"] + between["error"] + after["error"] - recovery,
            "recovery": recovery,
            "vcm_ride": before["ride"] + between["ride"] + after["ride"],
            "shunt": before["shunt"] + between["shunt"] + after["shunt"],
            "sum_pin": before["pin"] + between["pin"] + after["pin"],
            "sum_load": before["load"] + between["load"] + after["load"],
        }
        parts[name] = crossing
        stretches += (last - first) - ideal

        # figures in plain ns at the crossing, for comparison with the block
        crossing_count = 1 + incoming.current / outgoing.current
        parts[name + "_info"] = {
            "trip_delay": crossing["trip"] / crossing_count,
            "level_ride_delay": crossing["level_ride"] / crossing_count,
            "reversal_delay": turn - edge,
            "block_delay": block[f"{name}_delay"],
            "held_delay": block[f"{name}_held_delay"],
            "crossing_count": crossing_count,
            "vh_at_pol": at(time, column(columns, "v(xchip.vh)"), edge) - block["high0"],
            "vl_at_pol": at(time, column(columns, "v(xchip.vl)"), edge) - block["low0"],
            "vcm_at_pol": at(time, vcm, edge) - vcm0,
            "error": error,
            "sum_step": at(time, summing, last) - at(time, summing, first),
        }
        if abs(parts[name + "_info"]["sum_step"]) > 1e-4:
            parts[name + "_info"]["sum_load_f"] = (crossing["sum_load"] * outgoing.current
                                                   / parts[name + "_info"]["sum_step"])
    ideal_period = capacitance * (block["high0"] - block["low0"]) * (
        1 / rising.current + 1 / falling.current)
    return parts, capacitance, ideal_period, stretches


def osc_period(columns, vdd, settle_fraction=0.45, least=2):
    edges = osc_edges(columns, vdd)
    edges = edges[edges > settle_fraction * column(columns, "time")[-1]]
    if len(edges) < least + 1:
        raise WaveformError(f"{len(edges)} settled OSC edges, {least + 1} needed")
    return (edges[-1] - edges[0]) / (len(edges) - 1)


def report(columns, bench):
    """Lines of `name = number`, every time in ns of period unless named _delay."""
    block = block_figures(columns, bench.vdd_v)
    parts, capacitance, ideal_period, _ = loop_parts(columns, bench, block)
    period = osc_period(columns, bench.vdd_v)
    lines = [f"period_ns = {period * 1e9:.4f}",
             f"ideal_period_ns = {ideal_period * 1e9:.4f}",
             f"capacitance_pf = {capacitance * 1e12:.5f}"]
    total = 0.0
    for name in ("high", "low"):
        for part, value in parts[name].items():
            lines.append(f"{part}_{name}_ns = {value * 1e9:.4f}")
            total += value
        info = parts[name + "_info"]
        lines += [f"trip_delay_{name}_ns = {info['trip_delay'] * 1e9:.4f}",
                  f"level_ride_delay_{name}_ns = {info['level_ride_delay'] * 1e9:.4f}",
                  f"reversal_delay_{name}_ns = {info['reversal_delay'] * 1e9:.4f}",
                  f"block_delay_{name}_ns = {info['block_delay'] * 1e9:.4f}",
                  f"held_delay_{name}_ns = {info['held_delay'] * 1e9:.4f}",
                  f"hidden_{name}_ns = {(info['block_delay'] - info['held_delay']) * 1e9:.4f}",
                  f"block_pol_reversal_{name}_ns = {block[name + '_reversal'] * 1e9:.4f}",
                  f"block_ride_{name}_mv = {block[name + '_ride'] * 1e3:.4f}",
                  f"vh_at_pol_{name}_mv = {info['vh_at_pol'] * 1e3:.4f}",
                  f"vl_at_pol_{name}_mv = {info['vl_at_pol'] * 1e3:.4f}",
                  f"vcm_at_pol_{name}_mv = {info['vcm_at_pol'] * 1e3:.4f}",
                  f"error_at_pol_{name}_mv = {info['error'] * 1e3:.4f}",
                  f"static_level_{name}_v = {block[name + '_level']:.5f}",
                  f"weight_{name} = {block[name + '_weight']:.4f}"]
        if "sum_load_f" in info:
            lines.append(f"sum_load_{name}_pf = {info['sum_load_f'] * 1e12:.4f}")
    excess = period - ideal_period
    lines += [f"excess_ns = {excess * 1e9:.4f}",
              f"parts_ns = {total * 1e9:.4f}",
              f"residual_ns = {(excess - total) * 1e9:.4f}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ohmmeter.reversal")
    parser.add_argument("--file", default="reversal.dat")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--resistance", type=float, default=20e3)
    parser.add_argument("--shunt", type=float, default=0.1e-12)
    parser.add_argument("--pin", type=float, default=2e-12)
    arguments = parser.parse_args(argv)
    try:
        bench = Bench(supply_volts(arguments), arguments.resistance, arguments.shunt,
                      arguments.pin)
        for line in report(read_wrdata(run_file(arguments.file)), bench):
            print(line)
    except WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
