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


def run_ngspice(path, log):
    with open(log, "w") as stream:
        return subprocess.run(["ngspice", "-b", str(path)], cwd=path.parent, stdout=stream, stderr=subprocess.STDOUT)


def check_log(name, done, output):
    bad = [line for line in output.splitlines() if line.lower().startswith(("error", "fatal")) or "timestep too small" in line]
    if done.returncode != 0 or bad:
        raise SimulationError(f"ngspice failed on {name}: {(bad or ['exit code %d' % done.returncode])[0]}")


def run_deck(folder, name, text):
    """Write NAME.sp, run it into NAME.log, and return the log once it shows no failure."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    done = run_ngspice(path, log)
    output = log.read_text(errors="replace")
    check_log(name, done, output)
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
