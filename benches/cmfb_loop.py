"""Common-mode loop gain by Middlebrook's method, broken at the cmfb output, with the lo held in each static state."""

import os
import sys
from pathlib import Path

import static
import transient
from cosira_meas import loop, netlist, raw

LOOP = """
rrf_p rf_p 0 50
rrf_n rf_n 0 50
rlo_p lo_in_p 0 50
rlo_n lo_in_n 0 50
xdut vdd 0 rf_p rf_n lo_in_p lo_in_n if_p if_n vcm_ref iref cosira

* injection between the amplifier output (ctrl_amp) and the load gates (ctrl)
vloop xdut.xcore.ctrl xdut.xcore.ctrl_amp dc 0 ac 0
iloop 0 xdut.xcore.ctrl dc 0 ac 0
"""

CONTROL = """set filetype=ascii
alter vloop acmag=1
ac dec 20 1e3 1e10
write voltage_{name}.raw v(xdut.xcore.ctrl) v(xdut.xcore.ctrl_amp)
alter vloop acmag=0
alter iloop acmag=1
ac dec 20 1e3 1e10
write current_{name}.raw i(vloop)
.endc
.end
"""


def broken_core():
    """The extracted core with the cmfb amplifier's output devices moved from ctrl to ctrl_amp;
    the wiring of ctrl stays with the load gates."""
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    placed = transient.blocks(text)
    outputs = [item.name for item in netlist.instances(text, transient.CORE)
               if placed[item.name] == "xcmfb" and "ctrl" in item.nets[:3]]
    if not outputs:
        raise RuntimeError("no device of the cmfb amplifier drives ctrl")
    path = static.FOLDER / "cosira_broken.spice"
    path.write_text(netlist.split_net(text, transient.CORE, "ctrl", "ctrl_amp", outputs))
    return path


def main():
    settled = static.settle()
    cells = broken_core()
    margins = []
    for name in static.STATES:
        circuit = (static.STIMULUS + LOOP).format(**static.fill(f"cmfb loop, state {name}", cells))
        static.run_state(name, circuit, CONTROL.format(name=name), settled["x_mean"])
        voltage = raw.read_raw(static.FOLDER / f"voltage_{name}.raw")
        current = raw.read_raw(static.FOLDER / f"current_{name}.raw")
        frequency = voltage["frequency"].real
        names = [key for key in voltage if key != "frequency"]
        load_side = next(voltage[key] for key in names if "ctrl_amp" not in key)
        amplifier_side = next(voltage[key] for key in names if "ctrl_amp" in key)
        injected = next(current[key] for key in current if key != "frequency")
        gain = loop.middlebrook(-amplifier_side / load_side, injected / (1 - injected))
        margin, crossing, dc_db = loop.phase_margin(frequency, gain)
        print(f"loop_gain_{name}_db = {dc_db:.6g}")
        print(f"ugf_{name}_mhz = {crossing / 1e6:.6g}")
        print(f"phase_margin_{name}_deg = {margin:.6g}")
        margins.append((margin, crossing, dc_db))
    worst = min(margins)
    print(f"loop_gain_db = {worst[2]:.6g}")
    print(f"ugf_mhz = {worst[1] / 1e6:.6g}")
    print(f"phase_margin_deg = {worst[0]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError, RuntimeError) as error:
        sys.exit(f"cmfb_loop: {error}")
