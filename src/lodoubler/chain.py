# ==============================================================================
# chain.py      trim search and final run of the whole chain
# ==============================================================================
import math
import sys
from pathlib import Path

import numpy as np

from . import measure
from .bench import SimulationError, entry, environment, run_deck
from .measure import F13, F26, MeasureError
from .netlist import device_terminals, is_ground, read_subcircuits
from .waves import column, read_table

TARGET_MV = 300.0
SEARCH_NS = 2.0
SEARCH_PERIODS = 13
FINAL_NS = 23.0
ENABLE_NS = 2.0
DISABLE_NS = 20.0
SETTLE_PERIODS = 26
OUTPUTS = ("lo_ip", "lo_qp", "lo_in", "lo_qn")
PORTS = ("ip", "in", "qp", "qn")
TOP_NODES = "vdd 0 in_ip in_in in_qp in_qn lo_ip lo_in lo_qp lo_qn en trim2 trim1 trim0 iref".split()
TRANSISTORS = "xdut " + " ".join(TOP_NODES) + " lo_doubler"
PULSE = "ven en_s 0 pulse({vdd*en_start} {vdd*en_on} {ten} 30p 30p {toff-ten} 2)"


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def deck(name, root, header, netlist, code, stop_ns, enable_ns, probes, disable_ns=None, dut=TRANSISTORS, emf=None, enable=PULSE, step="0.5p",
         reltol=None):
    en_start, ten = (1, "0") if enable_ns is None else (0, f"{enable_ns}n")
    toff = "1" if disable_ns is None else f"{disable_ns}n"
    lines = [
        f"* {name}: chain at code {code}",
        f".include {header}",
        f".include {netlist}",
        f".param trim={code} ten={ten} toff={toff} en_start={en_start} en_on=1 iref_on=1",
        f".include {root}/benches/fixture.spice",
        *([] if emf is None else [f".param emf={emf}"]),
        dut,
        enable,
        ".option method=gear reltol=1e-4",
        *([] if reltol is None else [f".option reltol={reltol:g}"]),
    ]
    saved = " ".join(f"v({node})" for node in probes) + " i(vsup)"
    return "\n".join(lines) + "\n" + transient(name, stop_ns, step, saved)


def transient(name, stop_ns, step, saved):
    """Transient that writes the saved vectors to NAME.txt."""
    return f"""
.tran {step} {stop_ns:g}n 0 {step}
.save {saved}
.control
set wr_singlescale
set wr_vecnames
run
linearize
wrdata {name}.txt {saved}
.endc
.end
"""


def simulate(folder, name, text):
    run_deck(folder, name, text)
    return read_table(folder / f"{name}.txt")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def phasors(table, freq, start, periods=SETTLE_PERIODS):
    time = column(table, "time")
    return {out: measure.tone(time, column(table, f"v({out})"), freq, start, periods) for out in OUTPUTS}


def amplitudes_mv(table, periods=SETTLE_PERIODS):
    time = column(table, "time")
    start = time[-1] - periods / F13
    return {out: 1000 * abs(p) for out, p in phasors(table, F26, start, periods).items()}


def mean_amplitude_mv(table, periods=SETTLE_PERIODS):
    return float(np.mean(list(amplitudes_mv(table, periods).values())))


def binary_search(amplitude_of):
    """Three runs of a binary search for the code nearest the target amplitude."""
    tested, low, high = {}, 0, 7
    code = 4
    for _ in range(3):
        tested[code] = amplitude_of(code)
        print(f"# search code {code}: mean amplitude {tested[code]:.1f} mV", file=sys.stderr)
        if tested[code] < TARGET_MV:
            low = code + 1
        else:
            high = code - 1
        if low > high:
            break
        code = (low + high + 1) // 2
    return min(tested, key=lambda c: abs(math.log(tested[c] / TARGET_MV)))


def search(folder, root, header, netlist, probes):
    """Binary search on short runs from the operating point with EN high.

    Each run is read over its last 13 periods of 13 GHz, after 1 ns of
    settling, as the mismatch deck is.
    """
    def run(code):
        table = simulate(folder, f"search{code}", deck(f"search{code}", root, header, netlist, code, SEARCH_NS, None, probes))
        return mean_amplitude_mv(table, SEARCH_PERIODS)
    return binary_search(run)


def differential(table):
    lo_i = column(table, "v(lo_ip)") - column(table, "v(lo_in)")
    lo_q = column(table, "v(lo_qp)") - column(table, "v(lo_qn)")
    return lo_i, lo_q


