"""Shared parts of the benches that hold the lo in a static state: the settling run and the state check."""

import os
from pathlib import Path

from cosira_meas import netlist, raw, spice, tones, waveform

ROOT = Path.cwd()
FOLDER = Path(os.environ.get("SIGNOFF_DIR", "."))
VDD = float(os.environ.get("SIGNOFF_VDD", "nan"))

STIMULUS = """cosira {title}
.include {header}
.include {netlist}
.include {top}

vdd vdd 0 {{vdd}}
iref vdd iref 50u
vref vcm_ref 0 {{vdd/2}}

rif if_p if_n 1k
cif_p if_p 0 1p
cif_n if_n 0 1p
"""

SETTLE = """
vrf_p rf_p 0 0
vrf_n rf_n 0 0
vlo_p los_p 0 dc 0 sin(0 0.4472 1e9 0 0 0)
vlo_n los_n 0 dc 0 sin(0 0.4472 1e9 0 0 180)
rlo_p los_p lo_in_p 50
rlo_n los_n lo_in_n 50
xdut vdd 0 rf_p rf_n lo_in_p lo_in_n if_p if_n vcm_ref iref cosira
{nodeset_a}.control
save v(xdut.xcore.x_p) v(xdut.xcore.x_n) v(xdut.xcore.lo_p) v(xdut.xcore.lo_n)
tran 5p 60n 40n 5p
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(xdut.xcore.x_p) v(xdut.xcore.x_n) v(xdut.xcore.lo_p) v(xdut.xcore.lo_n)
.endc
.end
"""

# an operating point near the running one in each lo state, so that newton converges from it at once
NEAR = """.nodeset v(iref)=0.6 v(xdut.xcore.ctrl)={vdd-0.65} v(if_p)={vdd/2} v(if_n)={vdd/2}
.nodeset v(xdut.xcore.x_p)={vdd/2-0.08} v(xdut.xcore.x_n)={vdd/2-0.08}
"""
NODESETS = {"a": NEAR + ".nodeset v(xdut.xcore.lo_p)={vdd} v(xdut.xcore.lo_n)=0 v(xdut.xcore.xlobuf_latch_p)={vdd} v(xdut.xcore.xlobuf_latch_n)=0\n",
            "b": NEAR + ".nodeset v(xdut.xcore.lo_p)=0 v(xdut.xcore.lo_n)={vdd} v(xdut.xcore.xlobuf_latch_p)=0 v(xdut.xcore.xlobuf_latch_n)={vdd}\n"}

# currents that push the lo buffer's latch into state a or b for a first operating point
KICK = """
ikick_p {into_p} {from_p} dc 50u
ikick_n {into_n} {from_n} dc 50u
{nodeset}
.control
op
set filetype=ascii
write kick_{name}.raw
.endc
.end
"""
KICKS = {"a": {"into_p": "0", "from_p": "xdut.xcore.xlobuf_latch_p", "into_n": "xdut.xcore.xlobuf_latch_n", "from_n": "0"},
         "b": {"into_p": "xdut.xcore.xlobuf_latch_p", "from_p": "0", "into_n": "0", "from_n": "xdut.xcore.xlobuf_latch_n"}}

# op lines of a static deck, after the nodesets that hold its state; the bench's control lines follow
STATE = """
.control
op
echo "state lo_p = $&v(xdut.xcore.lo_p)"
echo "state lo_n = $&v(xdut.xcore.lo_n)"
echo "state x_p = $&v(xdut.xcore.x_p)"
echo "state x_n = $&v(xdut.xcore.x_n)"
echo "state vth = $&{switch}[vth]"
"""

STATES = ("a", "b")


def fill(title, cells=None):
    return {"title": title, "header": os.environ["SIGNOFF_HEADER"], "netlist": cells or os.environ["SIGNOFF_NETLIST"],
            "top": ROOT / "spice/cosira.spice", "nodeset_a": NODESETS["a"]}


def state_lines():
    """STATE, reading the threshold of one finger of the switch from x_p to if_p under lo_p."""
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    switch = netlist.find_fingers(text, "cosira_core", "sg13_lv_nmos", "if_p", "x_p", gate="lo_p")[0]
    return STATE.replace("{switch}", f"@n.xdut.xcore.{switch}.nsg13_lv_nmos")


def settle():
    """The last 10 ns of a 60 ns run with the lo running: {time grid, x_p, x_n, lo_p, lo_n} and x's mean."""
    spice.simulate(FOLDER, "settle", (STIMULUS + SETTLE).format(**fill("settling run")))
    data = waveform.read_wrdata(FOLDER / "settle.dat", ["x_p", "x_n", "lo_p", "lo_n"])
    start = data["time"][-1] - 10e-9
    window = {"time": waveform.resample(data["time"], data["x_p"], start, 1e-9, 10, 4000)[0]}
    for name in ("x_p", "x_n", "lo_p", "lo_n"):
        window[name] = waveform.resample(data["time"], data[name], start, 1e-9, 10, 4000)[1]
    window["x_mean"] = tones.mean(window["x_p"])
    return window


def hold(name, circuit):
    """.nodeset lines for every node, from an operating point found with the latch pushed into state name.

    A .nodeset on the latch alone is lost when ngspice falls back to gmin stepping, which
    then lands on the latch's metastable point. With every node set, Newton converges at
    once and the state holds with no source left on the latch.
    """
    spice.simulate(FOLDER, f"kick_{name}", circuit + KICK.format(name=name, nodeset=NODESETS[name], **KICKS[name]))
    vectors = raw.read_raw(FOLDER / f"kick_{name}.raw")
    nodes = {key[2:-1]: float(value[0]) for key, value in vectors.items() if key.startswith("v(") and key.endswith(")")}
    if not nodes:
        raise RuntimeError(f"the first operating point of state {name} holds no node voltage")
    return "".join(f".nodeset v({node})={volts:.9g}\n" for node, volts in nodes.items())


def run_state(name, circuit, control, x_mean):
    """Run a static deck in state name and check its state; returns its log."""
    log = spice.simulate(FOLDER, f"state_{name}", circuit + hold(name, circuit) + state_lines() + control)
    return log, check(log, name, x_mean)


def echoed(log, key):
    for line in log.splitlines():
        if line.startswith(f"state {key} = "):
            return float(line.split("=")[1])
    raise RuntimeError(f"the run printed no {key}")


def check(log, name, x_mean):
    """The op state of a static run, printed; RuntimeError unless it is the lo state asked for."""
    state = {key: echoed(log, key) for key in ("lo_p", "lo_n", "x_p", "x_n", "vth")}
    print(f"op_lo_p_{name}_v = {state['lo_p']:.6g}")
    print(f"op_lo_n_{name}_v = {state['lo_n']:.6g}")
    print(f"op_x_p_{name}_v = {state['x_p']:.6g}")
    high, low = (state["lo_p"], state["lo_n"]) if name == "a" else (state["lo_n"], state["lo_p"])
    if not (high > 0.9 * VDD and low < 0.1 * VDD):
        raise RuntimeError(f"state {name} is no static lo state: lo_p {state['lo_p']:.3f} V, lo_n {state['lo_n']:.3f} V")
    if abs(state["x_p"] - x_mean) > 0.02:
        raise RuntimeError(f"state {name}: x_p at {state['x_p']:.3f} V lies over 20 mV from its mean {x_mean:.3f} V with the lo running")
    return state

