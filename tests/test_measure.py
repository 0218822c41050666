# ==============================================================================
# test_measure.py      known answers of the measurements
# ==============================================================================
import math

import numpy as np
import pytest

from lodoubler import measure
from lodoubler.measure import F13, F26, MeasureError
from lodoubler.waves import read_table

STEP = 1 / F13 / 200


def outputs(stop, gain=1.0, theta=0.0, amplitude=0.3, feed=0.0, feed_phase=0.0):
    """Differential I and Q at 26 GHz with Q lagging I, plus 13 GHz feedthrough."""
    t = np.arange(0, stop, STEP)
    w = 2 * math.pi * F26
    lo_i = amplitude * np.cos(w * t) + feed * np.cos(w / 2 * t + feed_phase)
    lo_q = gain * amplitude * np.sin(w * t + np.radians(theta)) + feed * np.sin(w / 2 * t + feed_phase)
    return t, lo_i, lo_q


# ------------------------------------------------------------------------------
# Image ratio
# ------------------------------------------------------------------------------
def test_image_of_phase_error_alone():
    assert measure.image_ratio_db(1.0, 2.0) == pytest.approx(-35.16, abs=0.05)


def test_image_of_gain_error_alone():
    assert measure.image_ratio_db(1.02, 0.0) == pytest.approx(-40.09, abs=0.05)


def test_image_is_even_in_phase_and_gain():
    assert measure.image_ratio_db(1.0, -2.0) == pytest.approx(measure.image_ratio_db(1.0, 2.0))
    assert measure.image_ratio_db(1 / 1.02, 0.0) == pytest.approx(measure.image_ratio_db(1.02, 0.0))


def test_image_rejects_garbage():
    for gain, theta in ((0.0, 0.0), (-1.0, 0.0), (math.nan, 0.0), (1.0, math.inf)):
        with pytest.raises(MeasureError):
            measure.image_ratio_db(gain, theta)


# ------------------------------------------------------------------------------
# Tone, gain and phase
# ------------------------------------------------------------------------------
def test_tone_amplitude_and_phase():
    t = np.arange(0, 2e-9, STEP)
    v = 0.25 * np.cos(2 * math.pi * F26 * t - math.radians(30)) + 0.1 * np.cos(2 * math.pi * F13 * t) + 0.05
    phasor = measure.tone(t, v, F26, 1e-9, 4)
    assert abs(phasor) == pytest.approx(0.25, rel=1e-3)
    assert math.degrees(np.angle(phasor)) == pytest.approx(-30, abs=0.05)


def test_quadrature_gain_and_phase_known():
    t, lo_i, lo_q = outputs(1e-9, gain=1.02, theta=0.0)
    q = measure.tone(t, lo_q, F26, 0.2e-9, 4)
    i = measure.tone(t, lo_i, F26, 0.2e-9, 4)
    gain, theta = measure.quadrature(i, q)
    assert gain == pytest.approx(1.02, abs=1e-3)
    assert theta == pytest.approx(0.0, abs=0.02)


def test_phase_error_sign_flips_when_i_and_q_swap():
    i = np.exp(1j * 0.0)
    q = np.exp(-1j * math.radians(92.0))
    gain, theta = measure.quadrature(i, q)
    assert theta == pytest.approx(2.0, abs=1e-9)
    _, swapped = measure.quadrature(q, i)
    assert swapped == pytest.approx(-2.0, abs=1e-9)


def test_sequence_error_in_order_and_reversed():
    lag = [np.exp(-1j * math.radians(90 * k + (3 if k == 1 else 0))) for k in range(4)]
    assert measure.sequence_error(lag) == pytest.approx(3.0, abs=1e-9)
    assert measure.sequence_error(lag[::-1]) == pytest.approx(180.0, abs=3.01)


def test_s11_of_matched_open_and_short():
    v = 0.126
    assert measure.s11_db(v, -v, v / 50, -v / 50) < -200
    assert measure.s11_db(v, -v, 1e-12, -1e-12) == pytest.approx(0.0, abs=1e-6)
    # 100 ohm of one sign or another: a factor of two off is -9.5 dB
    assert measure.s11_db(v, -v, v / 100, -v / 100) == pytest.approx(20 * math.log10(1 / 3), abs=1e-6)
    assert measure.s11_db(v, -v, v / 25, -v / 25) == pytest.approx(20 * math.log10(1 / 3), abs=1e-6)


# ------------------------------------------------------------------------------
# Worst-case picks
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("values", [[1.1, 1.4, 0.9], [0.9, 1.4, 1.1], [1.4, 0.9, 1.1]])
def test_worst_high_in_any_order(values):
    assert measure.worst_high(values) == 1.4


