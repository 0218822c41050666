# ==============================================================================
# model.py      block fits, model runs and agreement with the chain
# ==============================================================================
import math
import re
from pathlib import Path

import numpy as np

from . import chain, measure
from .bench import entry, environment, run_deck
from .chain import OUTPUTS
from .measure import F13, F26, MeasureError
from .waves import column

CODES = range(8)
FRONT_NS = 3.0
COMPRESSION_NS = 2.0
BLOCK_PERIODS = 13
WAKE_NS = 30.0
WAKE_ENABLE_NS = 1.0
WAKE_ON_NS = 16.0
WAKE_GAP_NS = 3.0
DRIVE_LEAD_NS = 1.5
LATE_TAIL_NS = 5.0
FAST_RELTOL = 1e-3
NOMINAL_EMF = 0.2515
FIXED = {"v_edge": 0.02, "r_iref": 20.5e3}


# ------------------------------------------------------------------------------
# Shared deck parts
# ------------------------------------------------------------------------------
def top_parameters(root):
    """Inductor values from the .subckt line of the top level."""
    text = (root / "spice/lo_doubler.spice").read_text()
    match = re.search(r"^\.subckt\s+lo_doubler\b(.*?)\n(?!\+)", text, re.M | re.S | re.I)
    if not match:
        raise MeasureError("spice/lo_doubler.spice holds no .subckt lo_doubler")
    found = dict(re.findall(r"(\w+)=(\S+)", match.group(1)))
    for name in ("l13", "ltank", "l26"):
        if name not in found:
            raise MeasureError(f"the top level gives no {name}")
    return found


def preamble(title, root, header, netlist, inductors, code=4):
    return f"""* {title}
.include {header}
.include {netlist}
.include {root}/spice/testbench.spice
.param l13={inductors['l13']} ltank={inductors['ltank']} l26={inductors['l26']} code={code}
.option method=gear reltol=1e-4

* reference and trim
Vrefrail  refrail  0        {{vdd}}
Iref      refrail  IREF     20u
Rleak     IREF     0        1meg
Vtrim2    TRIM2    0        {{vdd*floor(code/4)}}
Vtrim1    TRIM1    0        {{vdd*(floor(code/2) - 2*floor(code/4))}}
Vtrim0    TRIM0    0        {{vdd*(code - 2*floor(code/2))}}
"""


BIAS = """
xbias     VDDB 0 IREF EN TRIM2 TRIM1 TRIM0 VB13 VG VB26
+         CF CS2 CS1 CS0 CD2 CD1 CD0                                bias
"""

BUFFER13 = """
xbufi     VDD13 0 XIP XIN C13IP C13IN L13IP L13IN VB13              buffer13
xbufq     VDD13 0 XQP XQN C13QP C13QN L13QP L13QN VB13              buffer13
Xl13ip    L13IP    C13IP    ind l={l13} q=12 f=13e9
Xl13in    L13IN    C13IN    ind l={l13} q=12 f=13e9
Xl13qp    L13QP    C13QP    ind l={l13} q=12 f=13e9
Xl13qn    L13QN    C13QN    ind l={l13} q=12 f=13e9
"""

TANKS = """
Xtanki    COIP     COIN     0        ind_ct l={ltank} q=15 f=26e9
Xtankq    COQP     COQN     0        ind_ct l={ltank} q=15 f=26e9
"""

CORE = """
xcore     0 C13IP C13IN C13QP C13QN VG COIP COIN COQP COQN          doubler_core
""" + TANKS

BUFFER26 = """
xb26i     VDD26 0 BIP COIN LO_IP LO_IN L26IP L26IN VB26
+         CF CS2 CS1 CS0 CD2 CD1 CD0                                buffer26
xb26q     VDD26 0 COQP COQN LO_QP LO_QN L26QP L26QN VB26
+         CF CS2 CS1 CS0 CD2 CD1 CD0                                buffer26
Xl26ip    L26IP    LO_IP    ind l={l26} q=15 f=26e9
Xl26in    L26IN    LO_IN    ind l={l26} q=15 f=26e9
Xl26qp    L26QP    LO_QP    ind l={l26} q=15 f=26e9
Xl26qn    L26QN    LO_QN    ind l={l26} q=15 f=26e9
Xload     LO_IP LO_IN LO_QP LO_QN  lo_load
"""


