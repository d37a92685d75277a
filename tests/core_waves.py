# ----------------------------------------------------------------------------
# core_waves.py  resting core and bank nodes of synthetic waves
# ----------------------------------------------------------------------------

import numpy as np


def rest_core_nodes(wave, time, branch):
    """Every unit's mid node at 0.2 V and every bank bit's plate at 1 V
    with its switch gate at 0 V, for one branch."""
    for unit in range(16):
        wave[f"v(xip.xcore.mid_{branch}{unit})"] = np.full_like(time, 0.2)
    for bit in range(5):
        wave[f"v(xip.xbank_{branch}.plate{bit})"] = np.full_like(time, 1.0)
        wave[f"v(xip.xbank_{branch}.gate{bit})"] = np.full_like(time, 0.0)
