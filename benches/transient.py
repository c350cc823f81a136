"""The mixer transient deck with its device probes, shared by the mixer and mixer_mc benches."""

import os
import re
from pathlib import Path

from cosira_meas import mixer, netlist, spice, waveform

ROOT = Path.cwd()
FOLDER = Path(os.environ.get("SIGNOFF_DIR", "."))
TEMPLATE = ROOT / "benches/mixer.sp"
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"


def path(instance, device, model):
    return f"@n.xdut.{instance}.{device}.n{model}"


def currents(text):
    """{vector: [device paths whose ids add up to it]} for the quad halves and the lo buffer."""
    sums = {}
    for half in ("p", "n"):
        sums[f"iq_{half}"] = [path("xquad", device, NMOS) for drain in ("if_p", "if_n")
                              for device in netlist.find_fingers(text, "cosira_quad", NMOS, drain, f"x_{half}")]
    buffer = [item.name for item in netlist.instances(text, "cosira_lobuf") if item.model == PMOS and item.nets[2] == "vdd"]
    if not buffer:
        raise ValueError("no pmos of cosira_lobuf has its source on vdd")
    sums["lobuf"] = [path("xlobuf", device, PMOS) for device in buffer]
    return sums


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


def run(name, header, netlist_path, title="cosira mixer", extra_saves=(), extra_lines=""):
    """Run the mixer deck; returns its figures and its log."""
    source = TEMPLATE.read_text()
    log = spice.simulate(FOLDER, name, deck(title, header, netlist_path, name, extra_saves, extra_lines))
    data = waveform.read_wrdata(FOLDER / f"{name}.dat", mixer.NAMES)
    return mixer.figures(data, mixer.deck_parameter(source, "vrf_pk"), mixer.deck_parameter(source, "iz_pk")), log
