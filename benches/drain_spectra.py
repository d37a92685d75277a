#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# drain_spectra.py  collects the drains' spectra for the detector bench
# ----------------------------------------------------------------------------
# Reads drain_spectra.json from the run folder of each corner of the
# testpin_spectra bench (runs/drain_spectra.toml) and writes them into one
# file, benches/drain_spectra.json, which detector_mismatch.py reads.
# Usage: drain_spectra.py RUN_FOLDER OUTPUT "RUN NAME" CORNER,CORNER,...

import json
import pathlib
import sys

def collect(folder, run_name, corner_names):
    folder = pathlib.Path(folder)
    corners = {}
    for corner in corner_names:
        path = folder / corner / "drain_spectra.json"
        try:
            corners[corner] = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise SystemExit(f"drain_spectra.py: can't read {path}: {error}")
    return {
        "generated": "by make drain-spectra (benches/drain_spectra.py); do not edit",
        "run": run_name,
        "conditions": "nominal whole IP in null test mode (test word 01, code 255), "
                      "pa_core extracted with its fingers merged, the other leaves as "
                      "schematics; RF off and the test-pin bench's skew+ trials landed "
                      "near -40 and -30 dBc; each drain's DC level and "
                      "[amplitude in V, phase in deg of cos(n w t)] for harmonics 1 to 5 "
                      "over the last 10 RF periods of 40 ns",
        "corners": corners,
    }


def main(argv):
    if len(argv) != 5 or not all(argv[4].split(",")):
        print("usage: drain_spectra.py RUN_FOLDER OUTPUT 'RUN NAME' CORNER,CORNER,...",
              file=sys.stderr)
        return 2
    data = collect(argv[1], argv[3], argv[4].split(","))
    pathlib.Path(argv[2]).write_text(json.dumps(data, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
