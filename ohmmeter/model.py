"""Period and ratio model of the oscillator, with its block parameters and command testbench.

The period is the ramp time of C through the resistor and its rail switch between the
comparator's static trip levels, corrected for the resistor shunts, the loop delays and the
op-amp's finite unity-gain frequency. Every parameter comes from block simulations at the
corner under test. The ratio noise is an estimate: ngspice has no periodic noise analysis, so
the crossing jitter is built from .noise of each block at its operating point.
"""

import argparse
import concurrent.futures
import dataclasses
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from .periods import line_fit
from .waveform import WaveformError, crossings, column, read_wrdata

REFERENCE_OHM = 100e3
LOOP_SENSOR_OHM = 50e3
SECOND_SENSOR_OHM = 20e3   # second transistor point, for the loop's own intercept
SHUNT_F = 0.1e-12          # across each external resistor, as in the loop testbenches
INTERCEPT_OHM = (20e3, 50e3, 100e3, 200e3)
RANGE_LOW_OHM = 20e3
RANGE_HIGH_OHM = 200e3
RANGE_STEP_OHM = 100.0
RANGE_LIMIT_PCT = 1.5
GATE_S = 0.5e-3
CLOCK_HZ = 32e6
BENCH_DIR = Path(__file__).resolve().parent.parent / "benches" / "model"
SIMULATIONS_AT_ONCE = 2
BOLTZMANN = 1.380649e-23


class ModelError(ValueError):
    """A parameter set or a simulation that cannot give the figure asked for."""


@dataclasses.dataclass(frozen=True)
class Parameters:
    capacitance_f: float
    switch_high_ohm: float     # rail switch to VDD, POL = 1
    switch_low_ohm: float      # rail switch to VSS, POL = 0
    vdd_v: float
    vcm_v: float               # where the op-amp holds SUM
    high_v: float              # static trip level of VO at the VH crossing
    low_v: float
    delay_high_s: float        # fixed loop delay at the VH crossing
    delay_low_s: float
    weight_high: float         # g of the VH preamp
    weight_low: float
    unity_rad_s: float         # op-amp unity-gain frequency with its real load
    beta: float                # C/(C + Csum)
    lead_high_s: float         # settled ride of VCM toward VH per unit slope
    lead_low_s: float
    tap_time_high_s: float     # time constant of the VCM tap's ride
    tap_time_low_s: float
    shunt_f: float = SHUNT_F

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ModelError(f"{field.name} is not a number")
            if math.isnan(value):
                raise ModelError(f"{field.name} is not a number")
        if self.capacitance_f <= 0 or self.vdd_v <= 0 or self.unity_rad_s <= 0:
            raise ModelError("capacitance, supply and unity-gain frequency must be positive")
        if not 0 < self.vcm_v < self.vdd_v:
            raise ModelError("vcm_v must lie between the rails")
        if self.high_v <= self.low_v:
            raise ModelError("high_v must lie above low_v")
        if not 0 < self.beta <= 1:
            raise ModelError("beta must lie in (0, 1]")


# PERIOD

def slopes(resistance_ohm, parameters):
    """VO slope falling (POL = 1) and rising (POL = 0), in V/s."""
    p = parameters
    falling = (p.vdd_v - p.vcm_v) / ((resistance_ohm + p.switch_high_ohm) * p.capacitance_f)
    rising = p.vcm_v / ((resistance_ohm + p.switch_low_ohm) * p.capacitance_f)
    return falling, rising


def period_terms_s(resistance_ohm, parameters):
    """Each term of the period in seconds, by name; they add up to the period.

    A time t lost at a crossing also overshoots VO by t times the approaching slope, which the
    leaving ramp must undo, so a crossing counts 1 + s_in/s_out times its delay. An input error
    s/wu on SUM lowers the drive by that much during a ramp, and reverses through beta at each
    crossing, where the preamp's weight g trips it early by g s/wu. The tap term is the ride of
    VCM, which SUM follows (see loop_ride_v).
    """
    if resistance_ohm <= 0:
        raise ModelError("the resistance must be positive")
    p = parameters
    falling, rising = slopes(resistance_ohm, p)
    drive_high = p.vdd_v - p.vcm_v
    drive_low = p.vcm_v
    swing = p.high_v - p.low_v
    at_high = 1.0 + rising / falling
    at_low = 1.0 + falling / rising

    resistor = swing * p.capacitance_f * resistance_ohm * (1 / drive_high + 1 / drive_low)
    switch = swing * p.capacitance_f * (p.switch_high_ohm / drive_high
                                        + p.switch_low_ohm / drive_low)

    # each reversal steps the drive pin by VDD, and its shunt moves VO toward the next level
    shunt = -p.shunt_f * p.vdd_v / p.capacitance_f * (1 / falling + 1 / rising)

    delay = at_high * p.delay_high_s + at_low * p.delay_low_s

    # SUM rides on VCM, so at each trip C holds r (1/s_in + 1/s_out) less than VO's swing
    ramp_up = swing / rising
    ramp_down = swing / falling
    tap = -(loop_ride_v(p.lead_high_s, p.tap_time_high_s, rising, ramp_up)
            * (1 / rising + 1 / falling)
            + loop_ride_v(p.lead_low_s, p.tap_time_low_s, falling, ramp_down)
            * (1 / falling + 1 / rising))
    ramps = swing * (1 / drive_high + 1 / drive_low)
    turns = (at_high * (1 / p.beta - p.weight_high)
                  + at_low * (1 / p.beta - p.weight_low))
    opamp = (ramps + turns) / p.unity_rad_s
    return {"resistor": resistor, "switch": switch, "shunt": shunt, "delay": delay,
            "tap": tap, "opamp": opamp}


