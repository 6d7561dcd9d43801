# ==============================================================================
#  __init__.py              SPORA waveform measurements
# ==============================================================================

from . import charge, edges, fit, power, spur, timing, waves

__all__ = ["charge", "edges", "fit", "power", "spur", "timing", "waves"]
