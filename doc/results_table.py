"""Writes the README's table of results from the table of the last signoff run.

Usage: python3 doc/results_table.py RUN_TABLE "RUN DESCRIPTION"
RUN_TABLE is spec/table.md of a signoff run, for example build/signoff/cosira/spec/table.md.
"""

import re
import sys
import tomllib
from pathlib import Path

START = "<!-- results: written by doc/results_table.py -->"
END = "<!-- end of results -->"
CONFIG = Path("signoff/cosira.toml")

# what each bench simulates or measures
SOURCES = {"rules": "drawn GDS", "antenna": "drawn GDS", "model": "model"}
MIXED = "extracted core"


def rows_by_about(path):
    """{about: bench} of every row in the configuration and the files it includes."""
    found, pending = {}, [path]
    while pending:
        config = tomllib.loads(pending.pop().read_text())
        if "include" in config:
            pending.append(Path(config["include"]))
        for row in config.get("spec", []):
            found[row["about"]] = row["figure"].split(".")[0]
    return found


def tagged(table, benches):
    lines = table.splitlines()
    if not lines or not lines[0].startswith("| Row |"):
        raise ValueError("no signoff row table")
    out = [lines[0] + " From |", lines[1] + "---|"]
    for line in lines[2:]:
        about = line.split("|")[1].strip()
        if about not in benches:
            raise ValueError(f"the run's row {about!r} is not in {CONFIG}")
        out.append(line + f" {SOURCES.get(benches[about], MIXED)} |")
    return "\n".join(out)


def main(table_path, run):
    table = tagged(Path(table_path).read_text().strip(), rows_by_about(CONFIG))
    block = "\n".join([
        START,
        f"From {run}. 'From' names what each figure was measured on. The extracted core is Magic's"
        " extraction of the whole drawn core (cosira_core, its six blocks and the straps between them)"
        " reduced as doc/layout.rst describes (fingers folded, serpentines as T sections, resistor bodies"
        " eliminated, couplings under 0.1 fF grounded), and the coils are the lumped models outside it; signoff's"
        " status calls a netlist with any schematic in it (here the coils) the schematic."
        " The noise figure is an estimate from .noise. 'Where' names the corner or mismatch sample of the worst value.",
        "",
        table,
        END,
    ])
    readme = Path("README.md")
    text = readme.read_text()
    if START not in text:
        sys.exit("README.md has no place for the results")
    text = re.sub(re.escape(START) + ".*?" + re.escape(END), lambda _: block, text, flags=re.S)
    readme.write_text(text)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    try:
        main(sys.argv[1], sys.argv[2])
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"results_table: {error}")
