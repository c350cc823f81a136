"""DSB noise figure estimate from .noise with the lo held in each static state."""

import sys

import numpy as np

import static
from cosira_meas import mixer, noise, raw, spice

SOURCE = ("rrf_p", "rrf_n")
BENCH_ONLY = ("rif", "rdc", "rlo_p", "rlo_n", "rgate_p", "rgate_n")
IF_BLOCKS = (".xload.", ".xcmfb.", ".xquad.")

RF_SOURCE = """
vrf rfs_p rfs_n dc 0 ac 1
rdc rfs_n 0 1g
rrf_p rfs_p rf_p 50
rrf_n rfs_n rf_n 50
"""

STATIC = RF_SOURCE + """
rlo_p lo_in_p 0 50
rlo_n lo_in_n 0 50
xdut vdd 0 rf_p rf_n lo_in_p lo_in_n if_p if_n vcm_ref iref cosira

* test currents into the quad and into the if port
iquad xdut.x_n xdut.x_p dc 0 ac 0
iif if_n if_p dc 0 ac 0
"""

CONTROL = """set filetype=ascii
noise v(if_p,if_n) vrf lin 11 100e6 1100e6 1
setplot noise1
write noise_{name}.raw
alter vrf acmag=0
alter iquad acmag=1
ac lin 11 100e6 1100e6
write quad_{name}.raw v(if_p,if_n)
alter iquad acmag=0
alter iif acmag=1
ac lin 11 100e6 1100e6
write if_{name}.raw v(if_p,if_n)
.endc
.end
"""

# quad gates held at the lo crossing; the rest wired as in the top level
TRANSITION = RF_SOURCE + """
xlg_p rf_p in_p cosira_coil l=20n
xlg_n rf_n in_n cosira_coil l=20n
xgm in_p in_n x_p x_n sn_p sn_n sp_p sp_n bias_n bias_p vdd 0 cosira_gm
xlsn_p sn_p 0 cosira_coil l=4.5n
xlsn_n sn_n 0 cosira_coil l=4.5n
xlsp_p sp_p vdd cosira_coil l=9n
xlsp_n sp_n vdd cosira_coil l=9n
vcross cross 0 {cross}
rgate_p cross gate_p 50
rgate_n cross gate_n 50
xquad x_p x_n gate_p gate_n if_p if_n 0 cosira_quad
xload if_p if_n cm ctrl vdd cosira_load
xcmfb cm vcm_ref ctrl bias_tail vdd 0 cosira_cmfb
xbias iref bias_n bias_p bias_tail vdd 0 cosira_bias
.nodeset v(iref)=0.6 v(ctrl)={{vdd-0.65}} v(if_p)={{vdd/2}} v(if_n)={{vdd/2}} v(x_p)={{vdd/2-0.08}} v(x_n)={{vdd/2-0.08}}
.control
set filetype=ascii
noise v(if_p,if_n) vrf lin 1 100e6 100e6 1
setplot noise1
write noise_transition.raw
.endc
.end
"""


def at(frequencies, values, frequency):
    index = int(np.argmin(abs(frequencies - frequency)))
    if abs(frequencies[index] - frequency) > 1e3:
        raise RuntimeError(f"no point at {frequency:g} Hz")
    return values[index]


def grouped(vectors, frequency):
    """Output noise power at a frequency, split into the source's, the if side's, the rf side's and the quad's."""
    frequencies = vectors["frequency"].real
    groups = {"source": 0.0, "if": 0.0, "rf": 0.0, "quad": 0.0}
    for device, density in raw.device_noise(vectors).items():
        power = float(at(frequencies, density, frequency)) ** 2
        place = f".{device}."
        if device in SOURCE:
            groups["source"] += power
        elif device in BENCH_ONLY:
            continue
        elif any(block in place for block in IF_BLOCKS):
            groups["if"] += power
            groups["quad"] += power * (".xquad." in place)
        else:
            groups["rf"] += power
    return groups


def transfer(path, frequency):
    vectors = raw.read_raw(path)
    name = next(key for key in vectors if key != "frequency")
    return abs(at(vectors["frequency"].real, vectors[name], frequency))


def measure(title, extra_control=""):
    """The settling run, both static lo states and the switch noise in transition.

    extra_control holds more control lines for each state's deck, formatted with its
    name, and runs after the noise bench's own.
    """
    settled = static.settle()

    states = []
    for name in static.STATES:
        circuit = (static.STIMULUS + STATIC).format(**static.fill(f"{title}, state {name}"))
        control = CONTROL.format(name=name).replace(".endc", extra_control.format(name=name) + ".endc", 1)
        state = static.run_state(name, circuit, control, settled["x_mean"])[1]
        vectors = raw.read_raw(static.FOLDER / f"noise_{name}.raw")
        states.append({
            "name": name, "vth": state["vth"], "vectors": vectors,
            "900": grouped(vectors, 900e6), "1100": grouped(vectors, 1100e6), "100": grouped(vectors, 100e6),
            "h_900": transfer(static.FOLDER / f"quad_{name}.raw", 900e6),
            "h_1100": transfer(static.FOLDER / f"quad_{name}.raw", 1100e6),
            "z_if": transfer(static.FOLDER / f"if_{name}.raw", 100e6),
        })

    # switch noise in transition, weighted by the share of the period in which both switches of a half conduct
    lo_p, lo_n, x_p = settled["lo_p"], settled["lo_n"], settled["x_p"]
    vth = states[0]["vth"]
    share = float(np.mean((lo_p > x_p + vth) & (lo_n > x_p + vth)))
    cross = float(np.mean(mixer.crossings(lo_p, lo_n)))
    text = (static.STIMULUS + TRANSITION).format(**static.fill(f"{title}, switches in transition"), cross=cross)
    spice.simulate(static.FOLDER, "transition", text)
    vectors = raw.read_raw(static.FOLDER / "noise_transition.raw")
    transition = {"share": share, "cross": cross, "vectors": vectors, "switching": grouped(vectors, 100e6)["quad"]}
    return settled, states, transition


def factor(state, transition):
    """The noise factor of one lo state."""
    return noise.noise_factor(
        s_rf=state["900"]["rf"] / state["h_900"] ** 2,
        s_src_900=state["900"]["source"] / state["h_900"] ** 2,
        s_src_1100=state["1100"]["source"] / state["h_1100"] ** 2,
        s_if=state["100"]["if"],
        z_if=state["z_if"],
        s_sw=transition["share"] * transition["switching"],
    )


def main():
    settled, states, transition = measure("noise")
    print(f"x_mean_v = {settled['x_mean']:.6g}")
    print(f"lo_cross_v = {transition['cross']:.6g}")
    print(f"transition_share = {transition['share']:.6g}")

    figures = []
    for state in states:
        figures.append(noise.nf_db(factor(state, transition)))
        print(f"nf_dsb_{state['name']}_db = {figures[-1]:.6g}")
        print(f"zif_static_{state['name']}_ohm = {state['z_if']:.6g}")
    print(f"nf_dsb_db = {max(figures):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError, RuntimeError) as error:
        sys.exit(f"noise: {error}")
