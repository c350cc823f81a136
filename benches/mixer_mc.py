"""The mixer transient of one mismatch sample, then again with every mismatch section at its nominal one."""

import os
import sys
from pathlib import Path

import transient
from cosira_meas import header

FOLDER = transient.FOLDER


def main():
    sample_header = Path(os.environ["SIGNOFF_HEADER"])
    netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
    nominal_path = FOLDER / "nominal_header.spice"
    nominal_path.write_text(header.nominal_header(sample_header.read_text()))

    sample = transient.run("sample", sample_header, netlist_path, "cosira mixer, mismatch sample", saturation=True)
    nominal = transient.run("nominal", nominal_path, netlist_path, "cosira mixer, mismatch-free")

    print(f"cm_error_mv = {sample['cm_error_mv']:.6g}")
    print(f"gain_db = {sample['gain_db']:.6g}")
    print(f"gain_nominal_db = {nominal['gain_db']:.6g}")
    print(f"gain_shift_db = {abs(sample['gain_db'] - nominal['gain_db']):.6g}")
    print(f"lo_if_dbm = {sample['lo_if_dbm']:.6g}")
    print(f"iq_p_ma = {sample['iq_p_ma']:.6g}")
    print(f"iq_n_ma = {sample['iq_n_ma']:.6g}")
    transient.print_margins(sample["margins"])


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError, RuntimeError) as error:
        sys.exit(f"mixer_mc: {error}")
