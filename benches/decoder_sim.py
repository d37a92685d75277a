#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# decoder_sim.py  decoder bench and reset test in Icarus
# ----------------------------------------------------------------------------

import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

BENCHES = {
    "bench": {"source": "benches/decoder_tb.sv",    "figure": "failures"},
    "reset": {"source": "benches/decoder_reset.sv", "figure": "unknown_outputs"},
}
DESIGN  = ["rtl/decoder.sv"]
TABLES  = ("steps", "units", "common", "mid")
TIMEOUT = 300


class BenchError(Exception):
    """A bench that did not build, did not finish or printed no figure."""


# ----------------------------------------------------------------------------
# Transcript
# ----------------------------------------------------------------------------

def read_figure(transcript, name):
    """The count on the one `name = N` line of a transcript."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(.*?)\s*$", transcript, re.MULTILINE)
    if not found:
        raise BenchError(f"the transcript has no {name} line")
    if len(found) > 1:
        raise BenchError(f"the transcript has {len(found)} {name} lines")
    if not re.fullmatch(r"\d+", found[0]):
        raise BenchError(f"{name} = {found[0]} is not a count")
    return int(found[0])


def messages(transcript, name):
    """Lines of a transcript other than its figure."""
    return [line for line in transcript.splitlines()
            if not re.match(rf"{re.escape(name)}\s*=", line)]

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run(command, cwd, what):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True,
                                timeout=TIMEOUT)
    except FileNotFoundError as error:
        raise BenchError(f"{what}: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{what} ran past {TIMEOUT} s") from error
    if result.returncode != 0:
        raise BenchError(f"{what} exited with {result.returncode}:\n"
                         f"{result.stdout}{result.stderr}")
    return result.stdout + result.stderr


def simulate(bench, work):
    setting = BENCHES[bench]
    work.mkdir(parents=True, exist_ok=True)
    tables = {name: work / f"{name}.hex" for name in TABLES}
    program = work / f"decoder_{bench}.vvp"

    # expected tables straight from the model, never from the committed table
    options = [item for name, path in tables.items() for item in (f"--{name}", str(path))]
    run([sys.executable, "model/encoding.py", *options], ROOT, "model/encoding.py")

    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", "rtl", "-I", "benches",
         "-o", str(program), setting["source"], *DESIGN], ROOT, "iverilog")
    transcript = run(["vvp", "-n", str(program),
                      *(f"+{name}={path}" for name, path in tables.items())], work, "vvp")

    value = read_figure(transcript, setting["figure"])
    return setting["figure"], value, messages(transcript, setting["figure"])


def main():
    parser = argparse.ArgumentParser(description="Decoder bench or reset test in Icarus.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args()

    work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / f"decoder_{args.bench}")
    try:
        name, value, lines = simulate(args.bench, work.resolve())
    except BenchError as error:
        print(f"decoder_sim.py {args.bench}: {error}", file=sys.stderr)
        return 1

    for line in lines:
        print(line)
    print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
