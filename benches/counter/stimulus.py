import argparse
import bisect
import random
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ohmmeter import model

# CLOCK AND COUNTER SETTINGS
CLOCK_PS = 31250
FIRST_CLOCK_PS = 9871        # clock phase, not locked to OSC
GATE_CLOCKS = 16000
LONG_GATE_CLOCKS = 70000     # second instance, gate longer than a 16-bit clock count
SHORT_GATE_CLOCKS = 1536     # third instance, gate shorter than the timeout
STARTUP_CLOCKS = 512
SETTLE_PERIODS = 2
TIMEOUT_CLOCKS = 2048
MIN_PERIOD_CLOCKS = 8
COUNT_LIMIT = 0xFFFF

# BENCH AROUND THE COUNTER
REFERENCE_OHM = 100e3
CORNERS = ("tt", "ss_cold", "ff_hot")
SEED = 20261223
JITTER_SIGMA_PS = 500
JITTER_LIMIT_PS = 2000
FIRST_EDGE_PS = 2_500_000    # loop start-up after EN, before the first rising edge
SEL_DELAY_PS = 20_000        # SEL pin and switches until the ramp takes the new resistor
STOP_DELAY_PS = 50_000       # OSC stops this long after EN falls
SHORTED_PERIOD_PS = 17_535   # loop with the sensor shorted
LOW_SENSOR_PERIOD_PS = 19_860  # loop with a 5 kOhm sensor
GAP_CLOCKS = 64

# One clock of quantization and the jitter of both counted edges
TOLERANCE_PS = CLOCK_PS + 2 * JITTER_LIMIT_PS


def clock_ps(edge):
    return FIRST_CLOCK_PS + edge * CLOCK_PS


@dataclass
class Outcome:
    en_rise: int
    en_fall: int = -1
    sel_rise: int = -1
    done_rise: int = -1
    overflow: int = 0
    timeout: int = 0
    short: int = 0
    gate_edges: int = -1      # edges in a gate that closed with no whole period
    counts: list = field(default_factory=lambda: [0, 0, 0, 0])


# OSC as a list of transitions, low before the first
class Waveform:

    def __init__(self, transitions):
        self.times = [time for time, _ in transitions]
        self.levels = [level for _, level in transitions]
        for time in self.times:
            if (time - FIRST_CLOCK_PS) % CLOCK_PS == 0:
                raise ValueError(f"OSC transition at {time} ps falls on a clock edge")

    def sample(self, edge):
        index = bisect.bisect_right(self.times, clock_ps(edge)) - 1
        return self.levels[index] if index >= 0 else 0


# REFERENCE MODEL
# the counter's behaviour from its definition, one clock edge at a time
def convert(waveform, start_edge, gate_clocks):
    outcome = Outcome(en_rise=start_edge)
    watchdog_from = start_edge
    phase = "startup"
    channel = 0
    settled = 0
    previous = None
    gate_from = None
    first = last = None
    edges = 0
    limit = start_edge + STARTUP_CLOCKS + 2 * (gate_clocks + 2 * TIMEOUT_CLOCKS) + 16

    for edge in range(start_edge + 1, limit):
        # an OSC rise seen at edge n was sampled high at n - 2 and low at n - 3
        detected = waveform.sample(edge - 2) == 1 and waveform.sample(edge - 3) == 0

        timeout = not detected and edge - watchdog_from >= TIMEOUT_CLOCKS
        short = (phase != "startup" and detected and previous is not None
                 and edge - previous < MIN_PERIOD_CLOCKS)
        overflow = phase == "gate" and first is not None and (
            edge - first == COUNT_LIMIT or (detected and edges - 1 == COUNT_LIMIT))
        # a gate that closes with fewer than two edges holds no whole period
        empty_gate = phase == "gate" and edge == gate_from + gate_clocks and edges + detected < 2
        if timeout or empty_gate or short or overflow:
            outcome.timeout = int(timeout or empty_gate)
            outcome.short, outcome.overflow = int(short), int(overflow)
            if empty_gate:
                outcome.gate_edges = edges + detected
            outcome.en_fall = edge
            outcome.done_rise = edge + 1
            return outcome

        if detected:
            watchdog_from = edge
            if phase != "startup":
                previous = edge

        if phase == "startup":
            if edge == start_edge + STARTUP_CLOCKS:
                phase, settled, previous = "settle", 0, None
        elif phase == "settle":
            if detected:
                settled += 1
                if settled == SETTLE_PERIODS:
                    phase, gate_from, first, edges = "gate", edge, None, 0
        else:
            if detected:
                if first is None:
                    first = edge
                edges += 1
                last = edge
            if edge == gate_from + gate_clocks:
                outcome.counts[2 * channel] = edges - 1
                outcome.counts[2 * channel + 1] = last - first
                if channel == 0:
                    outcome.sel_rise = edge
                    channel, phase, settled, previous = 1, "settle", 0, None
                else:
                    outcome.en_fall = edge
                    outcome.done_rise = edge + 1
                    return outcome
    raise ValueError("conversion did not finish")


