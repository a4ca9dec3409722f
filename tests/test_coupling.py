# ==============================================================================
# test_coupling.py  Checks of the coupling gain equation
# ==============================================================================

import math

import pytest

from measure.coupling import coupling_gain

PICO = 1e-12

# Reference case, "PMOS-based power-rail ESD clamp circuit with adjustable
# holding voltage controlled by ESD detection circuit", section 2.2
REFERENCE = dict(cgd=0.44 * PICO, cgs=0.44 * PICO, cgb=0.35 * PICO,
                 rn=40e3, freq=50e6)
REFERENCE_GAIN = 0.644
BAND = 0.005


def gain(**changes):
    return coupling_gain(**{**REFERENCE, **changes})


def test_reference_case():
    assert gain() == pytest.approx(REFERENCE_GAIN, abs=BAND)


@pytest.mark.parametrize("change", [
    dict(cgd=0.88 * PICO),
    dict(cgs=0.88 * PICO),
    dict(cgb=0.70 * PICO),
    dict(freq=25e6),
])
def test_change_leaves_band(change):
    assert abs(gain(**change) - REFERENCE_GAIN) > BAND


@pytest.mark.parametrize("cgd, cgb", [(0.44, 0.35), (0.35, 0.44)])
def test_cgd_cgb_not_interchangeable(cgd, cgb):
    direct = gain(cgd=cgd * PICO, cgb=cgb * PICO)
    swapped = gain(cgd=cgb * PICO, cgb=cgd * PICO)
    assert direct != pytest.approx(swapped, rel=1e-3)

    # Larger Cgd pulls node A towards VSS
    assert (direct < swapped) == (cgd > cgb)


def test_high_frequency_limit():
    ct = 0.2 * PICO
    upper = REFERENCE["cgs"] + REFERENCE["cgb"]
    ratio = upper / (upper + REFERENCE["cgd"] + ct)
    assert gain(freq=1e15, ct=ct) == pytest.approx(ratio, rel=1e-6)


def test_trim_capacitor_lowers_gain():
    assert gain(ct=0.1 * PICO) < gain(ct=0.0) == gain()


@pytest.mark.parametrize("value", [None, 0.0, 0, -0.44 * PICO, math.nan,
                                   math.inf, -math.inf, True, "0.44p"])
@pytest.mark.parametrize("name", ["cgd", "cgs", "cgb"])
def test_bad_capacitance_raises(name, value):
    with pytest.raises(ValueError):
        gain(**{name: value})


@pytest.mark.parametrize("name, value", [
    ("rn", 0.0), ("rn", -40e3), ("rn", math.inf), ("rn", None),
    ("freq", 0.0), ("freq", math.nan), ("freq", "50e6"),
    ("ct", -0.1 * PICO), ("ct", math.nan), ("ct", None),
])
def test_bad_other_argument_raises(name, value):
    with pytest.raises(ValueError):
        gain(**{name: value})