def period_s(resistance_ohm, parameters):
    return sum(period_terms_s(resistance_ohm, parameters).values())


def intercept_s(parameters, resistances_ohm=INTERCEPT_OHM):
    """Intercept of the least-squares line of period against R, as the intercept testbench fits."""
    periods = [period_s(resistance, parameters) for resistance in resistances_ohm]
    return line_fit(resistances_ohm, periods)[1]


def intercept_per_weight_s(parameters, resistance_ohm=LOOP_SENSOR_OHM):
    """Intercept shift per unit of g of one preamp, the mean of the two crossings."""
    falling, rising = slopes(resistance_ohm, parameters)
    at_high = 1.0 + rising / falling
    at_low = 1.0 + falling / rising
    return -0.5 * (at_high + at_low) / parameters.unity_rad_s


def loop_ride_v(lead_s, tap_time_s, slope_v_s, ramp_s):
    """Ride of VCM toward the level at the end of a loop ramp.

    VO couples into VCM through the comparator's wiring and gates (C_c), and the tap's own
    resistance R_tap turns that into a ride that settles toward lead s, lead = C_c R_tap, with
    the tap's time constant tau = R_tap C_tap. The ride turns with each ramp, so in steady state
    it reaches

        r = lead s tanh(T / (2 tau))

    at the end of a ramp of length T. SUM follows VCM, so C swings r less at each trip, and a
    period loses

        t_tap = -(r_high + r_low) (1/s_rise + 1/s_fall)

    which is the tap term of period_terms_s.
    """
    if tap_time_s <= 0:
        return lead_s * slope_v_s
    return lead_s * slope_v_s * math.tanh(ramp_s / (2 * tap_time_s))


def tap_time_s(lead_s, loop_ride, slope_v_s, ramp_s):
    """Tap time constant that makes loop_ride_v give the ride seen on a bench triangle."""
    settled = lead_s * slope_v_s
    if settled <= 0 or loop_ride <= 0:
        raise ModelError("the tap's ride must lead the ramp on both the slow ramp and the "
                         "triangle")
    if loop_ride >= settled:
        return 0.0
    return ramp_s / (2 * math.atanh(loop_ride / settled))


def two_point_intercept_s(resistances_ohm, periods_s):
    """Intercept of the line through two (R, T) points."""
    (r1, r2), (t1, t2) = resistances_ohm, periods_s
    if r1 == r2:
        raise ModelError("the two resistances must differ")
    return (r2 * t1 - r1 * t2) / (r2 - r1)


def ratio_error_pct(sensor_ohm, parameters, reference_ohm=REFERENCE_OHM):
    """Error of the period ratio against the resistor ratio, in percent of reading."""
    ratio = period_s(sensor_ohm, parameters) / period_s(reference_ohm, parameters)
    return 100.0 * (ratio / (sensor_ohm / reference_ohm) - 1.0)


def conversion_range(parameters, low=RANGE_LOW_OHM, high=RANGE_HIGH_OHM, step=RANGE_STEP_OHM):
    """Sensor resistances over the range and the ratio error at each, in percent."""
    count = int(round((high - low) / step)) + 1
    resistances = low + step * np.arange(count)
    errors = np.array([ratio_error_pct(r, parameters) for r in resistances])
    return resistances, errors


# JITTER

def crossing_jitter_s(resistance_ohm, parameters, noise_v):
    """Rms time error that a decision noise noise_v (V rms, referred to VO) leaves per crossing.

    A trip early by v on a ramp of slope s_in also ends the overshoot early, so the next ramp
    starts v (1/s_in + 1/s_out) ahead, and the error stays in every later edge.
    """
    falling, rising = slopes(resistance_ohm, parameters)
    return noise_v * (1 / falling + 1 / rising)


