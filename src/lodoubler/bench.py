# ==============================================================================
# bench.py      environment and entry point of the command benches
# ==============================================================================
import os
import resource
import subprocess
import sys
from pathlib import Path

from .measure import MeasureError


class SimulationError(RuntimeError):
    pass


def environment():
    """Run folder, header, cell netlist and supply that signoff gives a command bench."""
    return (
        Path(os.environ["SIGNOFF_DIR"]),
        Path(os.environ["SIGNOFF_HEADER"]),
        Path(os.environ["SIGNOFF_NETLIST"]),
        float(os.environ["SIGNOFF_VDD"]),
    )


def run_ngspice(path, log, errors):
    # ngspice buffers its standard output but not its notes on standard error,
    # so one file for both can split an echoed figure across lines.
    with open(log, "w") as out, open(errors, "w") as err:
        return subprocess.run(["ngspice", "-b", str(path)], cwd=path.parent, stdout=out, stderr=err)


def check_log(name, done, output):
    bad = [line for line in output.splitlines() if line.lower().startswith(("error", "fatal")) or "timestep too small" in line]
    if done.returncode != 0 or bad:
        raise SimulationError(f"ngspice failed on {name}: {(bad or ['exit code %d' % done.returncode])[0]}")


def run_deck(folder, name, text):
    """Write NAME.sp, run it into NAME.log and NAME.err, and return the log once neither shows a failure."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    log, errors = folder / f"{name}.log", folder / f"{name}.err"
    done = run_ngspice(path, log, errors)
    output = log.read_text(errors="replace")
    check_log(name, done, output + "\n" + errors.read_text(errors="replace"))
    return output


def entry(main, label):
    """Run a bench's main, print the CPU time of its simulations, and exit 1 on any failure."""
    try:
        main()
    except (MeasureError, SimulationError, KeyError) as error:
        print(f"{label} failed: {error}", file=sys.stderr)
        sys.exit(1)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# {label} cpu time {used.ru_utime + used.ru_stime:.1f} s", file=sys.stderr)
