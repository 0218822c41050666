# ==============================================================================
# test_chain.py      trim search and netlist walk of the chain bench
# ==============================================================================
import math
from pathlib import Path

import numpy as np
import pytest

from lodoubler import chain
from lodoubler.measure import MeasureError
from lodoubler.netlist import device_terminals, read_subcircuits

CASES = Path(__file__).parent / "cases"


# ------------------------------------------------------------------------------
# Trim search
# ------------------------------------------------------------------------------
def fake_search(monkeypatch, amplitude_of_code, windows=None):
    runs = []
    windows = [] if windows is None else windows

    def simulate(folder, name, text):
        code = int(name.removeprefix("search"))
        runs.append(code)
        return code

    def amplitudes_mv(code, periods):
        windows.append(periods)
        return {"lo_ip": amplitude_of_code[code]}

    monkeypatch.setattr(chain, "simulate", simulate)
    monkeypatch.setattr(chain, "amplitudes_mv", amplitudes_mv)
    code = chain.search(Path("."), Path("."), "header", "netlist", [])
    return code, runs


def test_search_climbs_to_the_nearest_code(monkeypatch):
    rising = {c: 200 + 20 * c for c in range(8)}
    code, runs = fake_search(monkeypatch, rising)
    assert runs == [4, 6, 5]
    assert code == 5


def test_search_descends_to_the_nearest_code(monkeypatch):
    rising = {c: 265 + 20 * c for c in range(8)}
    code, runs = fake_search(monkeypatch, rising)
    assert runs == [4, 2, 1]
    assert code == 2


@pytest.mark.parametrize("sixth, seventh, path", [(292.0, 309.0, [4, 6, 7]), (309.0, 292.0, [4, 6, 5])])
def test_search_picks_nearest_in_either_order(monkeypatch, sixth, seventh, path):
    amplitudes = {c: 100.0 for c in range(8)}
    amplitudes.update({4: 250.0, 5: 280.0, 6: sixth, 7: seventh})
    code, runs = fake_search(monkeypatch, amplitudes)
    assert runs == path
    assert code == 6


def test_search_runs_three_times_at_most(monkeypatch):
    code, runs = fake_search(monkeypatch, {c: 1000.0 + c for c in range(8)})
    assert runs == [4, 2, 1] and code == 1


def test_search_reads_the_last_nanosecond_of_each_run(monkeypatch):
    windows = []
    fake_search(monkeypatch, {c: 200 + 20 * c for c in range(8)}, windows)
    assert windows == [13, 13, 13]
    assert chain.SEARCH_NS == 2.0
    # 1 ns of settling from the operating point before the window
    assert chain.SEARCH_NS * 1e-9 - chain.SEARCH_PERIODS / chain.F13 == pytest.approx(1e-9)


# ------------------------------------------------------------------------------
# HBT terminals
# ------------------------------------------------------------------------------
def test_terminals_follow_the_hierarchy():
    cells = read_subcircuits([CASES / "hierarchy.spice"])
    found = dict(device_terminals(cells, "top", ["vdd", "0", "in", "out"], "npn13g2"))
    assert found["xdut.xs1.xq1"] == ["xdut.mid", "in", "xdut.xs1.e1", "0"]
    assert found["xdut.xs2.xq1"] == ["out", "xdut.mid", "xdut.xs2.e1", "0"]
    assert found["xdut.xq9"] == ["vdd", "in", "0", "0"]
    assert len(found) == 3


def test_terminals_need_the_top_cell():
    cells = read_subcircuits([CASES / "hierarchy.spice"])
    with pytest.raises(MeasureError):
        device_terminals(cells, "absent", [], "npn13g2")
    with pytest.raises(MeasureError):
        device_terminals(cells, "top", ["vdd", "0"], "npn13g2")


