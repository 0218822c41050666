#!/usr/bin/env python3
# ==============================================================================
# plots.py      datasheet plots from the sign-off and record runs
# ==============================================================================
"""Draws the datasheet's PNG plots from the folders of finished runs.

    python3 doc/plots.py [--signoff build/signoff/lo_doubler] [--records build/records]

The plots are generated files, committed with this script.
"""
import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "src"))
from lodoubler import measure  # noqa: E402
from lodoubler.measure import F13, F26  # noqa: E402
from lodoubler.waves import column, read_table  # noqa: E402

CORNERS = ("typ", "slow", "fast", "cold")
COLOURS = {"typ": "tab:blue", "slow": "tab:red", "fast": "tab:green", "cold": "tab:purple"}
SIZE = (5.2, 3.4)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
    print(f"wrote {path}")


def envelope(time, value, start, stop):
    """26 GHz amplitude over one 13 GHz period, stepped by one 26 GHz period."""
    steps = int((stop - 1 / F13 - start) * F26) + 1
    centres = start + np.arange(steps) / F26 + 0.5 / F13
    levels = [abs(measure.tone(time, value, F26, start + k / F26, 1)) for k in range(steps)]
    return centres, np.array(levels)


# ------------------------------------------------------------------------------
# LO amplitude against trim code
# ------------------------------------------------------------------------------
def amplitude_codes(signoff, records, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        path = records / "spec/records" / corner / "record_codes.csv"
        with open(path) as stream:
            rows = list(csv.DictReader(stream))
        codes = [int(row["code"]) for row in rows]
        axes.plot(codes, [float(row["model_mv"]) for row in rows], "-", color=COLOURS[corner], label=f"{corner}, model")

        # Trim search runs of the transistor chain
        log = (signoff / "spec/chain" / corner / "command.log").read_text()
        found = re.findall(r"search code (\d): mean amplitude ([0-9.]+) mV", log)
        if not found:
            raise SystemExit(f"no search runs in the chain log of {corner}")
        axes.plot([int(c) for c, _ in found], [float(a) for _, a in found], "o", color=COLOURS[corner], markersize=4)
    axes.axhspan(250, 350, color="0.9", zorder=0)
    axes.set_xlabel("trim code")
    axes.set_ylabel("LO amplitude, single-ended peak (mV)")
    axes.set_title("Lines: model; dots: transistor chain search runs", fontsize=9)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    save(figure, out / "amplitude_codes.png")


# ------------------------------------------------------------------------------
# Wake-up transient
# ------------------------------------------------------------------------------
def wake(signoff, out, corner="typ"):
    figure, axes = plt.subplots(figsize=SIZE)
    for name, label, style in (("chain/{c}/final.txt", "transistor chain", "-"), ("model/{c}/model.txt", "model", "--")):
        table = read_table(signoff / "spec" / name.format(c=corner))
        time = column(table, "time")
        enable = measure.crossings(time, column(table, "v(en)"), 0.6)[0]
        disable = measure.crossings(time, column(table, "v(en)"), 0.6, rising=False)[0]
        centres, levels = envelope(time, column(table, "v(lo_ip)"), 0.0, disable)
        axes.plot(1e9 * (centres - enable), 1000 * levels, style, label=label)
    axes.axvline(10, color="0.5", linestyle=":")
    axes.set_xlabel("time after EN rises (ns)")
    axes.set_ylabel("LO_IP amplitude (mV)")
    axes.set_title(f"Wake-up at {corner}, trimmed code", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    save(figure, out / "wake.png")


# ------------------------------------------------------------------------------
# Phase error under mismatch
# ------------------------------------------------------------------------------
def mismatch(signoff, out):
    errors = []
    for folder in sorted((signoff / "spec/mismatch").glob("typ_sample_*")):
        match = re.search(r"phase_error_deg = (\S+)", (folder / "post.log").read_text())
        if not match:
            raise SystemExit(f"no phase error in {folder}")
        errors.append(float(match.group(1)))
    if not errors:
        raise SystemExit("no mismatch samples")
    figure, axes = plt.subplots(figsize=SIZE)
    axes.hist(errors, bins=12, color="tab:blue", edgecolor="white")
    sigma = float(np.std(errors, ddof=1))
    axes.set_xlabel("I/Q phase error at 26 GHz (deg)")
    axes.set_ylabel("samples")
    axes.set_title(f"{len(errors)} mismatch samples at typ, sigma {sigma:.2f} deg", fontsize=9)
    axes.grid(alpha=0.3)
    save(figure, out / "mismatch_phase.png")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--signoff", type=Path, default=Path("build/signoff/lo_doubler"))
    parser.add_argument("--records", type=Path, default=Path("build/records"))
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args()
    amplitude_codes(args.signoff, args.records, args.out)
    wake(args.signoff, args.out)
    mismatch(args.signoff, args.out)


if __name__ == "__main__":
    main()
