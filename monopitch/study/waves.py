"""Waveform measurements"""

import math
from bisect import bisect_left
from dataclasses import dataclass


class MeasureError(ValueError):
    pass


@dataclass(frozen=True)
class Wave:
    name: str
    time: tuple
    value: tuple

    def __post_init__(self):
        if len(self.time) != len(self.value):
            raise MeasureError(f"{self.name}: {len(self.time)} times against {len(self.value)} values")
        if len(self.time) < 2:
            raise MeasureError(f"{self.name}: fewer than two points")
        for number in (*self.time, *self.value):
            if not math.isfinite(number):
                raise MeasureError(f"{self.name}: a point is not a finite number")
        for earlier, later in zip(self.time, self.time[1:]):
            if later < earlier:
                raise MeasureError(f"{self.name}: time runs backwards at {later:.4g} s")

    @property
    def end(self):
        return self.time[-1]

    def at(self, time):
        """Value at a time, linear between points."""
        if not self.time[0] <= time <= self.time[-1]:
            raise MeasureError(f"{self.name}: {time:.4g} s lies outside the run")
        index = bisect_left(self.time, time)
        if self.time[index] == time:
            return self.value[index]
        before, after = index - 1, index
        share = (time - self.time[before]) / (self.time[after] - self.time[before])
        return self.value[before] + share * (self.value[after] - self.value[before])

    def span(self, start, stop):
        """Points from start to stop, with both ends interpolated."""
        if stop <= start:
            raise MeasureError(f"{self.name}: an empty span from {start:.4g} to {stop:.4g} s")
        inner = [(t, v) for t, v in zip(self.time, self.value) if start < t < stop]
        return [(start, self.at(start)), *inner, (stop, self.at(stop))]


def crossings(wave, level, edge="either", start=None, stop=None):
    """Times at which the wave passes the level, rising, falling or either."""
    if edge not in ("rise", "fall", "either"):
        raise MeasureError(f"unknown edge {edge}")
    start = wave.time[0] if start is None else start
    stop = wave.end if stop is None else stop
    found = []
    points = wave.span(start, stop)
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        rising = v0 < level <= v1
        falling = v0 > level >= v1
        if (rising and edge != "fall") or (falling and edge != "rise"):
            found.append(t0 + (level - v0) / (v1 - v0) * (t1 - t0))
    return found


def crossing(wave, level, edge, start=None, stop=None, nth=1):
    """The nth crossing of the level, which must exist."""
    found = crossings(wave, level, edge, start, stop)
    if len(found) < nth:
        raise MeasureError(f"{wave.name} does not {edge} through {level:.4g} V {nth} time(s)"
                           f" after {start if start is not None else wave.time[0]:.4g} s")
    return found[nth - 1]


def delay(cause, cause_edge, effect, effect_edge, level, start=None, stop=None):
    """Time from the cause's first crossing after start to the effect's first crossing after that."""
    begin = crossing(cause, level, cause_edge, start, stop)
    return crossing(effect, level, effect_edge, begin, stop) - begin


def transition(wave, edge, low, high, start=None, stop=None):
    """Time between the low and high levels on the first edge after start."""
    if not low < high:
        raise MeasureError(f"{wave.name}: low level {low} is not below high level {high}")
    first, second = (low, high) if edge == "rise" else (high, low)
    begin = crossing(wave, first, edge, start, stop)
    return crossing(wave, second, edge, begin, stop) - begin


def excursion(wave, level, side, start, stop):
    """Longest stretch from start to stop that the wave spends above or below the level, 0 for none."""
    if side not in ("above", "below"):
        raise MeasureError(f"unknown side {side}")
    sign = 1 if side == "above" else -1
    points = wave.span(start, stop)
    longest, entered = 0.0, None

    # Take a point within a nanovolt of the level as on it, because a span that starts at an
    # interpolated crossing would otherwise count rounding as an excursion.
    for index, (t1, v1) in enumerate(points):
        beyond = sign * (v1 - level) > 1e-9
        if index == 0:
            entered = t1 if beyond else None
            continue
        t0, v0 = points[index - 1]
        if beyond and entered is None:
            entered = t0 + (level - v0) / (v1 - v0) * (t1 - t0)
        elif not beyond and entered is not None:
            left = t0 + (level - v0) / (v1 - v0) * (t1 - t0)
            longest = max(longest, left - entered)
            entered = None
    if entered is not None:
        longest = max(longest, stop - entered)
    return longest


def settled(wave, target, band, start, stop):
    """Whether the wave stays within band of target from start to stop."""
    return all(abs(value - target) <= band for _, value in wave.span(start, stop))
