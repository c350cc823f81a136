"""The mixer transient of one mismatch sample, then again with every mismatch section at its nominal one."""

import os
import sys
from pathlib import Path

import numpy as np

from cosira_meas import header, mixer, netlist, spice, waveform

ROOT = Path.cwd()
FOLDER = Path(os.environ.get("SIGNOFF_DIR", "."))

# transconductors and loads, found by the nets on their drain and source
DEVICES = {
    "gm_n_p": ("cosira_gm", "sg13_lv_nmos", {0: "x_p", 2: "sn_p"}),
    "gm_n_n": ("cosira_gm", "sg13_lv_nmos", {0: "x_n", 2: "sn_n"}),
    "gm_p_p": ("cosira_gm", "sg13_lv_pmos", {0: "x_p", 2: "sp_p"}),
    "gm_p_n": ("cosira_gm", "sg13_lv_pmos", {0: "x_n", 2: "sp_n"}),
    "load_p": ("cosira_load", "sg13_lv_pmos", {0: "if_p", 2: "vdd"}),
    "load_n": ("cosira_load", "sg13_lv_pmos", {0: "if_n", 2: "vdd"}),
}
INSTANCE = {"cosira_gm": "xgm", "cosira_load": "xload"}


def probes(text):
    """{name: ngspice path of the device's inner model instance}."""
    found = {}
    for name, (cell, model, nets) in DEVICES.items():
        device = netlist.find_device(text, cell, model, nets)
        found[name] = f"n.xdut.{INSTANCE[cell]}.{device}.n{model}"
    return found


def deck(top, header_path, netlist_path, paths, data_name):
    lines = (ROOT / "benches/mixer.sp").read_text().splitlines()[1:]
    text = "\n".join(lines).replace(".include spice/cosira.spice", f".include {header_path}\n.include {netlist_path}\n.include {top}")
    margins = " ".join(f"@{path}[vds] @{path}[vdss]" for path in paths.values())
    text = text.replace("\ntran ", f"\nsave {margins}\ntran ", 1)
    text = text.replace("wrdata mixer.dat", f"wrdata {data_name}.sat {margins}\nwrdata {data_name}.dat", 1)
    return "cosira mixer, mismatch run\n" + text + "\n"


def main():
    sample_header = Path(os.environ["SIGNOFF_HEADER"])
    netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
    nominal_path = FOLDER / "nominal_header.spice"
    nominal_path.write_text(header.nominal_header(sample_header.read_text()))

    paths = probes(netlist_path.read_text())
    top = ROOT / "spice/cosira.spice"
    source = (ROOT / "benches/mixer.sp").read_text()
    vrf, probe = mixer.deck_parameter(source, "vrf_pk"), mixer.deck_parameter(source, "iz_pk")

    results = {}
    for name, header_path in (("sample", sample_header), ("nominal", nominal_path)):
        spice.simulate(FOLDER, name, deck(top, header_path, netlist_path, paths, name))
        data = waveform.read_wrdata(FOLDER / f"{name}.dat", mixer.NAMES)
        results[name] = mixer.figures(data, vrf, probe)

    columns = [f"{device}_{part}" for device in paths for part in ("vds", "vdss")]
    sat = waveform.read_wrdata(FOLDER / "sample.sat", columns)
    margins = {device: np.min(np.abs(sat[f"{device}_vds"]) - np.abs(sat[f"{device}_vdss"])) for device in paths}

    sample, nominal = results["sample"], results["nominal"]
    print(f"cm_error_mv = {sample['cm_error_mv']:.6g}")
    print(f"gain_db = {sample['gain_db']:.6g}")
    print(f"gain_nominal_db = {nominal['gain_db']:.6g}")
    print(f"gain_shift_db = {abs(sample['gain_db'] - nominal['gain_db']):.6g}")
    print(f"lo_if_dbm = {sample['lo_if_dbm']:.6g}")
    print(f"iq_p_ma = {sample['iq_p_ma']:.6g}")
    print(f"iq_n_ma = {sample['iq_n_ma']:.6g}")
    for device, margin in margins.items():
        print(f"sat_margin_{device}_mv = {margin * 1e3:.6g}")
    print(f"sat_margin_mv = {min(margins.values()) * 1e3:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError, RuntimeError) as error:
        sys.exit(f"mixer_mc: {error}")