def drive(emf):
    """Both 13 GHz ports with a zero-volt sense source into each input."""
    return f"""
xdrvi     s_ip s_in b_ip b_in IN_IP IN_IN  drive13 emf={emf} phase=90
xdrvq     s_qp s_qn b_qp b_qn IN_QP IN_QN  drive13 emf={emf} phase=0
Vmip      IN_IP    XIP      0
Vmin      IN_IN    XIN      0
Vmqp      IN_QP    XQP      0
Vmqn      IN_QN    XQN      0
"""


# ------------------------------------------------------------------------------
# Block decks
# ------------------------------------------------------------------------------
SUPPLY_STEP = 0.05


def buffer26_deck(root, header, netlist, inductors, vdd):
    """buffer26 gain and input admittance at each code, small signal."""
    text = preamble("buffer26 gain and input admittance per code", root, header, netlist, inductors)
    text += f"""
Vddb      VDDB     0        {{vdd}}
Vdd26     VDD26    0        {{vdd}}
Ven       EN       0        {{vdd}}
""" + BIAS + """
* Each core output is a source behind 30 ohm on the real tanks
Vsip      sip      0        dc 0 ac 1
Vsin      sin      0        dc 0 ac 1 180
Rsip      sip      COIP     30
Rsin      sin      COIN     30
Rsqp      COQP     0        30
Rsqn      COQN     0        30
Vinp      COIP     BIP      0
""" + TANKS + BUFFER26 + f"""
.control
* one operating point per code, read at 13 and 26 GHz
foreach code 0 1 2 3 4 5 6 7
  alterparam code = $code
  reset
  ac lin 14 13e9 26e9
  let gain = v(LO_IP)/v(COIP)
  let admittance = i(Vinp)/v(BIP)
  let g13 = mag(gain[0])
  let g26 = mag(gain[13])
  let yr = real(admittance[13])
  let yc = imag(admittance[13])/(2*pi*26e9)
  echo "gain13_code$code = $&g13"
  echo "gain26_code$code = $&g26"
  echo "g26_code$code = $&yr"
  echo "c26_code$code = $&yc"
end

* LO pin level at code 4
alterparam code = 4
reset
op
let lo_drop = v(VDDB) - v(LO_IP)
echo "lo_drop_code4 = $&lo_drop"

* gain at code 7 with the supply lowered
alterparam code = 7
alterparam vdd = {vdd - SUPPLY_STEP:.6g}
reset
ac lin 1 26e9 26e9
let g26 = mag(v(LO_IP)/v(COIP))
echo "gain26_low_supply = $&g26"
.endc
.end
"""
    return text


def tank_drive(emf, delay_ns=0.0):
    """Each core output as a 26 GHz source behind 30 ohm on the real tanks."""
    return f"""
Vsip      sip      0        sin(0 {emf:.6g} 26g {delay_ns:.4g}n 0 90)
Vsin      sin      0        sin(0 {emf:.6g} 26g {delay_ns:.4g}n 0 -90)
Vsqp      sqp      0        sin(0 {emf:.6g} 26g {delay_ns:.4g}n 0 0)
Vsqn      sqn      0        sin(0 {emf:.6g} 26g {delay_ns:.4g}n 0 180)
Rsip      sip      COIP     30
Rsin      sin      COIN     30
Rsqp      sqp      COQP     30
Rsqn      sqn      COQN     30
Vinp      COIP     BIP      0
"""


ENABLE_TRAIN = f"""
Vlog      vlog     0        {{vdd}}
Ven       en_s     0        pulse(0 {{vdd}} {WAKE_ENABLE_NS}n 30p 30p {WAKE_ON_NS}n {WAKE_ON_NS + WAKE_GAP_NS}n)
xdrven    EN       en_s     vlog     0        sg13g2_buf_1
"""

ENABLE_RISE = f"""
Vlog      vlog     0        {{vdd}}
Ven       en_s     0        pulse(0 {{vdd}} {WAKE_ENABLE_NS}n 30p 30p 1 2)
xdrven    EN       en_s     vlog     0        sg13g2_buf_1
"""


