"""Ratio, resistance and NTC temperature from the counter's period and clock counts."""

import argparse
import math
import sys
from dataclasses import dataclass

from . import ntc

CLOCK_HZ = 32e6
GATE_CLOCKS = 16000
COUNT_BITS = 16


class CountError(ValueError):
    pass


@dataclass(frozen=True)
class ChannelCount:
    periods: int   # whole OSC periods between the first and last edge in the gate
    clocks: int    # clock cycles between those two edges

    def __post_init__(self):
        for name in ("periods", "clocks"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, int):
                raise CountError(f"{name} must be a whole number, not {value!r}")
            if not 0 <= value < 2 ** COUNT_BITS:
                raise CountError(f"{name} = {value} is outside the {COUNT_BITS}-bit count")
        if self.periods == 0:
            raise CountError("no whole period in the gate")
        if self.clocks < self.periods:
            raise CountError(f"{self.clocks} clocks for {self.periods} periods is below one clock a period")

    def period_s(self, clock_hz=CLOCK_HZ):
        return self.clocks / (self.periods * clock_hz)


def ratio(sensor, reference):
    """Sensor period over reference period, each the mean over its own gate."""
    return (sensor.clocks * reference.periods) / (sensor.periods * reference.clocks)


def gate_counts(period_s, first_edge_s=0.0, gate_clocks=GATE_CLOCKS, clock_hz=CLOCK_HZ):
    """Counts that the counter gives for a steady OSC period.

    The gate opens on a clock edge at t = 0, and each OSC edge is seen on the first clock
    edge at or after it (the synchronizer adds the same latency to both ends).
    """
    if period_s <= 0 or not math.isfinite(period_s):
        raise CountError(f"period {period_s!r} is not positive")
    if not 0 <= first_edge_s < period_s:
        raise CountError("the first edge must fall within one period of the gate opening")
    gate_s = gate_clocks / clock_hz
    if first_edge_s >= gate_s:
        raise CountError("no edge inside the gate")
    periods = math.floor((gate_s - first_edge_s) / period_s)
    last_edge_s = first_edge_s + periods * period_s
    clocks = math.ceil(last_edge_s * clock_hz - 1e-9) - math.ceil(first_edge_s * clock_hz - 1e-9)
    return ChannelCount(periods, clocks)


def resistance_ohm(sensor, reference, reference_ohm=ntc.REFERENCE_OHM):
    return ntc.sensor_ohm(ratio(sensor, reference), reference_ohm)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ohmmeter.counts")
    parser.add_argument("sensor_periods", type=int)
    parser.add_argument("sensor_clocks", type=int)
    parser.add_argument("reference_periods", type=int)
    parser.add_argument("reference_clocks", type=int)
    arguments = parser.parse_args(argv)
    try:
        sensor = ChannelCount(arguments.sensor_periods, arguments.sensor_clocks)
        reference = ChannelCount(arguments.reference_periods, arguments.reference_clocks)
    except CountError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    value = ratio(sensor, reference)
    resistance = ntc.sensor_ohm(value)
    print(f"sensor period     {sensor.period_s() * 1e9:10.2f} ns")
    print(f"reference period  {reference.period_s() * 1e9:10.2f} ns")
    print(f"ratio             {value:10.5f}")
    print(f"sensor            {resistance / 1e3:10.3f} kOhm")
    print(f"NTC temperature   {ntc.ntc_celsius(resistance):10.2f} C (100 kOhm at 25 C, B = 3950 K)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
