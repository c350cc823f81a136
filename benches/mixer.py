"""Conversion gain, power, output common mode, lo feedthrough and the quad's state at one corner."""

import os
import sys

import transient


def main():
    found = transient.run("mixer", os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], saturation=True)
    least = found.pop("margins")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    transient.print_margins(least)


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError, RuntimeError) as error:
        sys.exit(f"mixer: {error}")
