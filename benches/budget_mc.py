"""The mixer transient of one mismatch sample with one block mismatched at a time."""

import os
import sys
from pathlib import Path

import transient
from cosira_meas import budget, mixer, waveform

FOLDER = transient.FOLDER


def run(name, header, text, title):
    path = FOLDER / f"netlist_{name}.spice"
    path.write_text(text)
    found = transient.run(name, header, path, f"cosira mixer, {title}")
    found["cm_mv"] = budget.common_mode_mv(waveform.read_wrdata(FOLDER / f"{name}.dat", mixer.NAMES))
    return found


def main():
    header = Path(os.environ["SIGNOFF_HEADER"])
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()

    # every kit device with mm_ok=0, the reference for the shifts
    reference = run("reference", header, budget.isolate(text), "no device mismatched")
    placed = transient.blocks(text)
    runs = {block: run(block, header, budget.isolate(text, block, placed), f"{block} alone mismatched")
            for block in budget.BLOCKS}
    runs["all"] = run("all", header, text, "every device mismatched")

    print(f"gain_db_reference = {reference['gain_db']:.6g}")
    print(f"cm_error_mv_reference = {reference['cm_error_mv']:.6g}")
    print(f"lo_if_dbm_reference = {reference['lo_if_dbm']:.6g}")
    for name, found in runs.items():
        print(f"gain_db_{name} = {found['gain_db']:.6g}")
        print(f"gain_shift_db_{name} = {abs(found['gain_db'] - reference['gain_db']):.6g}")
        print(f"cm_error_mv_{name} = {found['cm_error_mv']:.6g}")
        print(f"cm_shift_mv_{name} = {abs(found['cm_mv'] - reference['cm_mv']):.6g}")
        print(f"lo_if_dbm_{name} = {found['lo_if_dbm']:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError, RuntimeError) as error:
        sys.exit(f"budget_mc: {error}")