def compression_deck(root, header, netlist, inductors, emf):
    """buffer26 at code 7 driven at the tank level of the chain."""
    text = preamble("buffer26 at code 7, large signal", root, header, netlist, inductors, code=7)
    text += """
Vddb      VDDB     0        {vdd}
Vdd26     VDD26    0        {vdd}
Ven       EN       0        {vdd}
""" + BIAS + tank_drive(emf) + TANKS + BUFFER26
    saved = "v(COIP) v(COIN) v(COQP) v(COQN) v(LO_IP) v(LO_IN) v(LO_QP) v(LO_QN)"
    return text + chain.transient("compression", COMPRESSION_NS, "0.5p", saved)


def front_deck(root, header, netlist, inductors, load, emf):
    """buffer13 and core in steady state, loaded by buffer26's input admittance."""
    text = preamble("buffer13 and core with buffer26's input admittance", root, header, netlist, inductors)
    text += """
Vddb      VDDB     0        {vdd}
Vdd13     VDD13    0        {vdd}
Ven       EN       0        {vdd}
""" + drive(emf) + BIAS + BUFFER13 + CORE
    text += "\n* buffer26 input admittance at code 4\n"
    for node in ("COIP", "COIN", "COQP", "COQN"):
        text += f"R26{node.lower()}  {node}  0  {1 / load['g']:.6g}\n"
        text += f"C26{node.lower()}  {node}  0  {load['c']:.6g}\n"
    probes = ("IN_IP IN_IN IN_QP IN_QN C13IP C13IN C13QP C13QN COIP COIN COQP COQN").split()
    currents = ("Vmip", "Vmin", "Vmqp", "Vmqn", "Vdd13", "Vddb")
    saved = " ".join(f"v({p})" for p in probes) + " " + " ".join(f"i({c})" for c in currents)
    return text + chain.transient("front", FRONT_NS, "0.5p", saved)


def impedance_deck(root, header, netlist, inductors):
    """Source impedance of the core and tank at 26 GHz, inputs quiet."""
    text = preamble("core and tank source impedance", root, header, netlist, inductors)
    text += """
Vddb      VDDB     0        {vdd}
Vdd13     VDD13    0        {vdd}
Ven       EN       0        {vdd}
""" + drive(0) + BIAS + BUFFER13 + CORE + """
Iinji     COIN     COIP     dc 0 ac 0
Iinjq     COQN     COQP     dc 0 ac 0

.control
"""
    # One path driven at a time, differential current of 1 A
    for path in ("i", "q"):
        text += f"""alter Iinj{path} acmag = 1
ac lin 1 26e9 26e9
let z = (v(CO{path.upper()}P) - v(CO{path.upper()}N))/2
let zr = real(z)
let zx = imag(z)
echo "r_core_{path} = $&zr"
echo "x_core_{path} = $&zx"
alter Iinj{path} acmag = 0
"""
    return text + ".endc\n.end\n"


def wake_deck(root, header, netlist, inductors):
    """Supply currents after EN rises, falls and rises again, inputs quiet."""
    text = preamble("wake-up with the inputs quiet", root, header, netlist, inductors)
    text += f"""
Vddb      VDDB     0        {{vdd}}
Vdd13     VDD13    0        {{vdd}}
Vdd26     VDD26    0        {{vdd}}
""" + ENABLE_TRAIN + """
Vshort    COIP     BIP      0
""" + drive(0) + BIAS + BUFFER13 + CORE + BUFFER26
    return text + chain.transient("wake", WAKE_NS, "50p", "v(EN) i(Vddb) i(Vdd13) i(Vdd26)")


def late_deck(root, header, netlist, inductors, emf, span):
    """buffer26 at code 7 driven at its tank level while EN rises once."""
    drive_ns, stop_ns = span
    text = preamble("buffer26 wake-up with its input driven", root, header, netlist, inductors, code=7)

    # Only the timing of the normalised envelope is fitted from this run, so
    # the looser tolerance is used to take time steps twice as long. The
    # amplitude reads about a fifth low at this step.
    text += f"""
.option reltol={FAST_RELTOL:g}

Vddb      VDDB     0        {{vdd}}
Vdd26     VDD26    0        {{vdd}}
""" + ENABLE_RISE + BIAS + tank_drive(emf, drive_ns) + TANKS + BUFFER26
    return text + chain.transient("late", stop_ns, "2p", "v(EN) v(LO_IP) v(LO_IN) v(LO_QP) v(LO_QN)")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def echoed(folder, name, text):
    """Run a deck and read its 'name = value' lines."""
    found = {}
    for line in run_deck(folder, name, text).splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{name}: {match.group(1)} is not a number") from None
    return found