# ------------------------------------------------------------------------------
# Final run with a falling enable
# ------------------------------------------------------------------------------
def burst_table(kick=1.6, enable_ns=2.0, disable_ns=20.0, stop_ns=23.0):
    """A synthetic final run: EN high from 2 to 20 ns unless given, LO at 300 mV only while enabled."""
    time = np.arange(0, stop_ns * 1e-9, 0.5e-12)
    w = 2 * np.pi * chain.F26
    on = (time > enable_ns * 1e-9) & (time < disable_ns * 1e-9)
    table = {"time": time, "v(en)": np.where(on, 1.2, 0.0)}
    envelope = np.where(on, 0.3 * (1 + 0.4 * np.exp(-(time - enable_ns * 1e-9) / 1e-9)), 0.0)
    for out, phase in zip(chain.OUTPUTS, (0, -90, -180, -270)):
        table[f"v({out})"] = 0.9 + envelope * np.cos(w * time + np.radians(phase))
    for path, phase in (("i", 90), ("q", 0)):
        for side, shift in (("p", 0), ("n", 180)):
            wave = 0.126 * np.sin(w / 2 * time + np.radians(phase + shift))
            table[f"v(s_{path}{side})"] = 2 * wave
            table[f"v(b_{path}{side})"] = wave
    table["i(vsup)"] = np.where(on, -0.02, 0.0)
    table["v(iref)"] = np.full_like(time, 0.4)
    table["v(c1)"] = 1.0 + (kick - 1.0) * np.exp(-(((time - (disable_ns + 0.5) * 1e-9) / 0.2e-9) ** 2))
    return table


def test_final_figures_take_the_burst_and_the_fall():
    values = chain.final_figures(burst_table(), [("c1", "0")], 1.2)
    assert values["amplitude_mv"] == pytest.approx([300.0] * 4, rel=1e-3)
    assert values["sequence_error_deg"][0] == pytest.approx(0.0, abs=0.01)
    assert values["vce_max_v"][0] == pytest.approx(1.6, abs=1e-3)
    assert values["vce_min_v"][0] == pytest.approx(1.0, abs=1e-3)
    assert values["power_mw"][0] == pytest.approx(24.0, rel=1e-3)
    assert values["wake_overshoot_pct"][0] == pytest.approx(40.0, abs=4.0)
    assert values["wake_ns"][0] == pytest.approx(math.log(0.4 / (10 ** (1 / 20) - 1)), abs=0.1)


def test_final_figures_fit_the_final_run():
    table = burst_table(enable_ns=chain.ENABLE_NS, disable_ns=chain.DISABLE_NS, stop_ns=chain.FINAL_NS)
    values = chain.final_figures(table, [("c1", "0")], 1.2)
    assert (chain.ENABLE_NS, chain.DISABLE_NS, chain.FINAL_NS) == (2.0, 20.0, 23.0)
    assert values["amplitude_mv"] == pytest.approx([300.0] * 4, rel=1e-3)
    assert values["vce_max_v"][0] == pytest.approx(1.6, abs=1e-3)
    assert values["power_mw"][0] == pytest.approx(24.0, rel=1e-3)
    assert values["wake_ns"][0] == pytest.approx(math.log(0.4 / (10 ** (1 / 20) - 1)), abs=0.1)


def test_quadrature_over_a_short_window():
    time = np.arange(0, 2e-9, 0.5e-12)
    w = 2 * np.pi * chain.F26
    error = np.where(time >= 1e-9, 1.5, 6.5)
    table = {"time": time}
    for out, phase in zip(chain.OUTPUTS, (0, -90, -180, -270)):
        lag = error if out in ("lo_qp", "lo_qn") else 0.0
        table[f"v({out})"] = 0.9 + 0.3 * np.cos(w * time + np.radians(phase - lag))
    short = chain.quadrature_figures(table, periods=13)
    whole = chain.quadrature_figures(table, periods=26)
    assert short["phase_error_deg"][0] == pytest.approx(1.5, abs=0.01)
    assert whole["phase_error_deg"][0] == pytest.approx(4.0, abs=0.1)
    assert short["amplitude_mv"] == pytest.approx([300.0] * 4, rel=1e-3)


def test_final_figures_need_one_fall():
    table = burst_table()
    table["v(en)"] = np.where(table["time"] > 2e-9, 1.2, 0.0)
    with pytest.raises(MeasureError):
        chain.final_figures(table, [("c1", "0")], 1.2)
