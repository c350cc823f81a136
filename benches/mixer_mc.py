"""The mixer transient of one mismatch sample, then again with every mismatch section at its nominal one."""

import os
import re
import sys
from pathlib import Path

import transient
from cosira_meas import header, netlist

FOLDER = transient.FOLDER

# transconductors and loads, found by the nets on their drain and source
DEVICES = {
    "gm_n_p": ("xgm", "cosira_gm", transient.NMOS, "x_p", "sn_p"),
    "gm_n_n": ("xgm", "cosira_gm", transient.NMOS, "x_n", "sn_n"),
    "gm_p_p": ("xgm", "cosira_gm", transient.PMOS, "x_p", "sp_p"),
    "gm_p_n": ("xgm", "cosira_gm", transient.PMOS, "x_n", "sp_n"),
    "load_p": ("xload", "cosira_load", transient.PMOS, "if_p", "vdd"),
    "load_n": ("xload", "cosira_load", transient.PMOS, "if_n", "vdd"),
}
MARGIN = re.compile(r"(?m)^margin (\w+) (\d+) = (\S+)$")


def fingers(text):
    """{device: [probe paths of its fingers]}."""
    return {device: [transient.path(instance, name, model)
                     for name in netlist.find_fingers(text, cell, model, drain, source)]
            for device, (instance, cell, model, drain, source) in DEVICES.items()}


def margin_lines(probes):
    """ngspice lines that echo each finger's least vds over vdsat in the saved window."""
    lines = []
    for device, paths in probes.items():
        for index, probe in enumerate(paths):
            lines.append(f"let margin_{index} = vecmin(abs({probe}[vds]) - abs({probe}[vdss]))")
            lines.append(f'echo "margin {device} {index} = $&margin_{index}"')
    return "\n".join(lines) + "\n"


def margins(log, probes):
    """{device: least margin in V over its fingers}; ValueError unless every finger printed one."""
    found = {}
    for device, index, value in MARGIN.findall(log):
        found.setdefault(device, {})[int(index)] = float(value)
    for device, paths in probes.items():
        if sorted(found.get(device, {})) != list(range(len(paths))):
            raise ValueError(f"the sample run printed no margin for some fingers of {device}")
    return {device: min(values.values()) for device, values in found.items()}


def main():
    sample_header = Path(os.environ["SIGNOFF_HEADER"])
    netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
    nominal_path = FOLDER / "nominal_header.spice"
    nominal_path.write_text(header.nominal_header(sample_header.read_text()))

    probes = fingers(netlist_path.read_text())
    saves = [f"{probe}[{part}]" for paths in probes.values() for probe in paths for part in ("vds", "vdss")]
    sample, log = transient.run("sample", sample_header, netlist_path, "cosira mixer, mismatch sample",
                                saves, margin_lines(probes))
    nominal, _ = transient.run("nominal", nominal_path, netlist_path, "cosira mixer, mismatch-free")
    least = margins(log, probes)

    print(f"cm_error_mv = {sample['cm_error_mv']:.6g}")
    print(f"gain_db = {sample['gain_db']:.6g}")
    print(f"gain_nominal_db = {nominal['gain_db']:.6g}")
    print(f"gain_shift_db = {abs(sample['gain_db'] - nominal['gain_db']):.6g}")
    print(f"lo_if_dbm = {sample['lo_if_dbm']:.6g}")
    print(f"iq_p_ma = {sample['iq_p_ma']:.6g}")
    print(f"iq_n_ma = {sample['iq_n_ma']:.6g}")
    for device, margin in least.items():
        print(f"sat_margin_{device}_mv = {margin * 1e3:.6g}")
    print(f"sat_margin_mv = {min(least.values()) * 1e3:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError, RuntimeError) as error:
        sys.exit(f"mixer_mc: {error}")
