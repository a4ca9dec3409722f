# ==============================================================================
# coupling.py  Coupling gain of the capacitance-coupled trigger
# ==============================================================================

import math
import numbers

import numpy as np


def _check(name, value, allow_zero=False):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number, got {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value!r}")
    if value < 0 or (value == 0 and not allow_zero):
        raise ValueError(f"{name} out of range, got {value!r}")
    return float(value)


def coupling_gain(cgd, cgs, cgb, rn, freq, ct=0.0):
    """Return |V(A)/V(VDD)| of the gate divider, in SI units."""
    cgd = _check("cgd", cgd)
    cgs = _check("cgs", cgs)
    cgb = _check("cgb", cgb)
    rn = _check("rn", rn)
    freq = _check("freq", freq)
    ct = _check("ct", ct, allow_zero=True)

    # Gate divider
    omega = 2.0 * np.pi * freq
    z_down = 1.0 / (1j * omega * (cgd + ct))
    z_up = 1.0 / (1.0 / rn + 1j * omega * (cgs + cgb))
    return float(np.abs(z_down / (z_down + z_up)))
