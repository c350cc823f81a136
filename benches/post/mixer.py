import os
import sys
from pathlib import Path

from cosira_meas import mixer, waveform


def main(folder):
    deck = (folder / "run.sp").read_text()
    data = waveform.read_wrdata(folder / "mixer.dat", mixer.NAMES)
    found = mixer.figures(data, mixer.deck_parameter(deck, "vrf_pk"), mixer.deck_parameter(deck, "iz_pk"))
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(Path(os.environ["SIGNOFF_DIR"]))
    except (KeyError, OSError, ValueError) as error:
        sys.exit(f"mixer post: {error}")
