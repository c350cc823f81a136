"""Differential S11 at 900 MHz with the lo held in each static state, from a sweep that the datasheet plots."""

import sys

import numpy as np

import static
from cosira_meas import raw, sparams

MATCH = """
vrf rfs_p rfs_n dc 0 ac 1
rdc rfs_n 0 1g
rrf_p rfs_p rf_p 50
rrf_n rfs_n rf_n 50
rlo_p lo_in_p 0 50
rlo_n lo_in_n 0 50
xdut vdd 0 rf_p rf_n lo_in_p lo_in_n if_p if_n vcm_ref iref cosira
"""

CONTROL = """set filetype=ascii
ac lin 41 700e6 1100e6
write match_{name}.raw v(rf_p) v(rf_n) i(vrf)
.endc
.end
"""


def main():
    settled = static.settle()
    worst = None
    for name in static.STATES:
        circuit = (static.STIMULUS + MATCH).format(**static.fill(f"input match, state {name}"))
        static.run_state(name, circuit, CONTROL.format(name=name), settled["x_mean"])
        vectors = raw.read_raw(static.FOLDER / f"match_{name}.raw")
        at = int(np.argmin(np.abs(np.real(vectors["frequency"]) - 900e6)))
        if abs(np.real(vectors["frequency"][at]) - 900e6) > 1:
            raise ValueError(f"the sweep of state {name} has no point at 900 MHz")
        # the source's branch current flows into its + node, so the port current is its negative
        impedance, s11_db = sparams.s11(vectors["v(rf_p)"][at] - vectors["v(rf_n)"][at], -vectors["i(vrf)"][at])
        print(f"zin_{name}_real_ohm = {impedance.real:.6g}")
        print(f"zin_{name}_imag_ohm = {impedance.imag:.6g}")
        print(f"s11_{name}_db = {s11_db:.6g}")
        worst = s11_db if worst is None else max(worst, s11_db)
    print(f"s11_db = {worst:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError, RuntimeError) as error:
        sys.exit(f"match: {error}")
