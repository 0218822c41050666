# ==============================================================================
# test_model.py      model fits and agreement figures
# ==============================================================================
import math
from pathlib import Path

import numpy as np
import pytest

from lodoubler import model, records
from lodoubler.measure import F13, F26, MeasureError

ROOT = Path(__file__).parent.parent


def sine(time, amplitude, freq, degrees=0.0):
    return amplitude * np.cos(2 * math.pi * freq * time + math.radians(degrees))


def record(**waves):
    time = np.arange(0, 3e-9, 0.25e-12)
    return {"time": time, **{name: wave(time) for name, wave in waves.items()}}


# ------------------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------------------
def test_agreement_is_the_largest_error_in_db():
    chain_mv = {"lo_ip": 200.0, "lo_qp": 200.0, "lo_in": 200.0, "lo_qn": 200.0}
    model_mv = {"lo_ip": 200.0, "lo_qp": 2 * 200.0, "lo_in": 200.0, "lo_qn": 200.0}
    assert model.agreement(model_mv, chain_mv) == pytest.approx(6.0206, abs=1e-3)


@pytest.mark.parametrize("high, low", [(1.1, 0.95), (0.95, 1.1)])
def test_agreement_picks_the_worst_in_either_order(high, low):
    chain_mv = dict.fromkeys(("lo_ip", "lo_qp", "lo_in", "lo_qn"), 100.0)
    model_mv = {"lo_ip": 100 * high, "lo_qp": 100.0, "lo_in": 100 * low, "lo_qn": 100.0}
    expected = max(abs(20 * math.log10(high)), abs(20 * math.log10(low)))
    assert model.agreement(model_mv, chain_mv) == pytest.approx(expected)


def test_agreement_of_a_silent_output_fails():
    chain_mv = dict.fromkeys(("lo_ip", "lo_qp", "lo_in", "lo_qn"), 100.0)
    model_mv = dict(chain_mv, lo_qn=0.0)
    with pytest.raises(MeasureError):
        model.agreement(model_mv, chain_mv)


def test_agreement_of_a_missing_output_fails():
    chain_mv = dict.fromkeys(("lo_ip", "lo_qp", "lo_in"), 100.0)
    with pytest.raises(KeyError):
        model.agreement(dict(chain_mv, lo_qn=100.0), chain_mv)


# ------------------------------------------------------------------------------
# Input admittance
# ------------------------------------------------------------------------------
def test_input_fit_returns_the_parallel_r_and_c():
    conductance, capacitance = 1 / 80.0, 50e-15
    admittance = complex(conductance, 2 * math.pi * F13 * capacitance)
    waves = {}
    for node, source, degrees in (("in_ip", "vmip", 90), ("in_in", "vmin", -90), ("in_qp", "vmqp", 0), ("in_qn", "vmqn", 180)):
        waves[f"v({node})"] = lambda t, d=degrees: sine(t, 0.15, F13, d)
        waves[f"i({source})"] = lambda t, d=degrees: sine(t, 0.15 * abs(admittance), F13, d + math.degrees(np.angle(admittance)))
    fitted = model.fit_input(record(**waves))
    assert fitted["r_in"] == pytest.approx(80.0, rel=1e-3)
    assert fitted["c_in"] == pytest.approx(50e-15, rel=1e-3)


def test_input_fit_without_conductance_fails():
    waves = {}
    for node, source in (("in_ip", "vmip"), ("in_in", "vmin"), ("in_qp", "vmqp"), ("in_qn", "vmqn")):
        waves[f"v({node})"] = lambda t: sine(t, 0.15, F13)
        waves[f"i({source})"] = lambda t: sine(t, 1e-3, F13, 90)
    with pytest.raises(MeasureError):
        model.fit_input(record(**waves))


