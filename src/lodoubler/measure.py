# ==============================================================================
# measure.py      tone, image, sequence, S11 and wake measurements
# ==============================================================================
import math

import numpy as np

F13 = 13e9
F26 = 26e9


class MeasureError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------
def check_wave(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("a waveform needs equal time and value arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("a waveform holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("waveform time does not increase")
    return time, value


def tone(time, value, freq, start, periods, points=64):
    """Phasor of value at freq over whole periods of the fundamental from start.

    The waveform is resampled on a uniform grid, so a harmonic of the
    fundamental does not leak into the bin.
    """
    time, value = check_wave(time, value)
    period = periods / F13
    stop = start + period
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasureError(f"window {start:.4e} to {stop:.4e} s lies outside the record")
    samples = int(round(period * F13 * points))
    grid = start + np.arange(samples) * (period / samples)
    level = np.interp(grid, time, value)
    return 2.0 / samples * np.sum(level * np.exp(-2j * math.pi * freq * grid))


def mean(time, value, start, stop):
    time, value = check_wave(time, value)
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15 or stop <= start:
        raise MeasureError("mean window lies outside the record")
    grid = np.linspace(start, stop, 2001)
    return float(np.mean(np.interp(grid, time, value)))


def wrap(degrees):
    return (degrees + 180.0) % 360.0 - 180.0


# ------------------------------------------------------------------------------
# Quadrature figures
# ------------------------------------------------------------------------------
def image_ratio_db(gain, dtheta_deg):
    if not (math.isfinite(gain) and math.isfinite(dtheta_deg)) or gain <= 0:
        raise MeasureError("gain ratio must be a positive number")
    c = math.cos(math.radians(dtheta_deg))
    ratio = (1 + gain * gain - 2 * gain * c) / (1 + gain * gain + 2 * gain * c)
    return 10 * math.log10(max(ratio, 1e-30))


def quadrature(phasor_i, phasor_q):
    """g = |Q|/|I| and the phase error from the nearest quadrature, in degrees.

    Q lagging I by 90 deg and Q leading I by 90 deg are both quadrature, and
    the error keeps its sign with the sense, so exchanging I and Q flips it.
    """
    if abs(phasor_i) == 0 or abs(phasor_q) == 0:
        raise MeasureError("an output has no tone")
    difference = wrap(math.degrees(np.angle(phasor_i) - np.angle(phasor_q)))
    nearest = 90.0 if difference >= 0 else -90.0
    return abs(phasor_q) / abs(phasor_i), difference - nearest


def sequence_error(phasors):
    """Largest error from a 90 deg lag of each step of the outputs in order, cyclic."""
    if len(phasors) < 2:
        raise MeasureError("a sequence needs two outputs or more")
    angles = [math.degrees(np.angle(p)) for p in phasors]
    steps = [wrap(angles[k] - angles[(k + 1) % len(angles)]) for k in range(len(angles))]
    return max(abs(wrap(step - 90.0)) for step in steps)


def s11_db(v_plus, v_minus, i_plus, i_minus, z0=100.0):
    """Differential reflection from phasors at the port (currents flow into the port)."""
    current = (i_plus - i_minus) / 2
    if abs(current) == 0:
        raise MeasureError("no current into the port")
    impedance = (v_plus - v_minus) / current
    gamma = (impedance - z0) / (impedance + z0)
    return 20 * math.log10(max(abs(gamma), 1e-15))


# ------------------------------------------------------------------------------
# Worst-case picks
# ------------------------------------------------------------------------------
def worst_high(values):
    values = [float(v) for v in values]
    if not values or not all(math.isfinite(v) for v in values):
        raise MeasureError("worst case of no values or of a value that is not a number")
    return max(values)


def worst_low(values):
    return -worst_high([-float(v) for v in values])


def worst_abs(values):
    return worst_high([abs(float(v)) for v in values])


# ------------------------------------------------------------------------------
# Wake-up
# ------------------------------------------------------------------------------
def crossings(time, value, level, rising=True):
    """Interpolated times at which value crosses level in one direction."""
    time, value = check_wave(time, value)
    below, above = value[:-1] < level, value[1:] >= level
    if not rising:
        below, above = value[:-1] >= level, value[1:] < level
    found = []
    for k in np.nonzero(below & above)[0]:
        pair = slice(k, k + 2)
        order = 1 if rising else -1
        found.append(float(np.interp(level, value[pair][::order], time[pair][::order])))
    return found


def peak_amplitude(time, value, start, stop):
    """Largest 26 GHz amplitude of one-period 13 GHz windows from start to stop.

    The windows step by one 26 GHz period, as in wake_time.
    """
    time, value = check_wave(time, value)
    steps = int((stop - 1 / F13 - start) * F26 + 1e-6) + 1
    if steps < 1:
        raise MeasureError("the span holds no whole 13 GHz period")
    return max(abs(tone(time, value, F26, start + k / F26, 1)) for k in range(steps))


def wake_time(time, lo_i, lo_q, enable_time, settle_window=2e-9, amplitude_db=1.0, phase_deg=1.0):
    """Time from enable to the centre of the last window that misses.

    Each window is one 13 GHz period of the differential outputs, stepped
    by one 26 GHz period. The 13 GHz feedthrough falls out of a window that
    long, and the final values are taken over the last settle_window.
    """
    time, lo_i = check_wave(time, lo_i)
    _, lo_q = check_wave(time, lo_q)
    end = time[-1]
    periods = int(settle_window * F13 + 1e-6)
    if periods < 1 or end - periods / F13 < enable_time:
        raise MeasureError("the record is too short for the final window")
    start = end - periods / F13
    final_i = tone(time, lo_i, F26, start, periods)
    final_q = tone(time, lo_q, F26, start, periods)
    _, final_theta = quadrature(final_i, final_q)
    last_miss = None
    t = enable_time
    steps = int((end - 1 / F13 - enable_time) * F26) + 1
    for k in range(steps):
        t = enable_time + k / F26
        pi = tone(time, lo_i, F26, t, 1)
        pq = tone(time, lo_q, F26, t, 1)
        miss = False
        for now, final in ((pi, final_i), (pq, final_q)):
            if abs(now) == 0 or abs(20 * math.log10(abs(now) / abs(final))) > amplitude_db:
                miss = True
        if not miss:
            _, theta = quadrature(pi, pq)
            miss = abs(theta - final_theta) > phase_deg
        if miss:
            last_miss = t + 0.5 / F13
    return 0.0 if last_miss is None else last_miss - enable_time
