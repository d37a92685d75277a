#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# core_figures.py  null residual of the core_null deck
# ----------------------------------------------------------------------------

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from measure import PERIOD, MeasureError, phasor, print_figures, ratio_db, read_wrdata, window  # noqa: E402

PERIODS   = 10
PEAK_STOP = 25 * PERIOD
NULL_STOP = 60.5 * PERIOD


def residual_dbc(wave):
    """Output fundamental over the last periods of the null segment, against
    that over the last periods of the peak segment."""
    time = wave["time"]
    peak = abs(phasor(time, wave["v(out)"], *window(time, PEAK_STOP, PERIODS)))
    null = abs(phasor(time, wave["v(out)"], *window(time, NULL_STOP, PERIODS)))
    return ratio_db(null, peak)


def main(folder):
    wave = read_wrdata(pathlib.Path(folder) / "core_null.dat", ["v(out)"])
    print_figures({"residual_dbc": residual_dbc(wave)})


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as error:
        sys.exit(f"core_figures: {error}")
