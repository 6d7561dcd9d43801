# ==============================================================================
#  charge.py                net charge of a current over a window
# ==============================================================================

from .waves import integral


def net_charge(time, current, start, stop):
    """Charge (C) of a current (A) from start to stop (s), trapezoid rule."""
    return integral(time, current, start, stop)
