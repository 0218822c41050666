# ==============================================================================
# records.py      long records of the model at one corner
# ==============================================================================
import csv
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

from . import chain, measure, model
from .chain import OUTPUTS, SimulationError
from .measure import MeasureError
from .waves import column

NOMINAL_DBM = -5.0
NOMINAL_EMF = 0.2515
LEVELS_DBM = (-8, -7, -6, -5, -4, -3, -2)
CHECKED_DBM = (-8, -2)
BURSTS = 4
BURST_ON_NS = 20.0
GAPS_NS = (10.0, 3.0)


def emf(level_dbm):
    """Source EMF per side for an available power per differential port."""
    return NOMINAL_EMF * 10 ** ((level_dbm - NOMINAL_DBM) / 20)


def mean_mv(table):
    return float(np.mean(list(chain.amplitudes_mv(table).values())))


def write_csv(path, header, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(header)
        writer.writerows(rows)


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------
def codes(folder, root, header, netlist, parameters):
    rows = []
    for code in model.CODES:
        name = f"record_code{code}"
        text = model.model_deck(name, root, header, netlist, parameters, code, model.MODEL_SEARCH_NS, None)
        rows.append((code, mean_mv(chain.simulate(folder, name, text))))
    return rows


def levels(folder, root, header, netlist, parameters, code):
    rows = []
    for level in LEVELS_DBM:
        name = f"record_level{level + 10}"
        text = model.model_deck(name, root, header, netlist, parameters, code, model.MODEL_SEARCH_NS, None,
                                emf=f"{emf(level):.6g}")
        model_mv = mean_mv(chain.simulate(folder, name, text))
        chain_mv = float("nan")
        if level in CHECKED_DBM:
            name = f"record_level{level + 10}_transistors"
            text = chain.deck(name, root, header, netlist, code, chain.SEARCH_NS, None, sorted(OUTPUTS), emf=f"{emf(level):.6g}")
            chain_mv = mean_mv(chain.simulate(folder, name, text))
        rows.append((level, model_mv, chain_mv))
    return rows


def burst_deck(name, root, header, netlist, parameters, code, gap_ns):
    period = BURST_ON_NS + gap_ns
    stop = chain.ENABLE_NS + BURSTS * period
    text = model.model_deck(name, root, header, netlist, parameters, code, stop, chain.ENABLE_NS, chain.ENABLE_NS + BURST_ON_NS)
    return text.replace(".option method=gear", f".param en_period={period}n\n.option method=gear", 1)


def bursts(folder, root, header, netlist, parameters, code, vdd):
    """Wake-up and final amplitude of each burst of a train of EN pulses."""
    rows = []
    for gap in GAPS_NS:
        name = f"record_burst{gap:g}"
        table = chain.simulate(folder, name, burst_deck(name, root, header, netlist, parameters, code, gap))
        time = column(table, "time")
        enable = column(table, "v(en)")
        rising = measure.crossings(time, enable, vdd / 2)
        falling = measure.crossings(time, enable, vdd / 2, rising=False)
        if len(rising) != BURSTS or len(falling) < BURSTS - 1:
            raise MeasureError(f"{name}: EN rises {len(rising)} times, not {BURSTS}")
        falling = (falling + [time[-1]])[:BURSTS]
        for number, (start, stop) in enumerate(zip(rising, falling), start=1):
            keep = time <= stop
            piece = {key: wave[keep] for key, wave in table.items()}
            lo_i, lo_q = chain.differential(piece)
            wake = measure.wake_time(column(piece, "time"), lo_i, lo_q, start)
            rows.append((gap, number, 1e9 * wake, mean_mv(piece)))
    return rows


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    root = Path.cwd()

    parameters, _ = model.fit(folder, root, header, netlist, vdd)
    code = model.model_search(folder, root, header, netlist, parameters)
    print(f"trim_code = {code}")

    code_rows = codes(folder, root, header, netlist, parameters)
    write_csv(folder / "record_codes.csv", ("code", "model_mv"), code_rows)
    for number, amplitude in code_rows:
        print(f"record_code{number}_mv = {amplitude:.6g}")

    level_rows = levels(folder, root, header, netlist, parameters, code)
    write_csv(folder / "record_levels.csv", ("level_dbm", "model_mv", "transistors_mv"), level_rows)
    for level, model_mv, chain_mv in level_rows:
        tag = f"m{-level}" if level < 0 else f"p{level}"
        print(f"record_level_{tag}_model_mv = {model_mv:.6g}")
        if math.isfinite(chain_mv):
            print(f"record_level_{tag}_transistors_mv = {chain_mv:.6g}")
            print(f"record_level_{tag}_error_db = {20 * math.log10(model_mv / chain_mv):.6g}")

    burst_rows = bursts(folder, root, header, netlist, parameters, code, vdd)
    write_csv(folder / "record_bursts.csv", ("gap_ns", "burst", "wake_ns", "model_mv"), burst_rows)
    for gap, number, wake, amplitude in burst_rows:
        print(f"record_gap{gap:g}_burst{number}_wake_ns = {wake:.6g}")
        print(f"record_gap{gap:g}_burst{number}_mv = {amplitude:.6g}")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# records cpu time {used.ru_utime + used.ru_stime:.1f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, SimulationError, KeyError) as error:
        print(f"records failed: {error}", file=sys.stderr)
        sys.exit(1)
