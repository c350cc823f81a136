"""Writes the README's table of results from the table of the last signoff run.

Usage: python3 doc/results_table.py RUN_TABLE "RUN DESCRIPTION"
RUN_TABLE is spec/table.md of a signoff run, for example build/signoff/cosira/spec/table.md.
"""

import re
import sys
from pathlib import Path

START = "<!-- results: written by doc/results_table.py -->"
END = "<!-- end of results -->"


def main(table_path, run):
    table = Path(table_path).read_text().strip()
    if not table.startswith("| Row |"):
        sys.exit(f"{table_path} is no signoff row table")
    block = "\n".join([
        START,
        f"From {run}. Every figure comes from the schematic netlists of the blocks"
        " (spice/*.spice, wire loads estimated) simulated in ngspice by the bench of its row;"
        " the noise figure is an estimate from .noise. 'Where' names the corner or mismatch sample of the worst value.",
        "",
        table,
        END,
    ])
    readme = Path("README.md")
    text = readme.read_text()
    if START in text:
        text = re.sub(re.escape(START) + ".*?" + re.escape(END), lambda _: block, text, flags=re.S)
    elif "RESULTS_TABLE" in text:
        text = text.replace("RESULTS_TABLE", block)
    else:
        sys.exit("README.md has no place for the results")
    readme.write_text(text)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