def pick(values, name):
    if name not in values or not math.isfinite(values[name]):
        raise MeasureError(f"no figure {name}")
    return values[name]


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------
def window(table):
    time = column(table, "time")
    return time, time[-1] - BLOCK_PERIODS / F13


def differential_tone(table, plus, minus, freq):
    time, start = window(table)
    wave = column(table, f"v({plus})") - column(table, f"v({minus})")
    return measure.tone(time, wave, freq, start, BLOCK_PERIODS) / 2


def fit_input(table):
    """Input admittance per side at 13 GHz, mean of the four inputs."""
    time, start = window(table)
    admittance = []
    for node, source in (("in_ip", "vmip"), ("in_in", "vmin"), ("in_qp", "vmqp"), ("in_qn", "vmqn")):
        voltage = measure.tone(time, column(table, f"v({node})"), F13, start, BLOCK_PERIODS)
        current = measure.tone(time, column(table, f"i({source})"), F13, start, BLOCK_PERIODS)
        admittance.append(current / voltage)
    mean = sum(admittance) / len(admittance)
    if mean.real <= 1e-3 * abs(mean):
        raise MeasureError("the inputs show no conductance")
    return {"r_in": 1 / mean.real, "c_in": mean.imag / (2 * math.pi * F13)}


def load_factor(r_core, x_core, g26, c26):
    """|1 + Z_core Y_26|, by which buffer26's input lowers the open-circuit tank level."""
    return abs(1 + complex(r_core, x_core) * complex(g26, 2 * math.pi * F26 * c26))


def fit_front(table, impedance, load):
    """buffer13 gain, core conversion, I/Q error and feedthrough at the tank."""
    pad_i = differential_tone(table, "in_ip", "in_in", F13)
    pad_q = differential_tone(table, "in_qp", "in_qn", F13)
    col_i = differential_tone(table, "c13ip", "c13in", F13)
    col_q = differential_tone(table, "c13qp", "c13qn", F13)
    tank_i = differential_tone(table, "coip", "coin", F26)
    tank_q = differential_tone(table, "coqp", "coqn", F26)
    gain, theta = measure.quadrature(tank_i, tank_q)

    # Open-circuit tank level from the loaded one
    loading = load_factor(impedance["r_core"], impedance["x_core"], load["g"], load["c"])
    pad = (abs(pad_i) + abs(pad_q)) / 2
    collector = (abs(col_i) + abs(col_q)) / 2
    tank = (abs(tank_i) + abs(tank_q)) / 2

    # 13 GHz left at each tank node, against the collector swing
    time, start = window(table)
    leak = []
    for node, swing in (("coip", col_i), ("coin", col_i), ("coqp", col_q), ("coqn", col_q)):
        level = measure.tone(time, column(table, f"v({node})"), F13, start, BLOCK_PERIODS)
        leak.append(abs(level) / abs(swing))
    return {
        "gain13": collector / pad,
        "conversion": tank * loading / collector ** 2,
        "gain_error": gain - 1,
        "phase_error": theta,
        "tank_leak": measure.worst_high(leak),
        "pad_mv": 1000 * pad,
        "tank_mv": 1000 * tank,
    }


def fit_compression(table, small_signal_gain):
    """Output amplitude at which the large-signal gain falls 3 dB below the AC gain."""
    tank = (abs(differential_tone(table, "coip", "coin", F26)) + abs(differential_tone(table, "coqp", "coqn", F26))) / 2
    out = (abs(differential_tone(table, "lo_ip", "lo_in", F26)) + abs(differential_tone(table, "lo_qp", "lo_qn", F26))) / 2
    if tank <= 0 or out <= 0:
        raise MeasureError("the large-signal buffer26 run shows no 26 GHz level")
    ratio = out / (tank * small_signal_gain)
    linear = small_signal_gain * tank

    # No compression seen: a saturation level far above any output
    a_sat = linear / math.sqrt(1 / ratio ** 2 - 1) if ratio < 0.9999 else 100.0
    return {"a_sat": a_sat, "ratio": ratio, "tank_mv": 1000 * tank, "lo_mv": 1000 * out}


def levels(time, value, enable_time, end_time):
    """Mean before enable and over the last nanosecond before end_time."""
    final = measure.mean(time, value, end_time - 1e-9, end_time)
    start = measure.mean(time, value, time[0] + 0.1e-9, enable_time - 0.1e-9)
    return start, final


