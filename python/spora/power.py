# ==============================================================================
#  power.py                 mean supply power over a window
# ==============================================================================

import numpy as np

from .waves import check_trace, integral


def mean_power(time, supply_current, volts, start, stop):
    """Mean power (W) drawn from a supply over start to stop (s).

    ngspice gives the current of a source as negative while the source
    delivers power, so the power is volts times minus the current. Volts is
    the supply voltage (V), one value or one for each sample.
    """
    volts = np.asarray(volts, dtype=float)
    if volts.ndim == 0:
        volts = np.full(np.shape(time), volts)
    time, current, volts = check_trace(time, supply_current, volts,
                                       names=["time", "supply current", "volts"])
    return integral(time, -volts * current, start, stop) / (stop - start)
