"""DSB noise figure estimate from .noise with the lo held in each static state."""

import os
import sys
from pathlib import Path

import numpy as np

import static
import transient
from cosira_meas import mixer, noise, raw, spice

SOURCE = ("rrf_p", "rrf_n")
BENCH_ONLY = ("rif", "rdc", "rlo_p", "rlo_n")
IF_BLOCKS = (".xload.", ".xcmfb.", ".xquad.")
CORE = ".xcore."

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
iquad xdut.xcore.x_n xdut.xcore.x_p dc 0 ac 0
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

# the top level with both lo phases held at the crossing voltage, overriding the buffer's outputs
TRANSITION = RF_SOURCE + """
rlo_p lo_in_p 0 50
rlo_n lo_in_n 0 50
xdut vdd 0 rf_p rf_n lo_in_p lo_in_n if_p if_n vcm_ref iref cosira
vcross_p xdut.xcore.lo_p 0 {cross}
vcross_n xdut.xcore.lo_n 0 {cross}
.nodeset v(iref)=0.6 v(xdut.xcore.ctrl)={{vdd-0.65}} v(if_p)={{vdd/2}} v(if_n)={{vdd/2}}
.nodeset v(xdut.xcore.x_p)={{vdd/2-0.08}} v(xdut.xcore.x_n)={{vdd/2-0.08}}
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


def placed(vectors, blocks):
    """The noise vectors with each core device's name taking its block, as .xcore.x12. becomes
    .xcore.xquad.x12., since the extracted core is flat."""
    renamed = {}
    for name, values in vectors.items():
        if CORE in name:
            head, _, tail = name.partition(CORE)
            device, dot, rest = tail.partition(".")
            # the extraction's 1e15 ohm ties of floating nets (rfloat*) lie in no block
            block = blocks.get(device, "extraction" if device.startswith("rfloat") else None)
            if block is None:
                raise RuntimeError(f"noise device {name} is no device of the extracted core")
            name = f"{head}{CORE}{block}.{device}{dot}{rest}"
        renamed[name] = values
    return renamed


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
    blocks = transient.blocks(Path(os.environ["SIGNOFF_NETLIST"]).read_text())

    states = []
    for name in static.STATES:
        circuit = (static.STIMULUS + STATIC).format(**static.fill(f"{title}, state {name}"))
        control = CONTROL.format(name=name).replace(".endc", extra_control.format(name=name) + ".endc", 1)
        state = static.run_state(name, circuit, control, settled["x_mean"])[1]
        vectors = placed(raw.read_raw(static.FOLDER / f"noise_{name}.raw"), blocks)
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
    vectors = placed(raw.read_raw(static.FOLDER / "noise_transition.raw"), blocks)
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