@pytest.mark.parametrize("values", [[0.5, 0.3, 0.7], [0.7, 0.3, 0.5]])
def test_worst_low_in_any_order(values):
    assert measure.worst_low(values) == 0.3


@pytest.mark.parametrize("values", [[2.0, -3.0], [-3.0, 2.0]])
def test_worst_abs_in_both_orders(values):
    assert measure.worst_abs(values) == 3.0


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        measure.worst_high([])
    with pytest.raises(MeasureError):
        measure.worst_high([1.0, math.nan])


# ------------------------------------------------------------------------------
# Wake-up
# ------------------------------------------------------------------------------
def stepped(stop, step_time, phase_step=0.0, gain_step_db=0.0, feed=0.0, feed_phase=0.0):
    t = np.arange(0, stop, STEP)
    w = 2 * math.pi * F26
    after = t >= step_time
    amplitude = 0.3 * np.where(after, 1.0, 10 ** (-gain_step_db / 20))
    theta = np.where(after, 0.0, math.radians(phase_step))
    lo_i = amplitude * np.cos(w * t) + feed * np.cos(w / 2 * t + feed_phase)
    lo_q = amplitude * np.sin(w * t + theta) + feed * np.sin(w / 2 * t + feed_phase)
    return t, lo_i, lo_q


def test_wake_of_phase_step():
    t, lo_i, lo_q = stepped(10e-9, 6e-9, phase_step=2.0)
    assert measure.wake_time(t, lo_i, lo_q, 0.0) == pytest.approx(6.0e-9, abs=0.08e-9)


def test_wake_of_amplitude_step():
    t, lo_i, lo_q = stepped(10e-9, 4e-9, gain_step_db=1.2)
    assert measure.wake_time(t, lo_i, lo_q, 0.0) == pytest.approx(4.0e-9, abs=0.08e-9)


def test_wake_counts_from_enable():
    t, lo_i, lo_q = stepped(10e-9, 6e-9, phase_step=2.0)
    assert measure.wake_time(t, lo_i, lo_q, 2e-9) == pytest.approx(4.0e-9, abs=0.08e-9)


@pytest.mark.parametrize("feed_phase", np.radians([0, 45, 90, 135]))
def test_wake_ignores_feedthrough(feed_phase):
    feed = 0.3 * 10 ** (-25 / 20)
    t, lo_i, lo_q = stepped(10e-9, 3e-9, gain_step_db=3.0, feed=feed, feed_phase=feed_phase)
    assert measure.wake_time(t, lo_i, lo_q, 0.0) == pytest.approx(3.0e-9, abs=0.08e-9)


def test_wake_of_settled_output_is_zero():
    t, lo_i, lo_q = stepped(6e-9, 0.0)
    assert measure.wake_time(t, lo_i, lo_q, 0.0) == 0.0


def test_peak_amplitude_finds_an_overshoot():
    t, lo_i, _ = stepped(10e-9, 4e-9, gain_step_db=-3.0)
    peak = measure.peak_amplitude(t, lo_i, 0.0, t[-1])
    assert peak == pytest.approx(0.3 * 10 ** (3 / 20), rel=0.01)
    assert measure.peak_amplitude(t, lo_i, 5e-9, t[-1]) == pytest.approx(0.3, rel=0.01)


def test_crossings_in_each_direction():
    t = np.linspace(0, 10e-9, 1001)
    enable = np.where((t > 2e-9) & (t < 7e-9), 1.2, 0.0)
    rising = measure.crossings(t, enable, 0.6)
    falling = measure.crossings(t, enable, 0.6, rising=False)
    assert rising == [pytest.approx(2.005e-9, abs=0.01e-9)]
    assert falling == [pytest.approx(6.995e-9, abs=0.01e-9)]


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------
def test_tone_window_outside_record_fails():
    t = np.arange(0, 1e-9, STEP)
    with pytest.raises(MeasureError):
        measure.tone(t, np.cos(t), F26, 0.5e-9, 13)


def test_wave_with_nan_fails():
    t = np.arange(0, 1e-9, STEP)
    v = np.cos(t)
    v[5] = math.nan
    with pytest.raises(MeasureError):
        measure.tone(t, v, F26, 0.0, 4)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "absent.txt")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("time v(lo_ip)\n0 1\n1e-12 x\n2e-12 3\n")
    with pytest.raises(MeasureError):
        read_table(path)
    path.write_text("time v(lo_ip)\n0 1\n1e-12\n2e-12 3\n")
    with pytest.raises(MeasureError):
        read_table(path)
    path.write_text("")
    with pytest.raises(MeasureError):
        read_table(path)


def test_table_reads_columns(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text(" time  v(lo_ip)\n 0 1\n 1e-12 2\n 2e-12 3\n")
    table = read_table(path)
    assert list(table["v(lo_ip)"]) == [1.0, 2.0, 3.0]
