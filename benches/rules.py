"""LU.b and wide-metal spacing violations of the drawn core cells, from their GDS files."""

import sys
from pathlib import Path

from cosira_meas import cells, rules

FOLDER = Path("build/gds")
CELLS = cells.DRAWN


def main():
    missing = [str(FOLDER / f"{cell}.gds") for cell in CELLS if not (FOLDER / f"{cell}.gds").is_file()]
    if missing:
        raise FileNotFoundError(f"no layout {', '.join(missing)}, so draw the cells with layout/draw.py first")

    lu_b = wide = 0
    farthest = []
    for cell in CELLS:
        counts, distance = rules.measure(FOLDER / f"{cell}.gds", cell)
        for rule, count in counts.items():
            print(f"rules_{cell}_{rule} = {count}")
        if distance is not None:
            print(f"rules_{cell}_lu_b_farthest_um = {distance:.3f}")
            farthest.append(distance)
        lu_b += counts["lu_b"]
        wide += sum(count for rule, count in counts.items() if rule != "lu_b")

    print(f"lu_b_violations = {lu_b}")
    print(f"wide_metal_violations = {wide}")
    if farthest:
        print(f"lu_b_farthest_um = {max(farthest):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(f"rules: {error}")