# OSCILLATOR
# rising edges at whole cycles and falling ones at half cycles, with seeded jitter on each
class Oscillator:

    def __init__(self, seed):
        self.seed = seed

    def transitions(self, first_ps, segments, stop_ps):
        rng = random.Random(self.seed)
        events = []
        time = float(first_ps)
        segment = 0
        half = 0
        while time < stop_ps:
            jitter = max(-JITTER_LIMIT_PS, min(JITTER_LIMIT_PS, rng.gauss(0.0, JITTER_SIGMA_PS)))
            events.append((int(round(time + jitter)), 1 - half % 2))
            # the ramp in progress continues at the slope of the new resistor
            remaining = 0.5
            while remaining > 0:
                until, period = segments[segment]
                step = remaining * period
                if time + step <= until:
                    time += step
                    remaining = 0
                else:
                    remaining -= (until - time) / period
                    time = until
                    segment += 1
            half += 1
        events = [(t, level) for t, level in events if t < stop_ps]
        if events and events[-1][1] == 1:
            events.append((int(stop_ps), 0))
        fixed = []
        for t, level in events:
            if (t - FIRST_CLOCK_PS) % CLOCK_PS == 0:
                t += 1
            fixed.append((t, level))
        return fixed


@dataclass
class Case:
    name: str
    dut: int
    starts: list
    transitions: list
    outcome: Outcome
    sensor_period_ps: float
    reference_period_ps: float
    end_edge: int


def periods_ps(corner_parameters, corner, sensor_ohm):
    parameters = corner_parameters[corner]
    return (model.period_s(sensor_ohm, parameters) * 1e12,
            model.period_s(REFERENCE_OHM, parameters) * 1e12)


def build(name, index, begin_edge, dut, sensor_ps, reference_ps, *, start_clocks=1,
          extra_start=None, stop_after_ps=None, reference_fault_ps=None, no_osc=False):
    gate_clocks = (GATE_CLOCKS, LONG_GATE_CLOCKS, SHORT_GATE_CLOCKS)[dut]
    start_edge = begin_edge + 16
    starts = [(clock_ps(start_edge) - 10_000, clock_ps(start_edge + start_clocks - 1) + 10_000)]
    oscillator = Oscillator(SEED + index)
    first_ps = clock_ps(start_edge) + FIRST_EDGE_PS + 0.3 * sensor_ps
    far_ps = clock_ps(start_edge + STARTUP_CLOCKS + 3 * gate_clocks + 8 * TIMEOUT_CLOCKS)

    def waveform_for(stop_ps, sel_ps):
        if no_osc:
            return []
        reference = reference_fault_ps if reference_fault_ps else reference_ps
        segments = [(sel_ps, sensor_ps), (float("inf"), reference)]
        return oscillator.transitions(first_ps, segments, stop_ps)

    stop_ps = far_ps if stop_after_ps is None else clock_ps(start_edge) + stop_after_ps
    outcome = convert(Waveform(waveform_for(stop_ps, far_ps)), start_edge, gate_clocks)
    sel_ps = far_ps
    if outcome.sel_rise >= 0:
        sel_ps = clock_ps(outcome.sel_rise) + SEL_DELAY_PS
        outcome = convert(Waveform(waveform_for(stop_ps, sel_ps)), start_edge, gate_clocks)
    stop_ps = min(stop_ps, clock_ps(outcome.en_fall) + STOP_DELAY_PS)
    transitions = waveform_for(stop_ps, sel_ps)
    final = convert(Waveform(transitions), start_edge, gate_clocks)
    if final != outcome:
        raise ValueError(f"{name}: stopping OSC after EN changed the conversion")

    if extra_start is not None:
        edge = start_edge + extra_start
        starts.append((clock_ps(edge) - 10_000, clock_ps(edge) + 10_000))
    return Case(name, dut, starts, transitions, final, sensor_ps, reference_ps,
                final.done_rise + GAP_CLOCKS)


