# ==============================================================================
# test_bench.py      ngspice runs of the command benches
# ==============================================================================
import os
import stat

import pytest

from lodoubler import bench


def fake_ngspice(folder, stdout, stderr, code=0):
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\nprintf '{stdout}'\nprintf '{stderr}' >&2\nexit {code}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)


@pytest.fixture
def on_path(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    return tools


def test_notes_on_standard_error_stay_out_of_the_figures(tmp_path, on_path):
    fake_ngspice(on_path, "gain26_code2 = 31.5\\n", "Note: Starting dynamic gmin stepping\\n")
    output = bench.run_deck(tmp_path, "deck", "* deck\n.end\n")
    assert "gain26_code2 = 31.5" in output.splitlines()
    assert "Note" not in output


def test_an_error_on_standard_error_fails_the_run(tmp_path, on_path):
    fake_ngspice(on_path, "gain = 1\\n", "Error: no such vector\\n")
    with pytest.raises(bench.SimulationError):
        bench.run_deck(tmp_path, "deck", "* deck\n.end\n")


def test_a_nonzero_exit_fails_the_run(tmp_path, on_path):
    fake_ngspice(on_path, "gain = 1\\n", "", code=1)
    with pytest.raises(bench.SimulationError):
        bench.run_deck(tmp_path, "deck", "* deck\n.end\n")
