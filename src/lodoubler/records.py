# ==============================================================================
# records.py      long records of the model at one corner
# ==============================================================================
import csv
import math
from pathlib import Path

from . import chain, measure, model
from .bench import entry, environment
from .chain import OUTPUTS
from .measure import MeasureError
from .waves import column

NOMINAL_DBM = -5.0
LEVELS_DBM = (-8, -7, -6, -5, -4, -3, -2)
CHECKED_DBM = (-8, -2)
TRAINS = {
    # name: (on, off) pairs in ns; the last burst runs to the end
    "check": ((12, 3), (12, 10), (12, 0)),
    "gaps": ((20, 1), (20, 2), (20, 5), (20, 10), (20, 20), (20, 0)),
}
CHECKED_TRAIN = "check"


def emf(level_dbm):
    """Source EMF per side for an available power per differential port."""
    return model.NOMINAL_EMF * 10 ** ((level_dbm - NOMINAL_DBM) / 20)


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
        text = model.model_deck(name, root, header, netlist, parameters, code, chain.SEARCH_NS, None)
        rows.append((code, chain.mean_amplitude_mv(chain.simulate(folder, name, text), chain.SEARCH_PERIODS)))
    return rows


def levels(folder, root, header, netlist, parameters, code):
    rows = []
    for level in LEVELS_DBM:
        name = f"record_level{level + 10}"
        text = model.model_deck(name, root, header, netlist, parameters, code, chain.SEARCH_NS, None,
                                emf=f"{emf(level):.6g}")
        model_mv = chain.mean_amplitude_mv(chain.simulate(folder, name, text), chain.SEARCH_PERIODS)
        chain_mv = float("nan")
        if level in CHECKED_DBM:
            name = f"record_level{level + 10}_transistors"
            text = chain.deck(name, root, header, netlist, code, chain.SEARCH_NS, None, sorted(OUTPUTS), emf=f"{emf(level):.6g}")
            chain_mv = chain.mean_amplitude_mv(chain.simulate(folder, name, text), chain.SEARCH_PERIODS)
        rows.append((level, model_mv, chain_mv))
    return rows


def enable_train(train):
    """PWL source on the EN buffer's input for a train of bursts after ENABLE_NS."""
    points, now = ["0 0"], chain.ENABLE_NS
    for on, off in train:
        points += [f"{now}n 0", f"{now + 0.03}n {{vdd}}"]
        now += on
        if off:
            points += [f"{now}n {{vdd}}", f"{now + 0.03}n 0"]
            now += off
    return "ven en_s 0 pwl(" + " ".join(points) + ")", now


def train_figures(table, vdd):
    """Wake-up and final amplitude of each burst."""
    time = column(table, "time")
    enable = column(table, "v(en)")
    rising = measure.crossings(time, enable, vdd / 2)
    falling = measure.crossings(time, enable, vdd / 2, rising=False) + [time[-1]]
    if len(rising) != len(falling):
        raise MeasureError(f"EN rises {len(rising)} times and falls {len(falling) - 1} times")
    rows = []
    for number, (start, stop) in enumerate(zip(rising, falling), start=1):
        piece = chain.burst(table, stop)
        lo_i, lo_q = chain.differential(piece)
        wake = measure.wake_time(column(piece, "time"), lo_i, lo_q, start)
        rows.append((number, 1e9 * wake, chain.mean_amplitude_mv(piece)))
    return rows


def trains(folder, root, header, netlist, parameters, code, vdd):
    rows = []
    for name, train in TRAINS.items():
        source, stop = enable_train(train)
        text = model.model_deck(f"record_{name}", root, header, netlist, parameters, code, stop, chain.ENABLE_NS, enable=source)
        for number, wake, amplitude in train_figures(chain.simulate(folder, f"record_{name}", text), vdd):
            rows.append((name, "model", number, wake, amplitude))
        if name == CHECKED_TRAIN:
            probes = sorted({*OUTPUTS, "en"})
            text = chain.deck(f"record_{name}_transistors", root, header, netlist, code, stop, chain.ENABLE_NS, probes, enable=source)
            for number, wake, amplitude in train_figures(chain.simulate(folder, f"record_{name}_transistors", text), vdd):
                rows.append((name, "transistors", number, wake, amplitude))
    return rows


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    folder, header, netlist, vdd = environment()
    root = Path.cwd()

    parameters, _ = model.fit(folder, root, header, netlist, vdd)
    code, _ = model.model_search(folder, root, header, netlist, parameters)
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

    train_rows = trains(folder, root, header, netlist, parameters, code, vdd)
    write_csv(folder / "record_trains.csv", ("train", "netlist", "burst", "wake_ns", "amplitude_mv"), train_rows)
    for name, kind, number, wake, amplitude in train_rows:
        print(f"record_{name}_{kind}_burst{number}_wake_ns = {wake:.6g}")
        print(f"record_{name}_{kind}_burst{number}_mv = {amplitude:.6g}")


if __name__ == "__main__":
    entry(main, "records")
