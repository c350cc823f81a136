"""Print the error budget by block from the signoff sim folders of budget and budget_mc."""

import argparse
import sys
from pathlib import Path

from cosira_meas import budget

HEADINGS = ("Block", "Quantity", "Allotted", "Measured", "Status", "Run")


def status(quantity, allotted, measured):
    if quantity.startswith("gain,"):
        return "above plan" if measured >= allotted else "below plan"
    return "within" if measured <= allotted else "over"


def cells(rows):
    return [(block, quantity, f"{allotted:.4g}", f"{measured:.4g}", status(quantity, allotted, measured), where)
            for block, quantity, allotted, measured, where in rows]


def plain(lines):
    widths = [max(len(line[column]) for line in [HEADINGS, *lines]) for column in range(len(HEADINGS))]
    for line in [HEADINGS, *lines]:
        print("  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip())


def rst(lines):
    print(".. list-table::\n   :header-rows: 1\n")
    for line in [HEADINGS, *lines]:
        print("\n".join(f"   {'*' if column == 0 else ' '} - {text}" for column, text in enumerate(line)))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("typical", type=Path, nargs="?", default=Path("build/signoff/cosira.sim.budget"))
    parser.add_argument("mismatch", type=Path, nargs="?", default=Path("build/signoff/cosira.sim.budget_mc"))
    parser.add_argument("--rst", action="store_true", help="print a list-table for doc/budget.rst")
    arguments = parser.parse_args()

    rows = budget.table(budget.read_runs(arguments.typical, "budget"), budget.read_runs(arguments.mismatch, "budget_mc"))
    if arguments.rst:
        rst(cells(rows))
    else:
        print(f"budget from {arguments.typical}, budget_mc from {arguments.mismatch}")
        plain(cells(rows))


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"budget_table: {error}")
