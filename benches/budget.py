"""Conversion gain and noise factor at one corner, split by block."""

import os
import sys

import numpy as np

import noise as noise_bench
import static
import transient
from cosira_meas import budget, mixer, noise, raw, spice

RF_TRANSFER = """alter iif acmag=0
alter vrf acmag=1
ac lin 11 100e6 1100e6
write rf_{name}.raw v(if_p,if_n)
.endc"""


def powers(path, frequency):
    """{device: output noise power at frequency} of a .noise raw file."""
    vectors = raw.read_raw(path)
    frequencies = vectors["frequency"].real
    return {device: float(noise_bench.at(frequencies, density, frequency)) ** 2
            for device, density in raw.device_noise(vectors).items()}


def main():
    settled = static.settle()

    states = []
    for name in static.STATES:
        circuit = (static.STIMULUS + noise_bench.STATIC).format(**static.fill(f"budget, state {name}"))
        control = noise_bench.CONTROL.format(name=name).replace(".endc", RF_TRANSFER.format(name=name), 1)
        operating = static.run_state(name, circuit, control, settled["x_mean"])[1]
        path = static.FOLDER / f"noise_{name}.raw"
        states.append({
            "name": name, "vth": operating["vth"],
            "900": powers(path, 900e6), "1100": powers(path, 1100e6), "100": powers(path, 100e6),
            "grouped": [noise_bench.grouped(raw.read_raw(path), frequency) for frequency in (900e6, 1100e6, 100e6)],
            "h_900": noise_bench.transfer(static.FOLDER / f"quad_{name}.raw", 900e6),
            "h_1100": noise_bench.transfer(static.FOLDER / f"quad_{name}.raw", 1100e6),
            "z_if": noise_bench.transfer(static.FOLDER / f"if_{name}.raw", 100e6),
            "rf": noise_bench.transfer(static.FOLDER / f"rf_{name}.raw", 900e6),
        })

    # switches at the lo crossing, as the noise bench weights them
    lo_p, lo_n, x_p = settled["lo_p"], settled["lo_n"], settled["x_p"]
    vth = states[0]["vth"]
    share = float(np.mean((lo_p > x_p + vth) & (lo_n > x_p + vth)))
    cross = float(np.mean(mixer.crossings(lo_p, lo_n)))
    text = (static.STIMULUS + noise_bench.TRANSITION).format(**static.fill("budget, switches in transition"), cross=cross)
    spice.simulate(static.FOLDER, "transition", text)
    transition = powers(static.FOLDER / "noise_transition.raw", 100e6)
    switching = noise_bench.grouped(raw.read_raw(static.FOLDER / "noise_transition.raw"), 100e6)["quad"]

    # block shares must add up to the noise bench's own figure
    for state in states:
        state["shares"] = budget.noise_shares(state, transition, share, noise_bench.SOURCE, noise_bench.BENCH_ONLY)
        at_900, at_1100, at_100 = state["grouped"]
        factor = noise.noise_factor(
            s_rf=at_900["rf"] / state["h_900"] ** 2, s_src_900=at_900["source"] / state["h_900"] ** 2,
            s_src_1100=at_1100["source"] / state["h_1100"] ** 2, s_if=at_100["if"], z_if=state["z_if"],
            s_sw=share * switching)
        total = sum(state["shares"].values())
        if abs(total - (factor - 1)) > 1e-6 * (factor - 1):
            raise RuntimeError(f"state {state['name']}: block shares add up to {total:.6g}, the noise factor gives {factor - 1:.6g}")
        print(f"noise_factor_minus_1_{state['name']} = {total:.6g}")
    worst = budget.worst_state([state["shares"] for state in states])
    for block, value in worst.items():
        print(f"noise_{block} = {value:.6g}")
    print(f"noise_factor_minus_1 = {sum(worst.values()):.6g}")
    print(f"nf_dsb_db = {noise.nf_db(1 + sum(worst.values())):.6g}")
    print(f"transition_share = {share:.6g}")

    # gain split at node x and at the if port
    found = transient.run("mixer", os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])

    # the test current between x_n and x_p stands for half of i(x_p) - i(x_n), and 1 V of emf makes 0.5 V available
    transconductance = max(4 * state["rf"] / state["h_900"] for state in states)
    print(f"gm_ms = {transconductance * 1e3:.6g}")
    print(f"zif_ohm = {found['zif_ohm']:.6g}")
    print(f"gain_db = {found['gain_db']:.6g}")
    for block, value in budget.gain_shares(found["gain_db"], transconductance, found["zif_ohm"]).items():
        print(f"gain_{block}_db = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError, RuntimeError) as error:
        sys.exit(f"budget: {error}")
