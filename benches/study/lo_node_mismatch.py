# ==============================================================================
# lo_node_mismatch.py      I/Q phase sigma of the LO load alone
# ==============================================================================
import argparse
import os
import re
import shutil
import statistics
import subprocess
from pathlib import Path

FORMER_LOAD = """.subckt upconverter_lo lo sd vss
XM1   sd   lo   sd   vss   sg13_lv_nmos w=10u l=0.13u ng=10 m=1
XM2   sd   lo   sd   vss   sg13_lv_nmos w=10u l=0.13u ng=10 m=1
.ends upconverter_lo"""

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


# ------------------------------------------------------------------------------
# Deck of one seed
# ------------------------------------------------------------------------------
def write_variant(source, folder, seed, points, former):
    folder.mkdir(parents=True, exist_ok=True)
    deck = (source / "run.sp").read_text()
    deck = re.sub(r"(cornerMOSlv\.lib mos_\w\w)\b", r"\1_mismatch", deck)
    deck = re.sub(r"seed=\d+", f"seed={seed}", deck)
    deck = deck.replace("foreach point 1 2 3 4 5 6 7 8 9 10 11",
                        "foreach point " + " ".join(points))
    if former:
        deck = re.sub(r"\.subckt upconverter_lo .*?\.ends upconverter_lo",
                      FORMER_LOAD, deck, flags=re.S)
    (folder / "run.sp").write_text(deck)

    # Only the load draws. An instance with mm_ok=0 takes no draw, so the
    # load's draws come earlier in the sequence than in a full mismatch run.
    cells = (source / "cells.spice").read_text()
    cells = re.sub(r"^(X\S+ .* sg13_lv_[np]mos .*)$", r"\1 mm_ok=0", cells, flags=re.M)
    (folder / "cells.spice").write_text(cells)

    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    init = ["set num_threads=1"] + [f"osdi '{osdi / name}'" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")


def run_variant(folder):
    log = folder / "run.log"
    with open(log, "w") as stream:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=stream,
                       stderr=subprocess.STDOUT, check=True)
    text = log.read_text()
    return {int(point): float(value) for point, value in
            re.findall(r"^iq_phase_deg_p(\d+) = (\S+)$", text, flags=re.M)}


# ------------------------------------------------------------------------------
# Seeds and sigma
# ------------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("source", type=Path, help="run folder of signoff sim lo_node")
    parser.add_argument("out", type=Path)
    parser.add_argument("--seeds", type=int, nargs="+", default=[1, 2, 3, 4])
    parser.add_argument("--points", nargs="+", default=[str(n) for n in range(1, 12)])
    parser.add_argument("--former-load", action="store_true")
    args = parser.parse_args()

    phases = {}
    for seed in args.seeds:
        folder = args.out / f"seed{seed}"
        write_variant(args.source, folder, seed, args.points, args.former_load)
        phases[seed] = run_variant(folder)

    for point in sorted(phases[args.seeds[0]]):
        values = [phases[seed][point] for seed in args.seeds]
        listed = " ".join(f"{value + 90:+.4f}" for value in values)
        sigma = statistics.stdev(values) if len(values) > 1 else float("nan")
        print(f"point {point}: seeds {listed} deg from -90, sigma {sigma:.3f} deg")


if __name__ == "__main__":
    main()