def rise_times(time, share, enable_time, end_time, marks=(0.1, 0.5, 0.9)):
    """Times after enable at which a normalised rise last crosses each mark before end_time."""
    found = []
    for mark in marks:
        after = [t for t in measure.crossings(time, share, mark) if enable_time < t < end_time]
        if not after:
            raise MeasureError(f"a settling record never reaches {100 * mark:.0f} %")
        found.append(after[-1] - enable_time)
    return found


def settling(time, value, enable_time, end_time=None):
    """Levels and the times after enable at which a step reaches 10, 50 and 90 %."""
    end_time = time[-1] if end_time is None else end_time
    start, final = levels(time, value, enable_time, end_time)
    if abs(final - start) <= 1e-12 * max(abs(final), 1):
        raise MeasureError("a settling record does not move")
    return start, final, rise_times(time, (value - start) / (final - start), enable_time, end_time)


def delay_and_lag(times):
    """Delay and first-order lag that pass through the 50 and 90 % times."""
    _, t50, t90 = times
    tau = (t90 - t50) / math.log(5)
    return max(t50 - tau * math.log(2), 0.05e-9), tau


def reset_time(delay, tau, on_time, gap, second_t50):
    """Discharge time constant of a delay timer from a second, shorter delay.

    The timer charges as 1 - 2^(-t/delay), so it stands at that level when
    EN falls after on_time, and at 1 - 0.5 * 2^(t2/delay) when EN rises again
    if it then takes t2 to cross half way.
    """
    at_fall = 1 - 2 ** (-on_time / delay)
    at_rise = 1 - 0.5 * 2 ** (max(second_t50 - tau * math.log(2), 0) / delay)
    if at_rise <= 0.01 * at_fall:
        return gap / 5
    if at_rise >= 0.99 * at_fall:
        return 1.0
    return -gap / math.log(at_rise / at_fall)


def fit_path(time, value, edges):
    """Delay, lag and reset of one path from its first and second rise."""
    first, fall, second = edges
    start, final, times = settling(time, value, first, fall)
    delay, tau = delay_and_lag(times)
    share = (value - start) / (final - start)
    (second_t50,) = rise_times(time, share, second, time[-1], marks=(0.5,))
    return start, final, delay, tau, reset_time(delay, tau, fall - first, second - fall, second_t50)


def enable_train_edges(table, vdd):
    """Rising, falling and second rising edge of EN in a wake record."""
    time = column(table, "time")
    enable = column(table, "v(en)")
    rising = measure.crossings(time, enable, vdd / 2)
    falling = measure.crossings(time, enable, vdd / 2, rising=False)
    if len(rising) != 2 or len(falling) != 1 or not rising[0] < falling[0] < rising[1]:
        raise MeasureError("EN does not rise, fall and rise again in the wake record")
    return rising[0], falling[0], rising[1]


def fit_wake(table, vdd):
    """Delay, lag and reset of the front path, reset of buffer26, and the supply currents."""
    time = column(table, "time")
    edges = enable_train_edges(table, vdd)
    bias_off, bias_on = levels(time, -column(table, "i(vddb)"), edges[0], edges[1])
    front_off, front_on, t_front, tau_front, reset_front = fit_path(time, -column(table, "i(vdd13)"), edges)

    # buffer26's timer reset from its supply current, whose second rise
    # follows that of its output envelope
    late_off, late_on, _, _, reset_late = fit_path(time, -column(table, "i(vdd26)"), edges)
    return {
        "t_front": t_front,
        "tau_front": tau_front,
        "reset_front": reset_front,
        "reset_late": reset_late,
        "i_off": bias_off + front_off + late_off,
        "i_bias": bias_on - bias_off,
        "i_front": front_on - front_off,
        "i_late": late_on - late_off,
    }


def envelope(table, start, stop):
    """Mean 26 GHz amplitude of the I and Q outputs over the 13 GHz periods that lie between start and stop.

    The periods step by one 26 GHz period, and each amplitude is placed at
    the centre of its period.
    """
    time = column(table, "time")
    lo_i, lo_q = chain.differential(table)
    steps = int((stop - start - 1 / F13) * F26 + 1e-6) + 1
    if steps < 2:
        raise MeasureError("the record holds no two 13 GHz periods between the edges")
    starts = start + np.arange(steps) / F26
    level = [(abs(measure.tone(time, lo_i, F26, t, 1)) + abs(measure.tone(time, lo_q, F26, t, 1))) / 2 for t in starts]
    return starts + 0.5 / F13, np.array(level)


