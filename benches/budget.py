"""Conversion gain and noise factor at one corner, split by block."""

import os
import sys

import noise as noise_bench
import static
import transient
from cosira_meas import budget, noise, raw

RF_TRANSFER = """alter iif acmag=0
alter vrf acmag=1
ac lin 11 100e6 1100e6
write rf_{name}.raw v(if_p,if_n)
"""


def powers(vectors, frequency):
    """{device: output noise power at frequency} of .noise vectors."""
    frequencies = vectors["frequency"].real
    return {device: float(noise_bench.at(frequencies, density, frequency)) ** 2
            for device, density in raw.device_noise(vectors).items()}


def main():
    _, states, transition = noise_bench.measure("budget", RF_TRANSFER)

    # block shares must add up to the noise bench's own figure
    shares = []
    for state in states:
        by_device = {"900": powers(state["vectors"], 900e6), "1100": powers(state["vectors"], 1100e6),
                     "100": powers(state["vectors"], 100e6),
                     **{key: state[key] for key in ("h_900", "h_1100", "z_if")}}
        found = budget.noise_shares(by_device, powers(transition["vectors"], 100e6), transition["share"],
                                    noise_bench.SOURCE, noise_bench.BENCH_ONLY)
        total, expected = sum(found.values()), noise_bench.factor(state, transition) - 1
        if abs(total - expected) > 1e-6 * expected:
            raise RuntimeError(f"state {state['name']}: block shares add up to {total:.6g}, the noise factor gives {expected:.6g}")
        print(f"noise_factor_minus_1_{state['name']} = {total:.6g}")
        shares.append(found)
    worst = budget.worst_state(shares)
    for block, value in worst.items():
        print(f"noise_{block} = {value:.6g}")
    print(f"noise_factor_minus_1 = {sum(worst.values()):.6g}")
    print(f"nf_dsb_db = {noise.nf_db(1 + sum(worst.values())):.6g}")
    print(f"transition_share = {transition['share']:.6g}")

    # gain split at node x and at the if port
    found = transient.run("mixer", os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])

    # the test current between x_n and x_p stands for half of i(x_p) - i(x_n), and 1 V of emf makes 0.5 V available
    rf = [noise_bench.transfer(static.FOLDER / f"rf_{state['name']}.raw", 900e6) for state in states]
    transconductance = max(4 * current / state["h_900"] for current, state in zip(rf, states))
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
