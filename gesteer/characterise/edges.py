"""Delay, slew, charge and energy of one input edge."""
from dataclasses import dataclass

import numpy as np

from ..measure import MeasureError

SETTLED = 0.02                 # share of the swing an output may still move at a window's end
LOW_SLEW = 0.2
HIGH_SLEW = 0.8


@dataclass
class Response:
    """One output's answer to one input edge: None where the output did not switch."""
    rising: bool
    delay: float
    slew: float
    step: float


def _cross(t, v, level, start, rising):
    """The first time after START at which V passes LEVEL in the given sense."""
    above = v >= level
    begin = np.searchsorted(t, start)
    for k in range(max(begin, 1), len(t)):
        if rising and above[k] and not above[k - 1]:
            return t[k - 1] + (level - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1])
        if not rising and not above[k] and above[k - 1]:
            return t[k - 1] + (level - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1])
    return None


def value_at(t, v, time):
    if not t[0] <= time <= t[-1]:
        raise MeasureError(f"time {time:g} s is outside the run ({t[0]:g} to {t[-1]:g} s)")
    return float(np.interp(time, t, v))


def response(t, v, start, mid_in, end, swing, what) -> Response:
    """An output's delay from the input's 50 % point MID_IN and its 20-80 % slew, both taken
    on the output's own levels before the edge (START) and at the window's END. An output that
    moves less than half of SWING did not switch; one still moving at END is refused."""
    before = value_at(t, v, start)
    after = value_at(t, v, end)
    step = after - before
    if abs(step) < swing / 2:
        return None
    late = value_at(t, v, end - 0.05 * (end - start))
    if abs(after - late) > SETTLED * abs(step):
        raise MeasureError(f"{what}: the output still moves {abs(after - late) * 1e3:.3g} mV "
                           "at the end of its window")
    rising = step > 0
    times = [_cross(t, v, before + share * step, start, rising)
             for share in (0.5, LOW_SLEW, HIGH_SLEW)]
    if None in times:
        raise MeasureError(f"{what}: the output does not cross its levels")
    return Response(rising, times[0] - mid_in, abs(times[2] - times[1]), abs(step))


def charge(t, i, start, end) -> float:
    """The integral of a current over [START, END], less its value at END over that time."""
    mask = (t > start) & (t < end)
    if mask.sum() < 3:
        raise MeasureError(f"fewer than three samples between {start:g} and {end:g} s")
    times = np.concatenate(([start], t[mask], [end]))
    values = np.concatenate(([value_at(t, i, start)], i[mask], [value_at(t, i, end)]))
    return float(np.trapezoid(values - values[-1], times))