def enable_rise(table, vdd):
    """The one rising edge of EN in a record where it stays high."""
    time = column(table, "time")
    enable = column(table, "v(en)")
    rising = measure.crossings(time, enable, vdd / 2)
    falling = measure.crossings(time, enable, vdd / 2, rising=False)
    if len(rising) != 1 or falling:
        raise MeasureError("EN does not rise once and stay high in the buffer26 record")
    return rising[0]


def late_span(table, vdd):
    """Start of the tank drive and end of the buffer26 record, in ns, from buffer26's supply current in the wake record.

    The drive starts well before the supply current reaches 10 %, and the
    record ends well after it reaches 90 %.
    """
    time = column(table, "time")
    first, fall, _ = enable_train_edges(table, vdd)
    _, _, (t10, _, t90) = settling(time, -column(table, "i(vdd26)"), first, fall)
    return max(1e9 * (first + t10) - DRIVE_LEAD_NS, 0.0), 1e9 * (first + t90) + LATE_TAIL_NS


def fit_late(table, vdd, drive_ns):
    """Delay and lag of buffer26 from its output envelope."""
    first = enable_rise(table, vdd)
    record = column(table, "time")
    time, level = envelope(table, record[0], record[-1])
    start, final, times = settling(time, level, first)

    # A buffer that wakes before its drive starts would be fitted late
    share = (level - start) / (final - start)
    if np.max(np.abs(share[time <= drive_ns * 1e-9 + 0.5e-9]), initial=0.0) > 0.01:
        raise MeasureError("buffer26 was waking before its tank drive started")
    delay, tau = delay_and_lag(times)
    return {"t_late": delay, "tau_late": tau}


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------
def model_card(parameters):
    names = sorted(parameters)
    lines = [".model lo_doubler_fit lo_doubler"]
    lines += [f"+ {name}={parameters[name]:.8g}" for name in names]
    return "\n".join(lines)


MODEL_DUT = "Ndut " + " ".join(chain.TOP_NODES) + " lo_doubler_fit"


def model_deck(name, root, header, netlist, parameters, code, stop_ns, enable_ns, disable_ns=None, emf=None, enable=chain.PULSE, step="0.5p", reltol=None):
    dut = model_card(parameters) + "\n" + MODEL_DUT
    probes = sorted({*OUTPUTS, "en"})
    return chain.deck(name, root, header, netlist, code, stop_ns, enable_ns, probes, disable_ns, dut=dut, emf=emf, enable=enable, step=step, reltol=reltol)


def model_search(folder, root, header, netlist, parameters):
    """The chain's trim search, run on the model, and the model's run at the code it picks."""
    tables = {}

    def run(code):
        text = model_deck(f"model_search{code}", root, header, netlist, parameters, code, chain.SEARCH_NS, None)
        tables[code] = chain.simulate(folder, f"model_search{code}", text)
        return chain.mean_amplitude_mv(tables[code], chain.SEARCH_PERIODS)

    code = chain.binary_search(run)
    return code, tables[code]


