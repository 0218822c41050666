# ==============================================================================
# test_core.py      extracted capacitance and balance of the drawn core
# ==============================================================================
from pathlib import Path

import numpy as np
import pytest

from lodoubler import core
from lodoubler.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def test_farads_reads_units():
    assert core.farads("12.5f") == pytest.approx(12.5e-15)
    assert core.farads("0.01p") == pytest.approx(1e-14)
    assert core.farads("4e-14") == pytest.approx(4e-14)
    with pytest.raises(MeasureError):
        core.farads("ten")


def test_net_capacitance_sums_each_net_of_the_core_only():
    caps = core.net_capacitance(CASES / "extracted_core.spice")
    assert caps["OIP"] == pytest.approx(10.5)
    assert caps["OQP"] == pytest.approx(10.4)
    assert caps["OQN"] == pytest.approx(10.0)
    assert caps["sig_ip"] == pytest.approx(40.0)


def test_balance_takes_the_largest_difference():
    figures = core.balance(core.net_capacitance(CASES / "extracted_core.spice"))
    assert figures["out_cap_diff_ff"] == pytest.approx(0.5)
    assert figures["out_cap_pn_diff_ff"] == pytest.approx(0.4)
    assert figures["gate_cap_diff_ff"] == pytest.approx(0.3)
    assert figures["signal_cap_diff_ff"] == pytest.approx(0.05)
    assert figures["drive_cap_diff_ff"] == pytest.approx(0.3)


@pytest.mark.parametrize("first, second", [(10.0, 10.7), (10.7, 10.0)])
def test_balance_in_both_orders(first, second):
    caps = {net: 10.0 for net in core.OUTPUTS + core.GATES + core.SIGNALS}
    caps["OIP"], caps["OQN"] = first, second
    assert core.balance(caps)["out_cap_diff_ff"] == pytest.approx(0.7)


def test_missing_core_or_net_fails(tmp_path):
    with pytest.raises(MeasureError):
        core.net_capacitance(CASES / "extracted_core.spice", cell="absent")
    with pytest.raises(MeasureError):
        core.net_capacitance(tmp_path / "none.spice")
    with pytest.raises(MeasureError):
        core.balance({"OIP": 1.0})


def test_image_of_core_outputs_with_a_known_phase_error():
    time = np.arange(0, 2e-9, 0.5e-12)
    w = 2 * np.pi * core.F26
    table = {"time": time}
    for net, sign in (("OIP", 1), ("OIN", -1)):
        table[core.PROBE.format(net).lower()] = sign * 0.007 * np.cos(w * time)
    for net, sign in (("OQP", 1), ("OQN", -1)):
        table[core.PROBE.format(net).lower()] = sign * 0.007 * np.sin(w * time + np.radians(2.0))
    figures = core.image_figures(table)
    assert figures["image_db"] == pytest.approx(-35.2, abs=0.05)
    assert figures["gain_error_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["out_oqn_mv"] == pytest.approx(7.0, rel=1e-3)
