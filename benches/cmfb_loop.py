"""Common-mode loop gain by Middlebrook's method, broken at the cmfb output, with the lo held in each static state."""

import re
import sys

import static
from cosira_meas import loop, raw

LOOP = """
rrf_p rf_p 0 50
rrf_n rf_n 0 50
rlo_p lo_in_p 0 50
rlo_n lo_in_n 0 50
xdut vdd 0 rf_p rf_n lo_in_p lo_in_n if_p if_n vcm_ref iref cosira

* injection between the amplifier output (ctrl_amp) and the load gates (ctrl)
vloop xdut.ctrl xdut.ctrl_amp dc 0 ac 0
iloop 0 xdut.ctrl dc 0 ac 0
"""

CONTROL = """set filetype=ascii
alter vloop acmag=1
ac dec 20 1e3 1e10
write voltage_{name}.raw v(xdut.ctrl) v(xdut.ctrl_amp)
alter vloop acmag=0
alter iloop acmag=1
ac dec 20 1e3 1e10
write current_{name}.raw i(vloop)
.endc
.end
"""


def broken_top():
    """The top level with the cmfb output on its own net, ctrl_amp."""
    text = (static.ROOT / "spice/cosira.spice").read_text()
    pattern = re.compile(r"(?im)^(x\S+\s+\S+\s+\S+\s+)(\S+)(\s+\S+\s+\S+\s+\S+\s+cosira_cmfb\b.*)$")
    if len(pattern.findall(text)) != 1:
        raise RuntimeError("the top level must place exactly one cosira_cmfb")
    path = static.FOLDER / "cosira_broken.spice"
    path.write_text(pattern.sub(r"\1ctrl_amp\3", text))
    return path


def main():
    settled = static.settle()
    top = broken_top()
    margins = []
    for name in static.STATES:
        circuit = (static.STIMULUS + LOOP).format(**static.fill(f"cmfb loop, state {name}", top))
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
