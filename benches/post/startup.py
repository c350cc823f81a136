import os
import sys
from pathlib import Path

import numpy as np

from cosira_meas import settling, waveform

PERIOD = 1e-9
CM_TOLERANCE = 5e-3
REFERENCE_BAND = 40e-3
SUPPLY_UP = 0.9


def main(folder):
    data = waveform.read_wrdata(folder / "startup.dat", ["vdd", "if_p", "if_n", "vcm_ref", "lo_p"])
    time = data["time"]
    vdd = data["vdd"][-1]
    common = (data["if_p"] + data["if_n"]) / 2
    reference = data["vcm_ref"][-1]
    lo_ns = settling.swing_time(time, data["lo_p"], PERIOD, 0.9 * vdd) * 1e9
    final_error = common[time > time[-1] - 20 * PERIOD].mean() - reference
    print(f"cm_final_error_mv = {abs(final_error) * 1e3:.6g}")

    # how near the common mode comes to either rail once the supply is up
    up = time >= time[np.argmax(data["vdd"] >= SUPPLY_UP * vdd)]
    print(f"cm_low_v = {common[up].min():.6g}")
    print(f"cm_high_v = {common[up].max():.6g}")

    # a common mode that never comes within the band of vcm_ref reads the whole run, a lower bound
    band = settling.band_time(time, common, PERIOD, reference, REFERENCE_BAND)
    if band is None:
        cm_ns = (time[-1] - time[0]) * 1e9
    else:
        cm_ns = max(band, settling.settle_time(time, common, PERIOD, CM_TOLERANCE)) * 1e9
    print(f"cm_settle_ns = {cm_ns:.6g}")
    print(f"lo_start_ns = {lo_ns:.6g}")
    print(f"settle_ns = {max(cm_ns, lo_ns):.6g}")


if __name__ == "__main__":
    try:
        main(Path(os.environ["SIGNOFF_DIR"]))
    except (KeyError, OSError, ValueError) as error:
        sys.exit(f"startup post: {error}")
