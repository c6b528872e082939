"""Waveform arithmetic"""

import bisect

from spicedata import SpiceDataError


class WaveformError(SpiceDataError):
    pass


def crossings(time, wave, level, rising=True):
    """Times where wave crosses level in one direction, by linear interpolation"""
    if len(time) != len(wave) or len(time) < 2:
        raise WaveformError("waveform too short or columns of unequal length")
    found = []
    for index in range(1, len(time)):
        before, after = wave[index - 1], wave[index]
        if rising and before < level <= after or not rising and before > level >= after:
            share = (level - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def value_at(time, wave, instant):
    """Linear interpolation of wave at one instant inside the record"""
    if not time[0] <= instant <= time[-1]:
        raise WaveformError(f"instant {instant:.4g} s outside the record {time[0]:.4g} to {time[-1]:.4g} s")
    index = bisect.bisect_left(time, instant)
    if time[index] == instant:
        return wave[index]
    share = (instant - time[index - 1]) / (time[index] - time[index - 1])
    return wave[index - 1] + share * (wave[index] - wave[index - 1])


def average(time, wave, start, stop):
    """Time average of wave from start to stop (trapezoids, ends interpolated)"""
    if not stop > start:
        raise WaveformError("empty averaging window")
    points = [(start, value_at(time, wave, start))]
    first = bisect.bisect_right(time, start)
    last = bisect.bisect_left(time, stop)
    points += [(time[index], wave[index]) for index in range(first, last)]
    points.append((stop, value_at(time, wave, stop)))
    area = 0.0
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        area += 0.5 * (v0 + v1) * (t1 - t0)
    return area / (stop - start)
