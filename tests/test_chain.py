# ==============================================================================
# test_chain.py      trim search and netlist walk of the chain bench
# ==============================================================================
from pathlib import Path

import pytest

from lodoubler import chain
from lodoubler.measure import MeasureError
from lodoubler.netlist import device_terminals, read_subcircuits

CASES = Path(__file__).parent / "cases"


# ------------------------------------------------------------------------------
# Trim search
# ------------------------------------------------------------------------------
def fake_search(monkeypatch, amplitude_of_code):
    runs = []

    def simulate(folder, name, text):
        code = int(name.removeprefix("search"))
        runs.append(code)
        return code

    monkeypatch.setattr(chain, "simulate", simulate)
    monkeypatch.setattr(chain, "amplitudes_mv", lambda code: {"lo_ip": amplitude_of_code[code]})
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
