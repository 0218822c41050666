# ==============================================================================
# mismatch.py      figures of one mismatch sample
# ==============================================================================
import os
import sys
from pathlib import Path

from .chain import quadrature_figures
from .measure import MeasureError
from .waves import read_table

WINDOW_PERIODS = 13


def main():
    table = read_table(Path(os.environ["SIGNOFF_DIR"]) / "mismatch.txt")
    values = quadrature_figures(table, periods=WINDOW_PERIODS)
    print(f"phase_error_deg = {values['phase_error_deg'][0]:.6g}")
    print(f"lo_ip_amplitude_mv = {values['amplitude_mv'][0]:.6g}")
    print(f"image_db = {values['image_db'][0]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        print(f"mismatch figures failed: {error}", file=sys.stderr)
        sys.exit(1)