def cases(corner_parameters):
    plan = []
    clean = {"tt": [20e3, 30e3, 50e3, 60e3, 100e3, 150e3, 200e3],
             "ss_cold": [20e3, 50e3, 100e3, 200e3],
             "ff_hot": [20e3, 50e3, 100e3, 200e3]}
    for corner in CORNERS:
        for ohm in clean[corner]:
            plan.append((f"{corner}_{ohm / 1e3:g}k", corner, ohm, {}))

    tt_50k = ("tt", 50e3)
    faults = [
        ("no_oscillation", tt_50k, {"no_osc": True}),
        ("stop_in_sensor_gate", tt_50k, {"stop_after_ps": 200_000_000}),
        ("shorted_sensor", ("tt", None), {"sensor_override": SHORTED_PERIOD_PS}),
        ("stop_in_reference_gate", tt_50k, {"stop_after_ps": 700_000_000}),
        ("sensor_5k", ("tt", None), {"sensor_override": LOW_SENSOR_PERIOD_PS}),
        ("period_7.5_clocks", ("tt", None), {"sensor_override": 7.5 * CLOCK_PS}),
        ("shorted_reference", tt_50k, {"reference_fault_ps": SHORTED_PERIOD_PS}),
        ("overflow_long_gate", ("tt", 100e3), {"dut": 1}),
    ]
    # every fault is followed by a clean conversion on the same instance, with no reset between
    mixed = []
    for position, item in enumerate(plan):
        mixed.append(item)
        if position < len(faults):
            name, (corner, ohm), options = faults[position]
            mixed.append((name, corner, ohm, options))
    mixed.append(("period_8.3_clocks", "tt", None, {"sensor_override": 8.3 * CLOCK_PS}))
    mixed.append(("start_held_3_clocks", "tt", 60e3, {"start_clocks": 3}))
    mixed.append(("start_again_while_busy", "tt", 60e3, {"extra_start": 3000}))

    # A period between half the short gate and the whole of it leaves exactly one edge in that
    # gate, and one longer than the gate but inside the timeout leaves none.
    mixed.append(("one_edge_in_short_gate", "tt", None,
                  {"dut": 2, "sensor_override": 1000.3 * CLOCK_PS}))
    mixed.append(("short_gate_60k", "tt", 60e3, {"dut": 2}))
    mixed.append(("no_edge_in_short_gate", "tt", None,
                  {"dut": 2, "sensor_override": 1800.3 * CLOCK_PS}))
    mixed.append(("short_gate_200k", "tt", 200e3, {"dut": 2}))

    built = []
    begin_edge = 32
    for index, (name, corner, ohm, options) in enumerate(mixed):
        options = dict(options)
        override = options.pop("sensor_override", None)
        sensor_ps, reference_ps = periods_ps(corner_parameters, corner, ohm if ohm else REFERENCE_OHM)
        if override:
            sensor_ps = override
        dut = options.pop("dut", 0)
        case = build(name, index, begin_edge, dut, sensor_ps, reference_ps, **options)
        built.append(case)
        begin_edge = case.end_edge
    return built


def confirm_plan(built):
    names = {case.name for case in built}
    outcomes = {case.name: case.outcome for case in built}
    required = {"no_oscillation": "timeout", "stop_in_sensor_gate": "timeout",
                "stop_in_reference_gate": "timeout", "shorted_sensor": "short", "sensor_5k": "short",
                "period_7.5_clocks": "short", "shorted_reference": "short",
                "overflow_long_gate": "overflow", "one_edge_in_short_gate": "timeout",
                "no_edge_in_short_gate": "timeout"}
    for name, flag in required.items():
        if name not in names or not getattr(outcomes[name], flag):
            raise ValueError(f"case {name} does not raise its {flag} flag in the reference model")
    for case in built:
        faulty = case.outcome.overflow or case.outcome.timeout or case.outcome.short
        if case.name not in required and faulty:
            raise ValueError(f"clean case {case.name} faults in the reference model")
    for name, wanted in (("one_edge_in_short_gate", 1), ("no_edge_in_short_gate", 0)):
        if outcomes[name].gate_edges != wanted:
            raise ValueError(f"case {name} closes its gate on {outcomes[name].gate_edges} edges, not {wanted}")
    if outcomes["stop_in_reference_gate"].counts[0] == 0 or outcomes["shorted_reference"].counts[0] == 0:
        raise ValueError("a reference fault case has no sensor counts to keep")


def write(built, path):
    with open(path, "w") as handle:
        handle.write(f"cases {len(built)}\n")
        for case in built:
            outcome = case.outcome
            checked = not (outcome.overflow or outcome.timeout or outcome.short)
            handle.write(f"{case.name} {case.dut} {case.end_edge} {len(case.starts)} {len(case.transitions)}\n")
            for rise, fall in case.starts:
                handle.write(f"{rise} {fall}\n")
            for time, level in case.transitions:
                handle.write(f"{time} {level}\n")
            handle.write(" ".join(str(value) for value in (
                outcome.en_rise, outcome.en_fall, outcome.sel_rise, outcome.done_rise,
                outcome.overflow, outcome.timeout, outcome.short, *outcome.counts)) + "\n")
            sensor = case.sensor_period_ps if checked else 0.0
            reference = case.reference_period_ps if checked else 0.0
            handle.write(f"{sensor:.3f} {reference:.3f} {TOLERANCE_PS}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="stimulus and expected results of the counter testbench")
    parser.add_argument("--parameters", required=True, type=Path,
                        help="folder with model_parameters_CORNER.toml for each corner")
    parser.add_argument("--out", required=True, type=Path)
    arguments = parser.parse_args(argv)

    corner_parameters = {}
    for corner in CORNERS:
        path = arguments.parameters / f"model_parameters_{corner}.toml"
        corner_parameters[corner] = model.read_parameters(path)

    built = cases(corner_parameters)
    confirm_plan(built)
    write(built, arguments.out)
    print(f"stimulus_cases = {len(built)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