def ratio_noise_pct(parameters, noise_high_v, noise_low_v, current_density_a2_hz,
                    sensor_ohm=LOOP_SENSOR_OHM, reference_ohm=REFERENCE_OHM,
                    gate_s=GATE_S, clock_hz=CLOCK_HZ):
    """Rms noise of the period ratio over one conversion, in percent; an estimate.

    noise_high_v and noise_low_v are the rms noise at each decision referred to VO, and
    current_density_a2_hz(R) is the one-sided noise density of the current into SUM. A
    relaxation oscillator keeps no phase, so each crossing's error and the current noise
    integrated on C both add up over the gate as a random walk. The counted edges, VH
    crossings, add their own trip noise at both ends of the gate, and each end is quantized
    to one clock.
    """
    variance = 0.0
    for resistance in (sensor_ohm, reference_ohm):
        periods = gate_s / period_s(resistance, parameters)
        falling, rising = slopes(resistance, parameters)
        walk_crossings = periods * (crossing_jitter_s(resistance, parameters, noise_high_v) ** 2
                                    + crossing_jitter_s(resistance, parameters, noise_low_v) ** 2)
        ends = 2 * (noise_high_v / rising) ** 2
        currents = (parameters.capacitance_f * falling, parameters.capacitance_f * rising)
        walk_current = (current_density_a2_hz(resistance) / 2 * gate_s
                        * 0.5 * sum(1 / current ** 2 for current in currents))
        quantization = 2 / (12 * clock_hz ** 2)
        variance += (walk_crossings + ends + walk_current + quantization) / gate_s ** 2
    return 100.0 * math.sqrt(variance)


# PARAMETER FILES

