"""Capacitance of a bench capacitor from the current its ideal source drives during a linear ramp."""

import numpy as np

from measure.wave import MeasureError


def ramp_capacitance(time, volts, current):
    """Mean current over the middle of the voltage ramp, divided by the ramp's slope.

    The current is the source's, negative when it delivers charge. The middle 20% to 80% of the swing
    is used, away from the ramp's corners, where the integration method changes at breakpoints.
    """
    top = float(np.max(volts))
    if top < 0.1:
        raise MeasureError(f"the capacitor swung only {top:.3g} V")
    middle = (volts > 0.2 * top) & (volts < 0.8 * top)
    if np.count_nonzero(middle) < 3:
        raise MeasureError("the capacitor's ramp holds fewer than three samples")
    start, stop = time[middle][0], time[middle][-1]
    if np.any(~middle[(time >= start) & (time <= stop)]):
        raise MeasureError("the capacitor's voltage is not a single ramp")
    slope = np.polyfit(time[middle], volts[middle], 1)[0]
    mean = np.trapezoid(current[middle], time[middle]) / (stop - start)
    value = -mean / slope
    if value <= 0:
        raise MeasureError(f"current and ramp disagree in sign ({value:.3g} F)")
    return float(value)