def quadrature_figures(table, ones=None, periods=SETTLE_PERIODS):
    """Amplitudes, gain and phase error and image over the last periods of 13 GHz."""
    time = column(table, "time")
    start = time[-1] - periods / F13
    ones = ones or phasors(table, F26, start, periods)
    lo_i, lo_q = differential(table)
    phasor_i = measure.tone(time, lo_i, F26, start, periods)
    phasor_q = measure.tone(time, lo_q, F26, start, periods)
    gain, theta = measure.quadrature(phasor_i, phasor_q)
    return {
        "amplitude_mv": [1000 * abs(ones[out]) for out in ("lo_ip", "lo_in", "lo_qp", "lo_qn")],
        "image_db": [measure.image_ratio_db(gain, theta)],
        "gain_error_pct": [100 * (gain - 1)],
        "phase_error_deg": [theta],
        "sequence_error_deg": [measure.sequence_error([ones[out] for out in OUTPUTS])],
    }


def enable_edges(table, vdd):
    """Times at which EN rises and falls through half the supply, once each."""
    time = column(table, "time")
    enable = column(table, "v(en)")
    rising = measure.crossings(time, enable, vdd / 2)
    falling = measure.crossings(time, enable, vdd / 2, rising=False)
    if len(rising) != 1 or len(falling) != 1 or falling[0] <= rising[0]:
        raise MeasureError(f"enable rises {len(rising)} and falls {len(falling)} times, not once each in order")
    return rising[0], falling[0]


def burst(table, t_disable):
    """The record up to the falling edge of EN."""
    full_time = column(table, "time")
    return {name: wave[full_time <= t_disable] for name, wave in table.items()}


def final_figures(table, transistors, vdd):
    t_enable, t_disable = enable_edges(table, vdd)

    # Steady-state figures over the last periods before EN falls
    full_time = column(table, "time")
    burst_table = burst(table, t_disable)
    time = column(burst_table, "time")
    end = time[-1]
    start = end - SETTLE_PERIODS / F13
    ones = phasors(burst_table, F26, start)
    values = quadrature_figures(burst_table, ones)
    lo_i, lo_q = differential(burst_table)

    feed = phasors(burst_table, F13, start)
    values["feedthrough_dbc"] = [20 * math.log10(abs(feed[out]) / abs(ones[out])) for out in OUTPUTS]
    values["lo_dc_v"] = [measure.mean(time, column(burst_table, f"v({out})"), start, end) for out in OUTPUTS]

    # VCE over the whole run, wake-up and the falling edge included
    vce = [column(table, f"v({c})") - (0 if is_ground(e) else column(table, f"v({e})")) for c, e in transistors]
    settled = (full_time >= start) & (full_time <= end)
    values["vce_max_v"] = [measure.worst_high([np.max(v) for v in vce])]
    values["vce_min_v"] = [measure.worst_low([np.min(v[settled]) for v in vce])]

    for path in ("i", "q"):
        v_plus = measure.tone(time, column(burst_table, f"v(b_{path}p)"), F13, start, SETTLE_PERIODS)
        v_minus = measure.tone(time, column(burst_table, f"v(b_{path}n)"), F13, start, SETTLE_PERIODS)
        s_plus = measure.tone(time, column(burst_table, f"v(s_{path}p)"), F13, start, SETTLE_PERIODS)
        s_minus = measure.tone(time, column(burst_table, f"v(s_{path}n)"), F13, start, SETTLE_PERIODS)
        values.setdefault("s11_db", []).append(measure.s11_db(v_plus, v_minus, (s_plus - v_plus) / 50, (s_minus - v_minus) / 50))

    values["wake_ns"] = [1e9 * measure.wake_time(time, lo_i, lo_q, t_enable)]
    peaks = [measure.peak_amplitude(time, column(burst_table, f"v({out})"), t_enable, end) / abs(ones[out]) for out in OUTPUTS]
    values["wake_overshoot_pct"] = [100 * (measure.worst_high(peaks) - 1)]

    supply = column(burst_table, "i(vsup)")
    values["power_mw"] = [-1000 * vdd * measure.mean(time, supply, start, end)]
    reference = column(table, "v(iref)")
    values["iref_min_v"] = [float(np.min(reference))]
    values["iref_max_v"] = [float(np.max(reference))]
    return values


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    folder, header, netlist, vdd = environment()
    root = Path.cwd()

    cells = read_subcircuits([netlist, root / "spice/lo_doubler.spice"])
    terminals = device_terminals(cells, "lo_doubler", TOP_NODES, "npn13g2")
    if not terminals:
        raise MeasureError("the chain holds no npn13G2")
    transistors = sorted({(nodes[0], nodes[2]) for _, nodes in terminals})
    probes = sorted({*OUTPUTS, "en", "iref", *(f"{s}_{p}" for s in "sb" for p in PORTS),
                     *(node for pair in transistors for node in pair if not is_ground(node))})

    code = search(folder, root, header, netlist, probes)
    table = simulate(folder, "final", deck("final", root, header, netlist, code, FINAL_NS, ENABLE_NS, probes, DISABLE_NS))
    values = final_figures(table, transistors, vdd)

    print(f"trim_code = {code}")
    for name, numbers in values.items():
        for number in numbers:
            print(f"{name} = {number:.6g}")


if __name__ == "__main__":
    entry(main, "chain")
