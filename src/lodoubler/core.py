# ==============================================================================
# core.py      figures of the extracted core bench
# ==============================================================================
import itertools
import os
import re
import sys
from pathlib import Path

from .measure import F13, F26, MeasureError, image_ratio_db, quadrature, tone
from .waves import column, read_table

CELL = "doubler_core"
OUTPUTS = ("OIP", "OIN", "OQP", "OQN")
GATES = ("gate_ip", "gate_in", "gate_qp", "gate_qn")
SIGNALS = ("sig_ip", "sig_in", "sig_qp", "sig_qn")
PROBE = "v(xdut.c{})"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


# ------------------------------------------------------------------------------
# Extracted capacitance
# ------------------------------------------------------------------------------
def farads(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)", text)
    if not match:
        raise MeasureError(f"capacitor value {text!r} is not a number")
    unit = match.group(2).lower()
    scale = SUFFIX.get(unit[:1], 1.0) if unit else 1.0
    return float(match.group(1)) * scale


def net_capacitance(path, cell=CELL):
    """Total capacitance of each net of cell to everything else, in fF."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no netlist {path}")
    inside = False
    found = False
    total = {}
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = found = True
        elif head.startswith(".ends"):
            inside = False
        elif inside and head.startswith("c"):
            if len(words) < 4:
                raise MeasureError(f"capacitor line {line!r} is cut short")
            value = farads(words[3]) * 1e15
            for net in words[1:3]:
                total[net] = total.get(net, 0.0) + value
    if not found:
        raise MeasureError(f"{path} holds no subcircuit {cell}")
    return total


def largest_difference(values, pairs):
    return max(abs(values[a] - values[b]) for a, b in pairs)


def balance(caps):
    for net in OUTPUTS + GATES + SIGNALS:
        if net not in caps:
            raise MeasureError(f"the extracted core has no capacitance on {net}")
    i_side, q_side = OUTPUTS[:2], OUTPUTS[2:]
    figures = {
        "out_cap_iq_diff_ff": largest_difference(caps, itertools.product(i_side, q_side)),
        "out_cap_pn_diff_ff": largest_difference(caps, [i_side, q_side]),
        "out_cap_diff_ff": largest_difference(caps, itertools.combinations(OUTPUTS, 2)),
        "gate_cap_diff_ff": largest_difference(caps, itertools.combinations(GATES, 2)),
        "signal_cap_diff_ff": largest_difference(caps, itertools.combinations(SIGNALS, 2)),
    }
    figures["drive_cap_diff_ff"] = max(figures["gate_cap_diff_ff"], figures["signal_cap_diff_ff"])
    return figures


# ------------------------------------------------------------------------------
# Image at the core outputs
# ------------------------------------------------------------------------------
def image_figures(table):
    time = column(table, "time")
    periods = int((time[-1] - time[0]) * F13 + 1e-6)
    if periods < 13:
        raise MeasureError("the record holds fewer than 13 periods of 13 GHz")
    start = time[-1] - periods / F13
    phasor = {net: tone(time, column(table, PROBE.format(net)), F26, start, periods) for net in OUTPUTS}
    gain, dtheta = quadrature(phasor["OIP"] - phasor["OIN"], phasor["OQP"] - phasor["OQN"])
    figures = {
        "image_db": image_ratio_db(gain, dtheta),
        "gain_error_pct": 100.0 * (gain - 1.0),
        "dtheta_deg": dtheta,
    }
    for net in OUTPUTS:
        figures[f"out_{net.lower()}_mv"] = 1000.0 * abs(phasor[net])
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    figures = image_figures(read_table(folder / "core_outputs.txt"))
    caps = net_capacitance(folder / "cells.spice")

    # A schematic run holds no extracted capacitors, so its balance figures
    # stay unprinted and the rows that read them report no value.
    if caps:
        for net in OUTPUTS:
            figures[f"out_cap_{net.lower()}_ff"] = caps.get(net, float("nan"))
        figures.update(balance(caps))
    else:
        print("no extracted capacitors in the core netlist", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        print(f"core figures failed: {error}", file=sys.stderr)
        sys.exit(1)