def write_parameters(parameters, path):
    lines = ["[parameters]"]
    for field in dataclasses.fields(parameters):
        lines.append(f"{field.name} = {getattr(parameters, field.name)!r}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    try:
        with open(path, "rb") as handle:
            document = tomllib.load(handle)
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    except tomllib.TOMLDecodeError as error:
        raise ModelError(f"{path} is not TOML: {error}") from error
    table = document.get("parameters")
    if not isinstance(table, dict):
        raise ModelError(f"{path} has no [parameters] table")
    names = {field.name for field in dataclasses.fields(Parameters)}
    required = {field.name for field in dataclasses.fields(Parameters)
                if field.default is dataclasses.MISSING}
    unknown = set(table) - names
    missing = required - set(table)
    if unknown:
        raise ModelError(f"{path} has unknown parameters: {', '.join(sorted(unknown))}")
    if missing:
        raise ModelError(f"{path} lacks parameters: {', '.join(sorted(missing))}")
    return Parameters(**table)


def write_range(parameters, path):
    resistances, errors = conversion_range(parameters)
    lines = ["# generated by python3 -m ohmmeter.model from parameters.toml",
             "sensor_ohm error_pct"]
    lines += [f"{r:.0f} {e:+.5f}" for r, e in zip(resistances, errors)]
    Path(path).write_text("\n".join(lines) + "\n")
    return resistances, errors


def print_range(resistances, errors, prefix=""):
    misses = np.abs(errors) > RANGE_LIMIT_PCT
    worst = errors[np.argmax(np.abs(errors))]
    print(f"{prefix}worst_error_pct = {worst:.4f}")
    print(f"{prefix}misses = {int(np.count_nonzero(misses))}")
    for resistance, error in zip(resistances[misses], errors[misses]):
        print(f"note: {resistance:.0f} Ohm misses by {error:+.3f} %")


# SIMULATIONS

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$")


def printed_values(text):
    values = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def simulation_faults(text, returncode):
    """Reasons a run's log shows that it failed, empty when it ran clean."""
    faults = []
    if returncode != 0:
        faults.append(f"ngspice exit status {returncode}")
    for line in text.splitlines():
        lowered = line.lower()

        # a failed gmin or source step is followed by the next method, and a run that no
        # method converges stops with an error and prints no values
        if "stepping failed" in lowered:
            continue
        if (lowered.lstrip().startswith("error") or "aborted" in lowered
                or "timestep too small" in lowered or "failed" in lowered
                or "no such vector" in lowered or "singular matrix" in lowered):
            faults.append(line.strip())
    return faults


def fill(template, replacements):
    text = (BENCH_DIR / template).read_text()
    for key, value in replacements.items():
        text = text.replace(f"@{key}@", str(value))
    leftover = re.findall(r"@[A-Z]+@", text)
    if leftover:
        raise ModelError(f"{template} keeps unfilled markers {', '.join(leftover)}")
    return text


def run_deck(name, text, directory, expected):
    deck = directory / f"{name}.sp"
    log = directory / f"{name}.log"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    faults = simulation_faults(result.stdout, result.returncode)
    values = printed_values(result.stdout)
    for key in expected:
        if key not in values:
            faults.append(f"{key} was not printed")
        elif not math.isfinite(values[key]):
            faults.append(f"{key} is not finite")
    if values.get("measure_failures", 0) != 0:
        faults.append(f"{values['measure_failures']:.0f} measures found nothing")
    if faults:
        raise ModelError(f"{name}: " + "; ".join(faults[:5]) + f" (see {log})")
    return values


def loop_period_s(path, vdd, settle_s):
    """Mean of the whole OSC periods that start after settle_s."""
    columns = read_wrdata(path)
    time = column(columns, "time")
    edges = crossings(time, column(columns, "v(osc)"), vdd / 2, 1)
    edges = edges[edges > settle_s]
    if len(edges) < 5:
        raise WaveformError(f"{len(edges)} rising OSC edges after settling, 5 needed")
    periods = np.diff(edges)
    if np.max(np.abs(periods / np.median(periods) - 1)) > 0.01:
        raise WaveformError("the settled OSC periods differ by more than 1 %")
    return (edges[-1] - edges[0]) / len(periods), len(periods)


def bench(arguments):
    try:
        directory = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise ModelError(f"the signoff environment is incomplete: {error}") from error
    root = Path(__file__).resolve().parent.parent
    common = {"HEADER": header, "NETLIST": netlist, "ROOT": root, "SHUNT": f"{SHUNT_F:g}",
              "TEMP": f"{temperature:g}", "SENSOR": f"{LOOP_SENSOR_OHM:g}"}

    # transistor loops
    # The 20 kOhm loop settles in about 1 us, so it starts counting earlier.
    settles = {LOOP_SENSOR_OHM: 100e-9 + 3e-6, SECOND_SENSOR_OHM: 100e-9 + 1.5e-6}
    loops = {}
    for resistance, settle in settles.items():
        name = "loop" if resistance == LOOP_SENSOR_OHM else f"loop_{resistance / 1e3:g}k"
        stop = settle + 8 * 2 * resistance * 10e-12 * 1.15
        loops[name] = (resistance, settle, {"SENSOR": f"{resistance:g}", "STOP": f"{stop:.4g}",
                                            "DATA": f"{name}.dat"})

    decks = {name: ("loop.sp", [], extra) for name, (_, _, extra) in loops.items()}
    decks.update({
        "comparator": ("comparator.sp",
                       ["high_v", "low_v", "delay_high_s", "delay_low_s", "weight_high",
                        "weight_low", "ride_high_fast_v", "ride_high_slow_v", "ride_low_fast_v",
                        "ride_low_slow_v", "ride_high_loop_v", "ride_low_loop_v",
                        "triangle_half_s", "fast_slope", "slow_slope", "measure_failures"], {}),
        "integrator_ac": ("integrator_ac.sp",
                          ["switch_high_ohm", "switch_low_ohm", "sum_v", "capacitance_f",
                           "sum_load_f", "unity_rad_s"], {}),
        "noise": ("noise.sp",
                  ["poly_ohm", "poly_noise_ratio", "noise_high_v", "noise_low_v",
                   "sum_density_high", "sum_density_low"], {}),
    })
    results = {}
    with concurrent.futures.ThreadPoolExecutor(SIMULATIONS_AT_ONCE) as pool:
        futures = {name: pool.submit(run_deck, name, fill(template, {**common, **extra}),
                                     directory, expected)
                   for name, (template, expected, extra) in decks.items()}
        errors = []
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except ModelError as error:
                errors.append(str(error))
    if errors:
        raise ModelError("\n".join(errors))

    ac = results["integrator_ac"]
    comparator = results["comparator"]
    fast, slow = comparator["fast_slope"], comparator["slow_slope"]
    parameters = Parameters(
        capacitance_f=ac["capacitance_f"],
        switch_high_ohm=ac["switch_high_ohm"],
        switch_low_ohm=ac["switch_low_ohm"],
        vdd_v=vdd,
        vcm_v=ac["sum_v"],
        high_v=comparator["high_v"],
        low_v=comparator["low_v"],
        delay_high_s=comparator["delay_high_s"],
        delay_low_s=comparator["delay_low_s"],
        weight_high=comparator["weight_high"],
        weight_low=comparator["weight_low"],
        unity_rad_s=ac["unity_rad_s"],
        beta=ac["capacitance_f"] / (ac["capacitance_f"] + ac["sum_load_f"]),
        lead_high_s=comparator["ride_high_slow_v"] / slow,
        lead_low_s=-comparator["ride_low_slow_v"] / slow,
        tap_time_high_s=tap_time_s(comparator["ride_high_slow_v"] / slow,
                                   comparator["ride_high_loop_v"], fast,
                                   comparator["triangle_half_s"]),
        tap_time_low_s=tap_time_s(-comparator["ride_low_slow_v"] / slow,
                                  -comparator["ride_low_loop_v"], fast,
                                  comparator["triangle_half_s"]),
    )
    write_parameters(parameters, directory / "parameters.toml")

    measured = {}
    for name, (resistance, settle, extra) in loops.items():
        measured[resistance] = loop_period_s(directory / extra["DATA"], vdd, settle)
    resistances_ohm = (SECOND_SENSOR_OHM, LOOP_SENSOR_OHM)
    loop_intercept = two_point_intercept_s(
        resistances_ohm, [measured[resistance][0] for resistance in resistances_ohm])
    model_intercept = two_point_intercept_s(
        resistances_ohm, [period_s(resistance, parameters) for resistance in resistances_ohm])
    measured, count = measured[LOOP_SENSOR_OHM]
    modelled = period_s(LOOP_SENSOR_OHM, parameters)
    terms = period_terms_s(LOOP_SENSOR_OHM, parameters)
    resistances, errors = write_range(parameters, directory / "range.txt")

    noise = results["noise"]
    kelvin = temperature + 273.15
    sum_density = 0.5 * (noise["sum_density_high"] ** 2 + noise["sum_density_low"] ** 2)

    def current_density(resistance):
        return 4 * BOLTZMANN * kelvin / resistance + sum_density / resistance ** 2

    ratio_noise = ratio_noise_pct(parameters, noise["noise_high_v"], noise["noise_low_v"],
                                  current_density)
    print(f"period_error_pct = {100 * (modelled / measured - 1):.4f}")
    print(f"ratio_noise_pct = {ratio_noise:.5f}")
    print("note: ratio_noise_pct is an estimate, from .noise of each block at its operating "
          "point and a random walk of the crossings")
    print(f"period_model_ns = {modelled * 1e9:.3f}")
    print(f"period_transistor_ns = {measured * 1e9:.3f}")
    print(f"loop_periods = {count}")
    for field in dataclasses.fields(parameters):
        print(f"{field.name} = {getattr(parameters, field.name):.6g}")
    print(f"sum_load_f = {ac['sum_load_f']:.6g}")
    for name, value in terms.items():
        print(f"term_{name}_ns = {value * 1e9:.4f}")
    print(f"intercept_gap_ns = {(model_intercept - loop_intercept) * 1e9:.4f}")
    print(f"loop_intercept_20k_50k_ns = {loop_intercept * 1e9:.4f}")
    print(f"model_intercept_20k_50k_ns = {model_intercept * 1e9:.4f}")
    for name in ("ride_high_fast_v", "ride_high_slow_v", "ride_low_fast_v", "ride_low_slow_v",
                 "ride_high_loop_v", "ride_low_loop_v"):
        print(f"{name} = {comparator[name]:.6g}")
    print(f"intercept_ns = {intercept_s(parameters) * 1e9:.4f}")
    print(f"intercept_per_weight_ns = {intercept_per_weight_s(parameters) * 1e9:.4f}")
    for name in ("noise_high_v", "noise_low_v", "poly_noise_ratio"):
        print(f"{name} = {noise[name]:.6g}")
    print(f"sum_noise_density_v = {math.sqrt(sum_density):.6g}")
    for name, value in (("high", noise["noise_high_v"]), ("low", noise["noise_low_v"])):
        jitter = crossing_jitter_s(LOOP_SENSOR_OHM, parameters, value)
        print(f"crossing_jitter_{name}_ns = {jitter * 1e9:.4f}")
    print_range(resistances, errors, "range_")
    return 0


def conversion(arguments):
    parameters = read_parameters(arguments.parameters)
    resistances, errors = conversion_range(parameters)
    print(f"points = {len(resistances)}")
    print_range(resistances, errors)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ohmmeter.model")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("bench")
    command.set_defaults(handler=bench)
    command = commands.add_parser("range")
    command.add_argument("--parameters", required=True)
    command.set_defaults(handler=conversion)
    arguments = parser.parse_args(argv)
    try:
        return arguments.handler(arguments)
    except (ModelError, WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
