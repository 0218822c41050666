# ==============================================================================
# test_mismatch.py      window of the mismatch figures
# ==============================================================================
import math

import numpy as np
import pytest

from lodoubler import mismatch
from lodoubler.chain import OUTPUTS
from lodoubler.measure import F26


def write_record(folder, early_deg, late_deg):
    """A 2 ns record whose Q lags by 90 deg plus one error in each half."""
    time = np.arange(0, 2e-9 + 0.25e-12, 0.5e-12)
    error = np.where(time >= 1e-9, late_deg, early_deg)
    columns = [time]
    for out in ("lo_ip", "lo_in", "lo_qp", "lo_qn"):
        phase = -90.0 * OUTPUTS.index(out)
        lag = error if out in ("lo_qp", "lo_qn") else 0.0
        columns.append(0.9 + 0.2 * np.cos(2 * math.pi * F26 * time + np.radians(phase - lag)))
    header = "time v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn)"
    np.savetxt(folder / "mismatch.txt", np.column_stack(columns), header=header, comments="")


def figures(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines())}


def test_phase_error_over_the_last_nanosecond(tmp_path, monkeypatch, capsys):
    write_record(tmp_path, early_deg=6.0, late_deg=0.8)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    mismatch.main()
    values = figures(capsys.readouterr().out)
    assert mismatch.WINDOW_PERIODS == 13
    assert values["phase_error_deg"] == pytest.approx(0.8, abs=0.005)
    assert values["lo_ip_amplitude_mv"] == pytest.approx(200.0, rel=1e-3)
    assert values["image_db"] == pytest.approx(-43.1, abs=0.1)
