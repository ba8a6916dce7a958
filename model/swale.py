"""SWALE-QUAD as equations: the open-loop response, the input noise and the
offset left after the trim search. Symbols follow the datasheet.

    A(f)  = Gm / (1 + j f/f2) * Ro / (1 + j 2 pi f Ro C),   C = Co + CL
    A0    = Gm Ro
    en^2  = 4 k T / Gm + in^2 / Gm^2
    Vres  = Vos - s (n - 128),   n = clip(128 + round(Vos / s), 0, 255)
"""

import math

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
CODES = 256
MIDSCALE = 128


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def _checked(**values):
    for name, value in values.items():
        # f2 may be infinite, for a single-pole stage
        if not isinstance(value, (int, float)) or math.isnan(value) or (math.isinf(value) and name != "f2"):
            raise ValueError(f"{name} is {value!r}, not a finite number")
        if value <= 0:
            raise ValueError(f"{name} is {value:g}, and must be positive")


def dc_gain_db(gm, ro):
    _checked(gm=gm, ro=ro)
    return 20 * math.log10(gm * ro)


def response(f, gm, ro, c, f2=math.inf):
    """Complex differential gain at frequency f."""
    _checked(gm=gm, ro=ro, c=c, f2=f2)
    stage = gm / complex(1, f / f2)
    load = ro / complex(1, 2 * math.pi * f * ro * c)
    return stage * load


def unity_gain_frequency(gm, ro, c, f2=math.inf):
    """Where |A| = 1. With u = f^2 and a = (2 pi Ro C)^2, |A|^2 = 1 reads
    (1 + u/f2^2)(1 + a u) = A0^2, a quadratic in u."""
    _checked(gm=gm, ro=ro, c=c, f2=f2)
    gain = gm * ro
    if gain <= 1:
        raise ValueError(f"the DC gain Gm Ro = {gain:g} never crosses unity")
    a = (2 * math.pi * ro * c) ** 2
    b = 1 / f2 ** 2
    if b == 0:
        return math.sqrt((gain ** 2 - 1) / a)
    u = (-(a + b) + math.sqrt((a + b) ** 2 + 4 * a * b * (gain ** 2 - 1))) / (2 * a * b)
    return math.sqrt(u)


def phase_margin_deg(gm, ro, c, f2=math.inf):
    fu = unity_gain_frequency(gm, ro, c, f2)
    lag = math.atan(2 * math.pi * fu * ro * c) + math.atan(fu / f2)
    return 180 - math.degrees(lag)


def pole_from_phase(f, phase_deg):
    """The single pole f2 that lags by phase_deg (negative) at f."""
    _checked(f=f)
    if not -90 < phase_deg < 0:
        raise ValueError(f"a phase of {phase_deg:g} deg fits no single pole")
    return f / math.tan(math.radians(-phase_deg))


def ring_noise(gm, temp_c):
    """Shot noise of both sides of the ring at the input, V/rtHz: each side's
    2 q Ic over gm^2 with gm = Ic / Vt gives 2 k T / gm a side."""
    _checked(gm=gm)
    return math.sqrt(4 * BOLTZMANN * (temp_c + 273.15) / gm)


def input_noise(gm, temp_c, load_current_noise):
    """en from the ring and the rest of the circuit, whose noise current
    in (A/rtHz) at the outputs is divided by Gm."""
    if load_current_noise < 0:
        raise ValueError(f"noise current {load_current_noise:g} is negative")
    return math.hypot(ring_noise(gm, temp_c), load_current_noise / gm)


def load_current_noise(en, gm, temp_c):
    """The rest of the circuit's noise current, from a measured en."""
    ring = ring_noise(gm, temp_c)
    if en < ring:
        raise ValueError(f"en {en:g} lies below the ring's own shot noise {ring:g}")
    return gm * math.sqrt(en ** 2 - ring ** 2)


def trim_code(offset, step):
    """The code that the search holds: the level nearest the offset."""
    _checked(step=step)
    return min(CODES - 1, max(0, MIDSCALE + math.floor(offset / step + 0.5)))


def residual(offset, step):
    """Input offset left once the code is held."""
    return offset - step * (trim_code(offset, step) - MIDSCALE)


def residual_bound(step):
    """Within the DAC's range the residual lies within half a step."""
    _checked(step=step)
    return step / 2
