import os
import sys
from pathlib import Path

from cosira_meas import settling, waveform

PERIOD = 1e-9
CM_TOLERANCE = 5e-3


def main(folder):
    data = waveform.read_wrdata(folder / "startup.dat", ["vdd", "if_p", "if_n", "lo_p"])
    vdd = data["vdd"][-1]
    common = (data["if_p"] + data["if_n"]) / 2
    cm_ns = settling.settle_time(data["time"], common, PERIOD, CM_TOLERANCE) * 1e9
    lo_ns = settling.swing_time(data["time"], data["lo_p"], PERIOD, 0.9 * vdd) * 1e9
    print(f"cm_settle_ns = {cm_ns:.6g}")
    print(f"lo_start_ns = {lo_ns:.6g}")
    print(f"settle_ns = {max(cm_ns, lo_ns):.6g}")


if __name__ == "__main__":
    try:
        main(Path(os.environ["SIGNOFF_DIR"]))
    except (KeyError, OSError, ValueError) as error:
        sys.exit(f"startup post: {error}")
