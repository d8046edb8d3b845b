"""seq: the sequencer's self-checking bench with the channel's model, and its reset test, in Icarus."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

BENCH = "tb/juramp_seq_tb.sv"
RESET = "tb/juramp_seq_reset_tb.sv"
RTL = ["rtl/juramp_seq.sv"]
MODEL = ["model/juramp_channel.sv"]
TIMEOUT_S = 600
ERRORS = re.compile(r"^\s*(error|fatal|vvp error|internal error)\b|segmentation fault", re.I | re.M)


class BenchError(Exception):
    pass


def figure(log, name):
    """The count printed once as 'name = N' at the end of a run."""
    found = re.findall(rf"^{re.escape(name)}\s*=(.*)$", log, re.M)
    if len(found) != 1:
        raise BenchError(f"{len(found)} lines of '{name} =' in the log, expected exactly one")
    text = found[0].strip()
    if not re.fullmatch(r"\d+", text):
        raise BenchError(f"'{name} = {text}' is not a count")
    return int(text)


def run(top, sources, name, folder):
    """Compile and simulate one testbench; returns its count under name."""
    image = folder / f"{top}.vvp"
    log_path = folder / f"{top}.log"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image), *sources]
    try:
        built = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{top}: iverilog did not run: {error}") from error
    if built.returncode != 0 or not image.exists():
        raise BenchError(f"{top}: compile failed\n{built.stdout}{built.stderr}")

    try:
        done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                              timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{top}: vvp did not finish: {error}") from error
    log = done.stdout + done.stderr
    log_path.write_text(log)
    if done.returncode != 0:
        raise BenchError(f"{top}: vvp exited with {done.returncode}\n{log[-2000:]}")
    if ERRORS.search(log):
        raise BenchError(f"{top}: error in the log\n{log[-2000:]}")
    if "$finish called" not in log:
        raise BenchError(f"{top}: the run did not end at its $finish\n{log[-2000:]}")
    for line in [line for line in log.splitlines() if line.startswith(("fail at", "unknown at"))][:20]:
        print(f"{top}: {line}", file=sys.stderr)
    if figure(log, "checks") == 0:
        raise BenchError(f"{top}: no check was made")
    return figure(log, name)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", default=BENCH, help="self-checking testbench (top juramp_seq_tb)")
    parser.add_argument("--reset", default=RESET, help="reset test (top juramp_seq_reset_tb)")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    try:
        if not args.dir:
            raise BenchError("no run folder: set SIGNOFF_DIR or give --dir")
        folder = Path(args.dir)
        folder.mkdir(parents=True, exist_ok=True)
        for source in [args.bench, args.reset, *RTL, *MODEL]:
            if not Path(source).is_file():
                raise BenchError(f"missing source {source}")
        failures = run("juramp_seq_tb", [args.bench, *RTL, *MODEL], "failures", folder)
        unknowns = run("juramp_seq_reset_tb", [args.reset, *RTL], "unknowns", folder)
    except BenchError as error:
        print(f"seq: {error}", file=sys.stderr)
        return 1

    # both figures, and only once both runs have finished
    print(f"failures = {failures}")
    print(f"unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
