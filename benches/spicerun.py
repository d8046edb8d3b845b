"""ngspice runs of the command benches: one deck a run, its log kept, any error or fallback fatal."""
import math
import re
import subprocess

ERRORS = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|Timestep too small|"
                    r"failed to load|Unable to open|no such vector|could not find", re.I | re.M)


class BenchError(Exception):
    pass


def ngspice(folder, name, text):
    """Write NAME.sp in folder, run it there and return its log (NAME.log)."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or ERRORS.search(log):
        bad = [line for line in log.splitlines() if ERRORS.search(line)][:2]
        raise BenchError(f"ngspice {name}: exit {done.returncode}; {' | '.join(bad)}; see {folder}/{name}.log")
    if "Transient op finished" in log:
        raise BenchError(f"ngspice {name}: the operating point converged only by the transient fallback")
    return log


def value(log, name, run):
    """The last 'name = number' of a log."""
    found = re.findall(rf"(?im)^{re.escape(name)}\s*=\s*(\S+)", log)
    try:
        number = float(found[-1])
    except (IndexError, ValueError):
        raise BenchError(f"ngspice {run}: printed no {name}")
    if not math.isfinite(number):
        raise BenchError(f"ngspice {run}: {name} is not finite")
    return number
