"""Antenna violations of the drawn cells, from the kit's own antenna deck on their GDS files."""

import os
import subprocess
import sys
from pathlib import Path

from cosira_meas import antenna, cells

FOLDER = Path("build/gds").resolve()
RUN = Path(os.environ.get("SIGNOFF_DIR", "build/antenna")).resolve()
DECKS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/drc"


def check(cell):
    """{rule: count} from one run of the kit's deck on one cell, in a folder of its own."""
    gds = FOLDER / f"{cell}.gds"
    if not gds.is_file():
        raise FileNotFoundError(f"no layout {gds}, so draw the cells with layout/draw.py first")
    folder = RUN / f"antenna_{cell}"
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.lyrdb"):
        old.unlink()

    # the deck exits 1 on a violation, so its report decides and a run with no report fails
    done = subprocess.run([sys.executable, "run_drc.py", f"--path={gds}", "--antenna_only", "--mp=1",
                           f"--run_dir={folder}"], cwd=DECKS, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    reports = list(folder.glob("*antenna*.lyrdb"))
    if done.returncode not in (0, 1) or len(reports) != 1:
        raise RuntimeError(f"the antenna deck on {cell} exited {done.returncode} with {len(reports)} reports; "
                           f"see {folder / 'run.log'}")
    found = antenna.violations(reports[0], cell)
    if done.returncode == 1 and not found:
        raise RuntimeError(f"the antenna deck on {cell} reported a failure with no item; see {folder / 'run.log'}")
    return found


def main():
    total = 0
    for cell in cells.DRAWN:
        found = check(cell)
        for rule, count in sorted(found.items()):
            print(f"antenna_{cell}_{rule.replace('.', '_')} = {count}")
        print(f"antenna_{cell}_violations = {sum(found.values())}")
        total += sum(found.values())
    print(f"antenna_violations = {total}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(f"antenna: {error}")
