"""The mixer transient deck with its device probes, shared by the mixer, mixer_mc and budget benches."""

import os
import re
from pathlib import Path

from cosira_meas import mixer, netlist, spice, waveform

ROOT = Path.cwd()
FOLDER = Path(os.environ.get("SIGNOFF_DIR", "."))
TEMPLATE = ROOT / "benches/mixer.sp"
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"

CORE = "cosira_core"
BLOCKS = ("cosira_core", "cosira_gm", "cosira_quad", "cosira_lobuf", "cosira_load", "cosira_cmfb", "cosira_bias")

# transconductors and loads, found by the nets on their drain and source
SATURATED = {
    "gm_n_p": (NMOS, "x_p", "sn_p"),
    "gm_n_n": (NMOS, "x_n", "sn_n"),
    "gm_p_p": (PMOS, "x_p", "sp_p"),
    "gm_p_n": (PMOS, "x_n", "sp_n"),
    "load_p": (PMOS, "if_p", "vdd"),
    "load_n": (PMOS, "if_n", "vdd"),
}
MARGIN = re.compile(r"(?m)^margin (\w+) (\d+) = (\S+)$")


def path(device, model):
    return f"@n.xdut.xcore.{device}.n{model}"


def blocks(text):
    """{device: block instance} of the extracted core in text, from the schematics under spice/."""
    schematics = "".join((ROOT / f"spice/{cell}.spice").read_text() for cell in BLOCKS)
    return netlist.block_map(text, schematics, CORE)


def currents(text):
    """{vector: [device paths whose ids add up to it]} for the quad halves and the lo buffer."""
    sums = {}
    for half in ("p", "n"):
        sums[f"iq_{half}"] = [path(device, NMOS) for drain in ("if_p", "if_n")
                              for device in netlist.find_fingers(text, CORE, NMOS, drain, f"x_{half}")]
    placed = blocks(text)
    buffer = [item.name for item in netlist.instances(text, CORE)
              if placed[item.name] == "xlobuf" and item.model == PMOS and "vdd" in (item.nets[0], item.nets[2])]
    if not buffer:
        raise ValueError("no pmos of the lo buffer has its source on vdd")
    sums["lobuf"] = [path(device, PMOS) for device in buffer]
    return sums


def saturated(text):
    """{device: [probe paths of its fingers]} of the transconductors and loads."""
    return {device: [path(name, model) for name in netlist.find_fingers(text, CORE, model, drain, source)]
            for device, (model, drain, source) in SATURATED.items()}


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
            raise ValueError(f"the run printed no margin for some fingers of {device}")
    return {device: min(values.values()) for device, values in found.items()}


def print_margins(least):
    """Print each device's least saturation margin and the least of all, in mV."""
    for device, margin in least.items():
        print(f"sat_margin_{device}_mv = {margin * 1e3:.6g}")
    print(f"sat_margin_mv = {min(least.values()) * 1e3:.6g}")


def deck(title, header, netlist_path, name, extra_saves=(), extra_lines=""):
    """The mixer deck under header and netlist, writing name.dat with the columns of mixer.NAMES."""
    sums = currents(Path(netlist_path).read_text())
    text = TEMPLATE.read_text().split("\n", 1)[1]
    text = text.replace(".include spice/cosira.spice",
                        f".include {header}\n.include {netlist_path}\n.include {ROOT / 'spice/cosira.spice'}")
    saves = [f"{device}[ids]" for devices in sums.values() for device in devices] + list(extra_saves)
    text = text.replace("\ntran ", "\nsave " + " ".join(saves) + "\ntran ", 1)
    lets = "".join(f"let {vector} = " + " + ".join(f"{device}[ids]" for device in devices) + "\n"
                   for vector, devices in sums.items())
    text = text.replace("\nset wr_singlescale", "\n" + lets + extra_lines + "set wr_singlescale", 1)
    written = re.search(r"(?m)^wrdata mixer\.dat .*$", text)
    if not written:
        raise ValueError(f"{TEMPLATE} writes no mixer.dat")
    text = text.replace(written[0], written[0].replace("mixer.dat", f"{name}.dat") + " " + " ".join(sums), 1)
    return f"{title}\n{text}"


def run(name, header, netlist_path, title="cosira mixer", saturation=False):
    """Run the mixer deck; returns its figures, with the least saturation margin of each
    transconductor and load in V under "margins" where saturation is asked for."""
    source = TEMPLATE.read_text()
    probes = saturated(Path(netlist_path).read_text()) if saturation else {}
    saves = [f"{probe}[{part}]" for paths in probes.values() for probe in paths for part in ("vds", "vdss")]
    lines = margin_lines(probes) if probes else ""
    log = spice.simulate(FOLDER, name, deck(title, header, netlist_path, name, saves, lines))
    data = waveform.read_wrdata(FOLDER / f"{name}.dat", mixer.NAMES)
    found = mixer.figures(data, mixer.deck_parameter(source, "vrf_pk"), mixer.deck_parameter(source, "iz_pk"),
                          mixer.deck_tones(source))
    if probes:
        found["margins"] = margins(log, probes)
    return found