# ------------------------------------------------------------------------------
# Front path
# ------------------------------------------------------------------------------
def front_record(tank_q_degrees=-90.0, tank_q_scale=1.0):
    pad, collector, tank = 0.16, 0.15, 5e-3
    return record(**{
        "v(in_ip)": lambda t: sine(t, pad, F13), "v(in_in)": lambda t: sine(t, pad, F13, 180),
        "v(in_qp)": lambda t: sine(t, pad, F13, -90), "v(in_qn)": lambda t: sine(t, pad, F13, 90),
        "v(c13ip)": lambda t: sine(t, collector, F13), "v(c13in)": lambda t: sine(t, collector, F13, 180),
        "v(c13qp)": lambda t: sine(t, collector, F13, -90), "v(c13qn)": lambda t: sine(t, collector, F13, 90),
        "v(coip)": lambda t: sine(t, tank, F26) + sine(t, 1e-5, F13),
        "v(coin)": lambda t: sine(t, tank, F26, 180),
        "v(coqp)": lambda t: sine(t, tank * tank_q_scale, F26, tank_q_degrees),
        "v(coqn)": lambda t: sine(t, tank * tank_q_scale, F26, tank_q_degrees + 180),
    })


def test_front_fit_gives_gain_conversion_and_leak():
    impedance = {"r_core": 30.0, "x_core": 0.0}
    load = {"g": 1 / 30.0, "c": 0.0}
    figures = model.fit_front(front_record(), impedance, load)
    assert figures["gain13"] == pytest.approx(0.15 / 0.16, rel=1e-3)
    # 30 ohm into 30 ohm halves the open-circuit level
    assert figures["conversion"] == pytest.approx(2 * 5e-3 / 0.15 ** 2, rel=1e-3)
    assert figures["tank_leak"] == pytest.approx(1e-5 / 0.15, rel=1e-3)
    assert figures["phase_error"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("degrees, error", [(-92.0, 2.0), (-88.0, -2.0)])
def test_front_fit_keeps_the_sign_of_the_phase_error(degrees, error):
    figures = model.fit_front(front_record(tank_q_degrees=degrees, tank_q_scale=1.02), {"r_core": 0, "x_core": 0}, {"g": 1e-3, "c": 0})
    assert figures["phase_error"] == pytest.approx(error, abs=1e-3)
    assert figures["gain_error"] == pytest.approx(0.02, abs=1e-4)


def test_front_fit_of_a_missing_node_fails():
    table = front_record()
    del table["v(coqn)"]
    with pytest.raises(MeasureError):
        model.fit_front(table, {"r_core": 0, "x_core": 0}, {"g": 1e-3, "c": 0})


# ------------------------------------------------------------------------------
# Wake-up
# ------------------------------------------------------------------------------
def step(time, start, delay, tau, low, high):
    rise = np.clip(time - start - delay, 0, None)
    return low + (high - low) * (1 - np.exp(-rise / tau))


def test_delay_and_lag_recovers_a_delayed_first_order_step():
    time = np.arange(0, 16e-9, 5e-12)
    wave = step(time, 1e-9, 3e-9, 0.4e-9, 0.0, 2.0)
    _, _, times = model.settling(time, wave, 1e-9)
    delay, tau = model.delay_and_lag(times)
    assert delay == pytest.approx(3e-9, abs=10e-12)
    assert tau == pytest.approx(0.4e-9, rel=0.02)


def test_settling_of_a_falling_supply_current_reads_as_a_rise():
    time = np.arange(0, 16e-9, 5e-12)
    wave = step(time, 1e-9, 2e-9, 0.3e-9, -1e-6, -15e-3)
    start, final, times = model.settling(time, wave, 1e-9)
    assert start == pytest.approx(-1e-6, rel=1e-3)
    assert final == pytest.approx(-15e-3, rel=1e-3)
    assert times[1] == pytest.approx(2e-9 + 0.3e-9 * math.log(2), abs=10e-12)


def test_settling_that_never_moves_fails():
    time = np.arange(0, 16e-9, 5e-12)
    with pytest.raises(MeasureError):
        model.settling(time, np.full_like(time, 3e-3), 1e-9)


def test_settling_that_never_arrives_fails():
    time = np.arange(0, 16e-9, 5e-12)
    wave = step(time, 1e-9, 14.8e-9, 2e-9, 0.0, 1.0)
    wave[-100:] = 0.0
    with pytest.raises(MeasureError):
        model.settling(time, wave, 1e-9)


# ------------------------------------------------------------------------------
# Decks and levels
# ------------------------------------------------------------------------------
def test_top_parameters_are_read_from_the_top_level():
    found = model.top_parameters(ROOT)
    assert found["l13"] == "0.52n"
    assert found["ltank"] == "1.5n"
    assert found["l26"] == "0.41n"


def test_top_level_without_an_inductor_fails(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice/lo_doubler.spice").write_text(".subckt lo_doubler VDD VSS\n+ l13=0.52n ltank=1.5n\n.ends\n")
    with pytest.raises(MeasureError):
        model.top_parameters(tmp_path)


def test_model_card_holds_every_parameter():
    card = model.model_card({"gain13": 0.9, "t_late": 5.3e-9})
    assert card.splitlines() == [".model lo_doubler_fit lo_doubler", "+ gain13=0.9", "+ t_late=5.3e-09"]


@pytest.mark.parametrize("level, ratio", [(-5, 1.0), (-2, 10 ** (3 / 20)), (-8, 10 ** (-3 / 20))])
def test_source_emf_follows_the_level(level, ratio):
    assert records.emf(level) == pytest.approx(0.2515 * ratio)


# ------------------------------------------------------------------------------
# Compression
# ------------------------------------------------------------------------------
def compression_record(tank, out):
    return record(**{
        "v(coip)": lambda t: sine(t, tank, F26), "v(coin)": lambda t: sine(t, tank, F26, 180),
        "v(coqp)": lambda t: sine(t, tank, F26, -90), "v(coqn)": lambda t: sine(t, tank, F26, 90),
        "v(lo_ip)": lambda t: sine(t, out, F26, 30), "v(lo_in)": lambda t: sine(t, out, F26, 210),
        "v(lo_qp)": lambda t: sine(t, out, F26, -60), "v(lo_qn)": lambda t: sine(t, out, F26, 120),
    })


def test_compression_gives_the_3_db_level():
    # 5 mV at a gain of 40 would be 200 mV; 141.4 mV is 3 dB down
    fitted = model.fit_compression(compression_record(5e-3, 0.2 / math.sqrt(2)), 40.0)
    assert fitted["a_sat"] == pytest.approx(0.2, rel=1e-3)
    assert fitted["ratio"] == pytest.approx(1 / math.sqrt(2), rel=1e-3)


def test_no_compression_gives_a_level_far_above_the_output():
    fitted = model.fit_compression(compression_record(5e-3, 0.2), 40.0)
    assert fitted["a_sat"] >= 100.0


def test_compression_of_a_silent_output_fails():
    with pytest.raises(MeasureError):
        model.fit_compression(compression_record(5e-3, 0.0), 40.0)


# ------------------------------------------------------------------------------
# Delay reset and burst trains
# ------------------------------------------------------------------------------
def second_delay(delay, tau, on_time, gap, reset):
    at_rise = (1 - 2 ** (-on_time / delay)) * math.exp(-gap / reset)
    return delay * math.log2((1 - at_rise) / 0.5) + tau * math.log(2)


def test_reset_time_recovers_the_discharge():
    t50 = second_delay(4e-9, 0.4e-9, 16e-9, 3e-9, 2e-9)
    assert model.reset_time(4e-9, 0.4e-9, 16e-9, 3e-9, t50) == pytest.approx(2e-9, rel=1e-6)


def test_reset_time_of_a_full_discharge_is_short():
    assert model.reset_time(4e-9, 0.4e-9, 16e-9, 3e-9, 4.4e-9) == pytest.approx(3e-9 / 5)


def test_reset_time_of_an_immediate_second_rise_is_the_bound():
    # Still above half way when EN rises again: only a lower bound is known
    bound = -3e-9 / math.log(0.5 / (1 - 2 ** -4))
    assert model.reset_time(4e-9, 0.4e-9, 16e-9, 3e-9, 0.2e-9) == pytest.approx(bound)


def test_enable_train_steps_at_the_burst_edges():
    source, stop = records.enable_train(((12, 3), (12, 0)))
    assert source == "ven en_s 0 pwl(0 0 2.0n 0 2.03n {vdd} 14.0n {vdd} 14.03n 0 17.0n 0 17.03n {vdd})"
    assert stop == pytest.approx(29.0)


@pytest.mark.parametrize("r_core, x_core, g26, c26, expected", [
    (30.0, 0.0, 1 / 30.0, 0.0, 2.0),
    (0.0, -40.0, 0.0, 100e-15, 1 + 40 * 2 * math.pi * F26 * 100e-15),
    (0.0, 40.0, 0.0, 100e-15, 1 - 40 * 2 * math.pi * F26 * 100e-15),
])
def test_load_factor_of_the_tank(r_core, x_core, g26, c26, expected):
    assert model.load_factor(r_core, x_core, g26, c26) == pytest.approx(abs(expected))


# ------------------------------------------------------------------------------
# buffer26 wake-up from its output envelope
# ------------------------------------------------------------------------------
EDGES = (1e-9, 17e-9, 20e-9)
RISE = (1e-9,)


def enable_wave(time, edges=EDGES):
    level = np.zeros_like(time)
    for start, stop in zip(edges[::2], edges[1::2] + (time[-1] + 1,)):
        level[(time >= start) & (time < stop)] = 1.2
    return level


def late_record(share, edges=EDGES, amplitude=0.15, stop=36e-9):
    """Differential I and Q outputs whose 26 GHz amplitude follows share(time)."""
    time = np.arange(0, stop, 0.25e-12)
    level = amplitude * share(time)
    waves = {
        "v(lo_ip)": sine(time, level, F26), "v(lo_in)": -sine(time, level, F26),
        "v(lo_qp)": sine(time, level, F26, -90), "v(lo_qn)": -sine(time, level, F26, -90),
    }
    return {"time": time, "v(en)": enable_wave(time, edges), **{name: 0.6 + wave for name, wave in waves.items()}}


def test_envelope_of_a_steady_tone_is_its_amplitude():
    table = late_record(lambda t: np.ones_like(t))
    time, level = model.envelope(table, 0.0, table["time"][-1])
    assert np.allclose(level, 2 * 0.15, rtol=1e-3)
    assert time[0] == pytest.approx(0.5 / F13)
    assert time[1] - time[0] == pytest.approx(1 / F26)
    assert time[-1] + 0.5 / F13 <= table["time"][-1]


def test_envelope_between_close_edges_fails():
    with pytest.raises(MeasureError):
        model.envelope(late_record(lambda t: np.ones_like(t)), 5e-9, 5e-9 + 1 / F13)


def test_envelope_follows_a_step_of_amplitude():
    table = late_record(lambda t: np.where(t < 10e-9, 0.5, 1.0))
    time, level = model.envelope(table, 0.0, table["time"][-1])
    assert level[time < 9.9e-9] == pytest.approx(0.15, rel=1e-3)
    assert level[time > 10.1e-9] == pytest.approx(0.3, rel=1e-3)


def burst_share(delay, tau, reset):
    """Delayed first-order rise, and the shorter second rise of a partly discharged timer."""
    first, fall, second = EDGES
    second_t50 = second_delay(delay, tau, fall - first, second - fall, reset)
    second_delay_s = second_t50 - tau * math.log(2)

    def share(time):
        return np.where(time < fall, step(time, first, delay, tau, 0.0, 1.0),
                        np.where(time < second, 0.0, step(time, second, second_delay_s, tau, 0.0, 1.0)))
    return share


def rise_record(delay, tau, stop=16e-9):
    """The buffer26 record: EN rises once and the outputs follow a delayed first-order rise."""
    return late_record(lambda t: step(t, RISE[0], delay, tau, 0.0, 1.0), edges=RISE, stop=stop)


def test_late_fit_recovers_delay_and_lag():
    fitted = model.fit_late(rise_record(6e-9, 0.6e-9), 1.2, 0.0)
    assert fitted["t_late"] == pytest.approx(6e-9, abs=20e-12)
    assert fitted["tau_late"] == pytest.approx(0.6e-9, rel=0.03)


@pytest.mark.parametrize("delay", [4e-9, 8e-9])
def test_late_fit_follows_the_delay(delay):
    fitted = model.fit_late(rise_record(delay, 0.5e-9), 1.2, 0.0)
    assert fitted["t_late"] == pytest.approx(delay, abs=20e-12)


def test_late_fit_of_an_enable_that_falls_fails():
    with pytest.raises(MeasureError):
        model.fit_late(late_record(burst_share(6e-9, 0.6e-9, 2e-9)), 1.2, 0.0)


def test_late_fit_of_a_silent_buffer_fails():
    with pytest.raises(MeasureError):
        model.fit_late(late_record(lambda t: np.zeros_like(t), edges=RISE, stop=16e-9), 1.2, 0.0)


def test_late_fit_of_a_missing_output_fails():
    table = rise_record(6e-9, 0.6e-9)
    del table["v(lo_qn)"]
    with pytest.raises(MeasureError):
        model.fit_late(table, 1.2, 0.0)


def test_late_fit_of_a_buffer_awake_before_its_drive_fails():
    with pytest.raises(MeasureError):
        model.fit_late(rise_record(6e-9, 0.6e-9), 1.2, 7.0)


def test_late_span_brackets_the_supply_current_rise():
    drive_ns, stop_ns = model.late_span(wake_record(), 1.2)
    first = 1e-9
    t10 = 6e-9 + 0.6e-9 * math.log(10 / 9)
    t90 = 6e-9 + 0.6e-9 * math.log(10)
    assert drive_ns == pytest.approx(1e9 * (first + t10) - model.DRIVE_LEAD_NS, abs=0.02)
    assert stop_ns == pytest.approx(1e9 * (first + t90) + model.LATE_TAIL_NS, abs=0.02)


# ------------------------------------------------------------------------------
# Supply currents and timer resets from the quiet wake record
# ------------------------------------------------------------------------------
def wake_record():
    """Supply currents of the quiet chain under the EN train, drawn as positive currents out of each source."""
    time = np.arange(0, model.WAKE_NS * 1e-9, 5e-12)
    bias = 1e-6 + 2e-3 * enable_wave(time) / 1.2
    front = 2e-6 + 13e-3 * burst_share(3e-9, 0.4e-9, 2.5e-9)(time)
    late = 3e-6 + 17e-3 * burst_share(6e-9, 0.6e-9, 2e-9)(time)
    return {"time": time, "v(en)": enable_wave(time), "i(vddb)": -bias, "i(vdd13)": -front, "i(vdd26)": -late}


def test_wake_fit_gives_both_resets_and_the_currents():
    fitted = model.fit_wake(wake_record(), 1.2)
    assert fitted["t_front"] == pytest.approx(3e-9, abs=20e-12)
    assert fitted["tau_front"] == pytest.approx(0.4e-9, rel=0.03)
    assert fitted["reset_front"] == pytest.approx(2.5e-9, rel=0.05)
    assert fitted["reset_late"] == pytest.approx(2e-9, rel=0.05)
    assert fitted["i_off"] == pytest.approx(6e-6, rel=1e-3)
    assert fitted["i_bias"] == pytest.approx(2e-3, rel=1e-3)
    assert fitted["i_front"] == pytest.approx(13e-3, rel=1e-3)
    assert fitted["i_late"] == pytest.approx(17e-3, rel=1e-3)
