"""Sensor resistance and temperature from the period ratio."""

import math

REFERENCE_OHM = 100e3
NTC_R25_OHM = 100e3
NTC_B_KELVIN = 3950.0
KELVIN_AT_25C = 298.15


def sensor_ohm(ratio, reference_ohm=REFERENCE_OHM):
    if ratio <= 0:
        raise ValueError("the period ratio must be positive")
    return ratio * reference_ohm


def ntc_celsius(resistance, r25=NTC_R25_OHM, beta=NTC_B_KELVIN):
    """Beta-model temperature of the NTC."""
    if resistance <= 0:
        raise ValueError("the resistance must be positive")
    return 1.0 / (1.0 / KELVIN_AT_25C + math.log(resistance / r25) / beta) - 273.15
