"""Phase step response of the model."""

import math

from model.plant import Controls, lock_voltage, locked_plant
from model.sequence import Loop


def searched_band(parameters, temp_c=27.0):
    """The band that the search picks at temp_c."""
    loop = Loop(parameters, temp_c, record=False)
    loop.cold_start()
    if loop.cal_fail:
        raise ValueError(f"the band search fails at {temp_c:g} C with counts {loop.counts}")
    return loop.band


def step_errors(parameters, step_s=0.5e-9, cycles=150, temp_c=27.0, band=None, offset_hz=0.0):
    """Phase error of each reference cycle after fb is put step_s ahead, from a filter preset at the lock voltage.

    offset_hz moves the preset off the lock voltage by that much of the band's frequency, as a
    transistor start placed within a small offset of lock. Returns the errors (the first is the
    step itself) and the peak undershoot, the most negative error.
    """
    band = searched_band(parameters, temp_c) if band is None else band
    volts = lock_voltage(parameters, band, temp_c)
    if offset_hz:
        delta = 0.01
        slope = (parameters.frequency(band, volts + delta, temp_c)
                 - parameters.frequency(band, volts - delta, temp_c)) / (2 * delta)
        volts += offset_hz / slope
    plant = locked_plant(parameters, band, temp_c, volts, lead_s=step_s)
    controls = Controls(band=band, osc_on=True, dividers_on=True, pump_on=True, preset=False)
    errors = [plant.cycle(controls).error_s for _ in range(cycles)]
    if any(math.isnan(error) for error in errors):
        raise ValueError("the step run lost fb")
    return errors, min(0.0, min(errors))