def fit(folder, root, header, netlist, vdd):
    inductors = top_parameters(root)
    parameters = dict(FIXED, v_logic=vdd / 2)

    b26 = echoed(folder, "buffer26_ac", buffer26_deck(root, header, netlist, inductors, vdd))
    for code in CODES:
        parameters[f"gain26_{code}"] = pick(b26, f"gain26_code{code}")
        parameters[f"g26_{code}"] = pick(b26, f"g26_code{code}")
        parameters[f"c26_{code}"] = pick(b26, f"c26_code{code}")
    parameters["lo_drop"] = pick(b26, "lo_drop_code4")
    parameters["v_fit"] = vdd
    parameters["supply_gain"] = (1 - pick(b26, "gain26_low_supply") / parameters["gain26_7"]) / SUPPLY_STEP
    load = {"g": parameters["g26_4"], "c": parameters["c26_4"]}
    if load["g"] <= 0 or load["c"] <= 0:
        raise MeasureError("buffer26's input admittance at code 4 is not a positive R and C")

    z = echoed(folder, "impedance", impedance_deck(root, header, netlist, inductors))
    impedance = {
        "r_core": (pick(z, "r_core_i") + pick(z, "r_core_q")) / 2,
        "x_core": (pick(z, "x_core_i") + pick(z, "x_core_q")) / 2,
    }
    parameters.update(impedance)

    front = chain.simulate(folder, "front", front_deck(root, header, netlist, inductors, load, NOMINAL_EMF))
    parameters.update(fit_input(front))
    figures = fit_front(front, impedance, load)
    for name in ("gain13", "conversion", "gain_error", "phase_error"):
        parameters[name] = figures[name]
    parameters["feedthrough"] = figures["tank_leak"] * pick(b26, "gain13_code4")

    # Large-signal buffer26 at the tank level that code 7 will see. The
    # 30 ohm source loses about a quarter of its EMF on the tank.
    factor = {code: load_factor(parameters["r_core"], parameters["x_core"], parameters[f"g26_{code}"], parameters[f"c26_{code}"]) for code in (4, 7)}
    tank7 = figures["tank_mv"] / 1000 * factor[4] / factor[7]
    table = chain.simulate(folder, "compression", compression_deck(root, header, netlist, inductors, 1.3 * tank7))
    compression = fit_compression(table, parameters["gain26_7"])
    parameters["a_sat"] = compression["a_sat"]
    figures.update({f"compression_{name}": value for name, value in compression.items()})

    wake = chain.simulate(folder, "wake", wake_deck(root, header, netlist, inductors))
    parameters.update(fit_wake(wake, vdd))

    # buffer26's gain lags its supply current, so its delay and lag come from its output
    span = late_span(wake, vdd)
    late = chain.simulate(folder, "late", late_deck(root, header, netlist, inductors, 1.3 * tank7, span))
    parameters.update(fit_late(late, vdd, span[0]))
    return parameters, figures


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def agreement(model_mv, chain_mv):
    """Largest |model - chain| of the four LO amplitudes, in dB."""
    errors = []
    for out in OUTPUTS:
        if model_mv[out] <= 0 or chain_mv[out] <= 0:
            raise MeasureError(f"{out} has no 26 GHz amplitude")
        errors.append(abs(20 * math.log10(model_mv[out] / chain_mv[out])))
    return measure.worst_high(errors)


def main():
    folder, header, netlist, vdd = environment()
    root = Path.cwd()

    parameters, figures = fit(folder, root, header, netlist, vdd)
    code, model_table = model_search(folder, root, header, netlist, parameters)

    # Model and transistors at the same code, in the same short run
    probes = sorted(OUTPUTS)
    text = chain.deck("transistors", root, header, netlist, code, chain.SEARCH_NS, None, probes)
    chain_table = chain.simulate(folder, "transistors", text)
    model_mv = chain.amplitudes_mv(model_table, chain.SEARCH_PERIODS)
    chain_mv = chain.amplitudes_mv(chain_table, chain.SEARCH_PERIODS)
    print(f"trim_code = {code}")
    print(f"amplitude_error_db = {agreement(model_mv, chain_mv):.6g}")
    for out in OUTPUTS:
        print(f"model_{out}_mv = {model_mv[out]:.6g}")
        print(f"chain_{out}_mv = {chain_mv[out]:.6g}")
    quadrature = chain.quadrature_figures(model_table, periods=chain.SEARCH_PERIODS)
    print(f"model_image_db = {quadrature['image_db'][0]:.6g}")

    # Model wake-up with the chain's EN timing. Each window is compared with
    # the run's own final value, so the looser tolerance of the buffer26 run
    # serves here too, although the amplitude reads about 2 % low.
    text = model_deck("model", root, header, netlist, parameters, code, chain.FINAL_NS, chain.ENABLE_NS, chain.DISABLE_NS,
                      step="2p", reltol=FAST_RELTOL)
    wake_table = chain.simulate(folder, "model", text)
    t_enable, t_disable = chain.enable_edges(wake_table, vdd)
    burst = chain.burst(wake_table, t_disable)
    lo_i, lo_q = chain.differential(burst)
    print(f"model_wake_ns = {1e9 * measure.wake_time(column(burst, 'time'), lo_i, lo_q, t_enable):.6g}")
    for name, value in figures.items():
        print(f"front_{name} = {value:.6g}")
    for name in sorted(parameters):
        print(f"{name} = {parameters[name]:.6g}")


if __name__ == "__main__":
    entry(main, "model")
