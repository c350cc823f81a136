"""Quad current of each half at the operating point, with the lo held in each static state,
over the peak signal current of the two-tone test from .ac at the rf tone."""

import os
import sys
from pathlib import Path

import static
import transient
from cosira_meas import mixer, netlist

QUAD = """
vrf_p rfs_p 0 dc 0 ac {vrf_pk}
vrf_n rfs_n 0 dc 0 ac {vrf_pk} 180
rrf_p rfs_p rf_p 50
rrf_n rfs_n rf_n 50
rlo_p lo_in_p 0 50
rlo_n lo_in_n 0 50
xdut vdd 0 rf_p rf_n lo_in_p lo_in_n if_p if_n vcm_ref iref cosira

* ammeters between node x and the sources of its two switches
vquad_p xdut.xcore.x_p xdut.xcore.quad_p dc 0
vquad_n xdut.xcore.x_n xdut.xcore.quad_n dc 0
"""

CONTROL = """let quiescent_p = abs(vquad_p#branch)
let quiescent_n = abs(vquad_n#branch)
echo "quad quiescent p = $&quiescent_p"
echo "quad quiescent n = $&quiescent_n"
ac lin 1 {frf} {frf}
let signal_p = mag(vquad_p#branch)
let signal_n = mag(vquad_n#branch)
echo "quad signal p = $&signal_p"
echo "quad signal n = $&signal_n"
.endc
.end
"""


def split_core():
    """The extracted core with the switches' sources moved from x_p and x_n to quad_p and quad_n;
    the wiring of node x stays on x."""
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    for half in ("p", "n"):
        switches = [name for drain in ("if_p", "if_n")
                    for name in netlist.find_fingers(text, transient.CORE, transient.NMOS, drain, f"x_{half}")]
        text = netlist.split_net(text, transient.CORE, f"x_{half}", f"quad_{half}", switches)
    path = static.FOLDER / "cosira_split.spice"
    path.write_text(text)
    return path


def echoed(log, key):
    found = [line.split("=")[1] for line in log.splitlines() if line.startswith(f"quad {key} = ")]
    if len(found) != 1:
        raise RuntimeError(f"the run printed {len(found)} values of quad {key}")
    return float(found[0])


def main():
    source = transient.TEMPLATE.read_text()
    vrf_pk = mixer.deck_parameter(source, "vrf_pk")
    frf = mixer.deck_parameter(source, "frf")
    settled = static.settle()
    cells = split_core()

    quiescent, signal = [], []
    for name in static.STATES:
        circuit = (static.STIMULUS + QUAD).format(**static.fill(f"quad current, state {name}", cells), vrf_pk=vrf_pk)
        log = static.run_state(name, circuit, CONTROL.format(frf=frf), settled["x_mean"])[0]
        for half in ("p", "n"):
            quiescent.append(echoed(log, f"quiescent {half}"))
            signal.append(echoed(log, f"signal {half}"))
            print(f"iq_{half}_{name}_ma = {quiescent[-1] * 1e3:.6g}")
            print(f"irf_{half}_{name}_ma = {signal[-1] * 1e3:.6g}")

    # two equal tones of the mixer bench's level peak at twice the current of one
    peak = 2 * max(signal)
    print(f"iq_ma = {min(quiescent) * 1e3:.6g}")
    print(f"iq_peak_ma = {peak * 1e3:.6g}")
    print(f"iq_headroom = {min(quiescent) / peak:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError, RuntimeError) as error:
        sys.exit(f"quad_op: {error}")
