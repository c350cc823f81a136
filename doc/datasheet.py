"""Generates doc/datasheet.md and its plots (doc/datasheet_*.png) from a signoff run of the core and the records in doc/records.

Usage: python3 doc/datasheet.py RUN [MODEL_RUN]
RUN is the folder of a signoff run or sim of signoff/cosira.toml, for example build/signoff/cosira.
MODEL_RUN is the folder whose spec/model/CORNER runs hold the model's two-tone records; RUN unless given.
"""

import csv
import json
import math
import sys
import tomllib
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

import results_table
from cosira_meas import cells, raw, sparams, tones, twotone

CONFIG = Path("signoff/cosira.toml")
CROSSINGS_CONFIG = Path("benches/crossings/cosira_crossings.toml")
DOC = Path("doc")
RECORDS = DOC / "records"
DRAWN_PICTURES = (cells.CORE, *cells.BLOCKS)

# 640 x 400 pixels
FIGURE_SIZE = (6.4, 4.0)
DPI = 100

IF_LOAD = 1000.0
LO = 1e9
TWO_TONES = (899.5e6, 900.5e6)
TWO_TONE_LEVELS = (-40.0, -35.0)

MISMATCH_COLUMNS = ("sample", "cm_error_mv", "gain_shift_db", "lo_if_dbm", "sat_margin_mv")
TWOTONE_COLUMNS = ("corner", "source", "iip3_dbm", "fundamental_slope", "im3_slope")
TWOTONE_LEVEL = ("level_dbm", "level")
CROSSINGS_COLUMNS = ("corner", "gain_db", "nf_dsb_db", "power_mw", "lo_if_dbm", "iq_p_ma", "iq_n_ma", "sat_margin_mv")

# Sections of the committed datasheet whose figures were made before the whole drawn core (load, bias and LO buffer
# still schematics), with the run that made them. The sentence goes at the head of the section; drop an entry when its
# section is remade on the whole core.
BEFORE_CORE = {
    "results": "the CI run of commit 1207446",
    "mismatch": "the 100-sample run of commit 074ef9a",
    "twotone": "make twotone on the three drawn cells of commit da5a025",
}

PINS = (
    ("vdd", "supply", "positive supply", "1.08 to 1.32 V, 1.2 V nominal"),
    ("vss", "supply", "ground and substrate", "0 V"),
    ("rf_p, rf_n", "input", "RF input, 100 ohm differential, through the input coils and capacitor-coupled to both transconductors",
     "900 MHz, -40 dBm available for the gain figure"),
    ("lo_in_p, lo_in_n", "input", "LO input, capacitor-coupled to the LO buffer", "1 GHz, 0 dBm available into 100 ohm differential"),
    ("if_p, if_n", "output", "IF output, differential, from the PMOS current-source loads",
     "100 MHz into 1 kohm differential with 1 pF from each output to ground, common mode at vcm_ref"),
    ("vcm_ref", "input", "reference of the output common mode", "vdd/2"),
    ("iref", "input", "bias reference current for both transconductor gates and the CMFB tail", "50 uA from vdd into the pin"),
)


# signoff configuration

def config_tree(path):
    """The configuration and every file it includes, included files first."""
    chain = []
    while path is not None:
        settings = tomllib.loads(path.read_text())
        chain.insert(0, settings)
        path = Path(settings["include"]) if "include" in settings else None
    return chain


def spec_rows(path=CONFIG):
    return [row for settings in config_tree(path) for row in settings.get("spec", [])]


def corners(path=CONFIG):
    return [corner for settings in config_tree(path) for corner in settings.get("corner", [])]


def drawn_cells(path=CONFIG):
    return [cell["name"] for settings in config_tree(path) for cell in settings.get("cell", []) if "layout" in cell]


def limit_text(row):
    words = [f"at {word} {row[key]:.7g}" for word, key in (("least", "min"), ("most", "max")) if key in row]
    return ", ".join(words) or "no limit"


def margin(row, value):
    return min([sign * (value - row[key]) for sign, key in ((1, "min"), (-1, "max")) if key in row], default=0.0)


def worst(row, values):
    """(value, where) with the least margin to the row's limits, over its own corners.

    values holds (value, where) pairs, where a where is a corner name or 'CORNER sample N'.
    A row with its own corners is judged there alone, since signoff sim --corner measures
    it wherever it is told. None when no value is left.
    """
    kept = [(value, where) for value, where in values if not row.get("corners") or where.split()[0] in row["corners"]]
    if not kept:
        return None
    return min(kept, key=lambda pair: margin(row, pair[0]))


# signoff run

def read_values(path):
    """{row: [(value, where)]} from a run's spec/values.csv; ValueError on a missing or garbled file."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise ValueError(f"no {path}; the run did not finish") from None
    lines = text.splitlines()
    if not lines or lines[0].split(",")[:3] != ["row", "where", "value"]:
        raise ValueError(f"{path} is not signoff's table of values")
    found = {}
    for number, record in enumerate(csv.DictReader(lines), 2):
        try:
            value = float(record["value"])
        except (TypeError, ValueError):
            raise ValueError(f"{path}, line {number}: {record.get('value')!r} is not a number") from None
        if not math.isfinite(value) or not record["row"] or not record["where"]:
            raise ValueError(f"{path}, line {number} is incomplete or not finite")
        found.setdefault(record["row"], []).append((value, record["where"]))
    return found


def check_table(run, config=CONFIG):
    """ValueError unless the run's table judges only rows of the configuration."""
    table = (run / "spec" / "table.md").read_text().strip()
    results_table.tagged(table, results_table.rows_by_about(config))


def ran(run, bench, known):
    folder = run / "spec" / bench
    if not folder.is_dir():
        return []
    return [name for name in known if (folder / name).is_dir()]


def describe(run, config=CONFIG):
    names = [corner["name"] for corner in corners(config)]
    report = run / "report.json"
    if report.is_file():
        verdict = json.loads(report.read_text()).get("verdict", "unknown")
        return f"the run `signoff run {config}` in {run} (verdict SIGNOFF {verdict})"
    benches = sorted(folder.name for folder in (run / "spec").iterdir() if folder.is_dir())
    reached = [name for name in names if any((run / "spec" / bench / name).is_dir() for bench in benches)]
    return (f"a `signoff sim` of {config} in {run}, with the bench{'es' * (len(benches) > 1)} {spoken(benches)}"
            f" at the corner{'s' * (len(reached) > 1)} {spoken(reached)}")


def spoken(words):
    words = list(words)
    if len(words) < 2:
        return "".join(words) or "none"
    return ", ".join(words[:-1]) + " and " + words[-1]


def source_of(bench, run, config=CONFIG):
    """What a bench's figures were measured on: the drawn GDS, the model or the (extracted) core."""
    if bench in results_table.SOURCES:
        return results_table.SOURCES[bench]
    folder = run / "netlists"
    if folder.is_dir() and any((folder / f"{cell}.schematic.spice").is_file() for cell in drawn_cells(config)):
        return "schematic"
    return results_table.MIXED


# records

def read_record(path, columns):
    """(comment, rows) of a record whose first line is a comment and whose header holds columns.

    None when the file is absent; ValueError when it is garbled.
    """
    path = Path(path)
    if not path.is_file():
        return None
    lines = path.read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("#"):
        raise ValueError(f"{path} needs a comment line, a header and at least one row")
    reader = csv.DictReader(lines[1:])
    if missing := [column for column in columns if column not in (reader.fieldnames or [])]:
        raise ValueError(f"{path} has no column {', '.join(missing)}")
    rows = list(reader)
    for number, row in enumerate(rows, 3):
        if None in row or any(value is None for value in row.values()):
            raise ValueError(f"{path}, line {number} has the wrong number of fields")
    return lines[0].lstrip("#").strip().rstrip("."), rows


def numbers(rows, column, path, blank=False):
    """The column as floats; a blank is None where blank is allowed."""
    found = []
    for row in rows:
        text = row[column].strip()
        if blank and text == "":
            found.append(None)
            continue
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{path}: {column} {text!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}: {column} {text!r} is not finite")
        found.append(value)
    return found


def mismatch_summary(rows, path):
    """{column: (worst, sample, mean, sigma)} with the worst as the largest value, the least for sat_margin_mv."""
    samples = [row["sample"] for row in rows]
    summary = {}
    for column in MISMATCH_COLUMNS[1:]:
        values = np.array(numbers(rows, column, path))
        index = int(np.argmin(values) if column == "sat_margin_mv" else np.argmax(values))
        sigma = float(np.std(values, ddof=1)) if values.size > 1 else 0.0
        summary[column] = (float(values[index]), samples[index], float(np.mean(values)), sigma)
    return summary


# model two-tone

def two_tone_record(path):
    """(time grid, differential IF voltage) of one of the model bench's two_tone_N.npy files."""
    try:
        record = np.load(path)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from None
    if record.ndim != 2 or record.shape[0] != 2 or record.shape[1] < 100:
        raise ValueError(f"{path} holds an array of shape {record.shape}, not a time grid and one voltage")
    if not np.all(np.isfinite(record)):
        raise ValueError(f"{path} holds a non-finite value")
    return record[0], record[1]


def if_frequencies():
    fundamentals = tuple(abs(LO - frequency) for frequency in TWO_TONES)
    products = tuple(abs(LO - frequency) for frequency in twotone.products(*TWO_TONES))
    return fundamentals, products


def two_tone_powers(grid, voltage):
    """Output power in dBm into the IF load of the weaker fundamental and the stronger product."""
    fundamentals, products = if_frequencies()
    found = twotone.levels(grid, voltage, fundamentals, products)
    return tones.dbm(min(found["fundamental"]), IF_LOAD), tones.dbm(max(found["intermod"]), IF_LOAD), found


def spectrum_dbm(grid, voltage):
    """(frequency, dBm into the IF load) of a record that holds whole cycles of its tones."""
    step = float(np.mean(np.diff(grid)))
    amplitude = 2 * np.abs(np.fft.rfft(voltage)) / voltage.size
    power = amplitude**2 / (2 * IF_LOAD) / 1e-3
    return np.fft.rfftfreq(voltage.size, step), 10 * np.log10(np.maximum(power, 1e-30))


def model_folder(model_run, values):
    """The model bench's run folder with both two-tone records, at the corner of the least IIP3 where known."""
    base = model_run / "spec" / "model"
    if not base.is_dir():
        return None
    ready = [folder for folder in sorted(base.iterdir())
             if all((folder / f"two_tone_{index}.npy").is_file() for index in range(len(TWO_TONE_LEVELS)))]
    if not ready:
        return None
    iip3 = {where: value for value, where in values.get("iip3", [])}
    ranked = sorted(ready, key=lambda folder: (iip3.get(folder.name, math.inf), folder.name != "typical"))
    return ranked[0]


# plots

def new_figure(columns=1):
    figure = Figure(figsize=FIGURE_SIZE, dpi=DPI)
    FigureCanvasAgg(figure)
    return figure, figure.subplots(1, columns)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)


def plot_corners(path, locked, crossings, rows):
    """Gain and noise figure at the locked corners (from the run) and at the crossings (from the record)."""
    figure, (gain_axes, noise_axes) = new_figure(2)
    names = list(dict.fromkeys([where for where in locked["gain"]] + [where for where in locked["noise"]]))
    crossing_names = [row["corner"] for row in crossings] if crossings else []
    order = names + crossing_names
    for axes, key, column, title in ((gain_axes, "gain", "gain_db", "Conversion gain (dB)"),
                                     (noise_axes, "noise", "nf_dsb_db", "DSB noise figure estimate (dB)")):
        at = [order.index(where) for where in locked[key]]
        axes.plot(at, list(locked[key].values()), "o", color="tab:blue", label="locked corners")
        if crossings:
            axes.plot([order.index(name) for name in crossing_names], [float(row[column]) for row in crossings],
                      "s", color="tab:orange", label="crossings")
        for row in rows[key]:
            bound = row["min"] if "min" in row else row["max"]
            color = "tab:gray" if row.get("stretch") else "tab:red"
            if row.get("corners"):
                for name in row["corners"]:
                    if name in order:
                        axes.hlines(bound, order.index(name) - 0.4, order.index(name) + 0.4, color=color, linestyle="--", linewidth=1)
            else:
                axes.axhline(bound, color=color, linestyle="--", linewidth=1)
        shown = list(locked[key].values()) + ([float(row[column]) for row in crossings] if crossings else [])
        bounds = [row.get("min", row.get("max")) for row in rows[key]]
        axes.set_ylim(min(shown + bounds) - 1, max(shown + bounds) + 2)
        axes.set_xticks(range(len(order)))
        axes.set_xticklabels(order, rotation=45, ha="right", fontsize=8)
        axes.set_title(title, fontsize=9)
        axes.grid(alpha=0.3)
    gain_axes.legend(fontsize=7, loc="upper right")
    save(figure, path)


def plot_s11(path, curves, row):
    figure, axes = new_figure()
    colors = {}
    for (corner, state), (frequency, s11_db) in curves.items():
        color = colors.setdefault(corner, f"C{len(colors)}")
        axes.plot(frequency / 1e6, s11_db, "-" if state == "a" else "--", color=color,
                  label=corner if state == "a" else None)
    axes.axhline(row["max"], color="tab:red", linestyle="--", linewidth=1)
    axes.axvline(900, color="tab:gray", linewidth=0.8)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Differential S11 (dB)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, path)


def plot_spectrum(path, records):
    """Spectrum bins of the lower level as stems, of the higher as crosses."""
    fundamentals, products = if_frequencies()
    figure, axes = new_figure()
    floor = -200
    for index, (level, (grid, voltage)) in enumerate(records.items()):
        frequency, power = spectrum_dbm(grid, voltage)
        band = (frequency > 95e6) & (frequency < 105e6)
        color = f"C{index}"
        if index == 0:
            axes.vlines(frequency[band] / 1e6, floor, power[band], color=color, linewidth=1)
            axes.plot(frequency[band] / 1e6, power[band], "o", color=color, markersize=3, label=f"{level:g} dBm a tone")
        else:
            axes.plot(frequency[band] / 1e6, power[band], "x", color=color, markersize=5, label=f"{level:g} dBm a tone")
    grid, voltage = records[TWO_TONE_LEVELS[0]]
    for frequencies, word in ((fundamentals, "fundamental"), (products, "IM3")):
        for frequency in frequencies:
            level = tones.dbm(abs(tones.phasor(grid, voltage, frequency)), IF_LOAD)
            side = "left" if frequency > 100e6 else "right"
            axes.annotate(f"{word} {frequency / 1e6:g} MHz", (frequency / 1e6, level), textcoords="offset points",
                          xytext=(6 if side == "left" else -6, 4), ha=side, fontsize=7)
    axes.set_ylim(floor, 0)
    axes.set_xlabel("IF frequency (MHz)")
    axes.set_ylabel("Differential IF power into 1 kohm (dBm)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="upper left")
    save(figure, path)


def plot_intercept(path, powers, iip3):
    """Fundamental and IM3 output against input, with lines of slope 1 and 3 through the lower level."""
    figure, axes = new_figure()
    levels = sorted(powers)
    low = levels[0]
    fundamental_low, product_low = powers[low][:2]
    inputs = np.linspace(low - 5, max(iip3 + 5, levels[-1] + 5), 50)
    axes.plot(inputs, fundamental_low + (inputs - low), color="tab:blue", linewidth=1, label="fundamental, slope 1")
    axes.plot(inputs, product_low + 3 * (inputs - low), color="tab:orange", linewidth=1, label="IM3, slope 3")
    axes.plot(levels, [powers[level][0] for level in levels], "o", color="tab:blue")
    axes.plot(levels, [powers[level][1] for level in levels], "s", color="tab:orange")
    axes.plot(iip3, fundamental_low + iip3 - low, "x", color="black", markersize=8)
    axes.annotate(f"IIP3 {iip3:.1f} dBm", (iip3, fundamental_low + iip3 - low), textcoords="offset points",
                  xytext=(-70, 8), fontsize=8)
    axes.set_xlabel("Available input power a tone (dBm)")
    axes.set_ylabel("Differential IF power into 1 kohm (dBm)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="lower right")
    save(figure, path)


def plot_mismatch(path, rows, record_path, limits):
    figure, (cm_axes, lo_axes) = new_figure(2)
    for axes, column, label in ((cm_axes, "cm_error_mv", "Output common-mode error (mV)"),
                                (lo_axes, "lo_if_dbm", "LO at the IF output (dBm)")):
        values = numbers(rows, column, record_path)
        axes.hist(values, bins=min(20, max(5, len(values) // 3)), color="tab:blue", alpha=0.8)
        if column in limits:
            axes.axvline(limits[column], color="tab:red", linestyle="--", linewidth=1)
        axes.set_xlabel(label, fontsize=8)
        axes.set_ylabel("Samples", fontsize=8)
        axes.grid(alpha=0.3)
    save(figure, path)


# s11 sweeps

def s11_sweep(path):
    """(frequency, S11 in dB) of a match bench's raw file, with the port current the negative of i(vrf)."""
    vectors = raw.read_raw(path)
    for name in ("frequency", "v(rf_p)", "v(rf_n)", "i(vrf)"):
        if name not in vectors:
            raise ValueError(f"{path} has no vector {name}")
    frequency = np.real(vectors["frequency"])
    s11_db = [sparams.s11(v_p - v_n, -current)[1]
              for v_p, v_n, current in zip(vectors["v(rf_p)"], vectors["v(rf_n)"], vectors["i(vrf)"])]
    return frequency, np.array(s11_db)


# the document

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def number(value, digits=5):
    return "" if value is None else f"{value:.{digits}g}"


class Datasheet:
    before_core = BEFORE_CORE

    def __init__(self, run, model_run, doc=DOC, records=RECORDS, config=CONFIG):
        self.run, self.model_run, self.doc, self.records, self.config = run, model_run, doc, records, config
        self.rows = spec_rows(config)
        self.values = read_values(run / "spec" / "values.csv")
        if unknown := [name for name in self.values if name not in {row["name"] for row in self.rows}]:
            raise ValueError(f"the run judges rows that {config} does not hold: {', '.join(unknown)}")
        check_table(run, config)
        self.run_words = describe(run, config)
        self.model_values = self.values
        if model_run != run:
            path = model_run / "spec" / "values.csv"
            self.model_values = read_values(path) if path.is_file() else {}
            if unknown := [name for name in self.model_values if name not in {row["name"] for row in self.rows}]:
                raise ValueError(f"{model_run} judges rows that {config} does not hold: {', '.join(unknown)}")
        self.lines = []

    def row(self, name):
        return next(row for row in self.rows if row["name"] == name)

    def figure(self, name):
        return self.doc / f"datasheet_{name}.png"

    def drop(self, name):
        self.figure(name).unlink(missing_ok=True)

    def say(self, *paragraphs):
        for paragraph in paragraphs:
            self.lines += [paragraph, ""]

    def provenance(self, section, what):
        """The sentence that names the run of a section made before the whole drawn core, or nothing."""
        if section not in self.before_core:
            return []
        return [f"{what} {self.before_core[section]}, which predates the whole drawn core (the load, bias and LO"
                " buffer were still schematics); the README's results table holds the whole core's CI figures."]

    def write(self):
        self.opening()
        self.results()
        self.conditions()
        self.noise()
        self.corner_plots()
        self.match_plot()
        self.two_tone()
        self.mismatch()
        self.two_tone_record()
        self.crossings()
        self.drawn()
        text = "\n".join(self.lines).rstrip() + "\n"
        (self.doc / "datasheet.md").write_text(text)

    def opening(self):
        self.lines += [f"<!-- generated by doc/datasheet.py from {self.run}; edit the generator, not this file -->", ""]
        self.say(
            "# Cosira datasheet",
            "Cosira is a 900 MHz double-balanced downconversion mixer IP on IHP SG13G2, built from sg13_lv devices"
            " on one 1.2 V supply (1.08 to 1.32 V, -20 to 85 C). It takes a 100 ohm differential RF port to a"
            " 100 MHz differential IF with a 1 GHz LO. Each half of its transconductor is an NMOS and a PMOS"
            " common-source pair driven in phase through cap_cmim couplings, with both drains on one source node of"
            " the switching quad. The PMOS supplies most of the NMOS bias current, so the quad and its PMOS"
            " current-source loads carry only the remainder while the two signal currents add. The input and"
            " degeneration coils are lumped models with a Q of 10 and lie outside the drawn core.",
            "## Pins",
            table(("Pin", "Direction", "Function", "Level"), PINS),
        )

    def results(self):
        found = []
        borrowed = False
        for row in self.rows:
            bench = row["figure"].split(".")[0]
            run, values = self.run, self.values
            if bench == "model" and row["name"] not in values and row["name"] in self.model_values:
                run, values, borrowed = self.model_run, self.model_values, True
            picked = worst(row, values.get(row["name"], []))
            stretch = " (stretch)" if row.get("stretch") else ""
            if picked is None:
                found.append((row["about"], limit_text(row), "", row.get("unit", ""), "", "not measured in this run" + stretch,
                              results_table.SOURCES.get(bench, results_table.MIXED), ""))
                continue
            value, where = picked
            status = ("met" if margin(row, value) >= 0 else "missed") + stretch
            found.append((row["about"], limit_text(row), number(value), row.get("unit", ""), where, status,
                          source_of(bench, run, self.config), f"`{run}`"))
        words = (f"The figures come from {self.run_words}. 'From' names what each figure was measured on. On the"
                 " extracted core, the whole drawn core (cosira_core, its six blocks and the straps between them) is"
                 " simulated from Magic's extraction with each device's fingers folded, and the coils from their lumped"
                 " models. 'Where' names the corner or mismatch sample of the worst value."
                 " A row that the specification sets at fewer corners is judged at those corners alone. A row whose bench"
                 " was not part of the run is marked as not measured in this run.")
        if borrowed:
            words += (f" The model bench was not part of that run, so its rows come from {describe(self.model_run, self.config)},"
                      " as the column 'Run' shows.")
        self.say("## Results", *self.provenance("results", "This section comes from"), words,
                 table(("Row", "Limit", "Worst", "Unit", "Where", "Status", "From", "Run"), found))

    def conditions(self):
        found = []
        for corner in corners(self.config):
            passives = ", ".join(dict.fromkeys(corner.get(key, "typ") for key in ("res", "cap", "hbt")))
            found.append((corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C", passives))
        self.say(
            "## Operating conditions",
            "The rows are judged at the four corners below unless a row names fewer. The devices are the kit's"
            " sg13_lv corners, and the resistors, capacitors and HBT take the kit's typical, best-case (bcs) or"
            " worst-case (wcs) values.",
            table(("Corner", "Devices", "Supply", "Temperature", "Resistors, capacitors, HBT"), found),
            "The testbench drives the RF port through 50 ohm a side and the LO input with a 1 GHz sine of 0 dBm"
            " available through 50 ohm a side. The IF load is 1 kohm differential with 1 pF from each output to"
            " ground. Conversion gain is the 100 MHz differential IF amplitude over the available RF voltage, and"
            " power is the supply voltage times the mean supply current with the LO running, LO buffer and iref"
            " included. Every figure is untrimmed.",
        )

    def noise(self):
        row = self.row("noise_figure")
        picked = worst(row, self.values.get("noise_figure", []))
        typical = worst(self.row("noise_figure_typical"), self.values.get("noise_figure_typical", []))
        words = ("The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis and its"
                 " devices are silent in a transient. With the LO held in each of its two static states, .noise gives"
                 " the noise at the quad's input and at the IF output. The commutation weights are applied to them"
                 " as described in the Cosira architecture, section Bench and definitions, and the switch noise in"
                 " transition comes from a run with the quad's gates at the LO crossing. The estimate leans low. It"
                 " takes the source resistors' noise at the corner temperature rather than at 290 K, which at 85 C"
                 " understates F - 1 by the factor 290/358 (and at -20 C overstates it by 290/253), and it converts"
                 " with the static IF impedance, which lies above the commutated one.")
        if picked is None:
            figures = "The noise bench was not part of this run, so no estimate is given."
        else:
            figures = f"The worst DSB estimate is {picked[0]:.2f} dB at {picked[1]}"
            figures += f", and {typical[0]:.2f} dB at typical." if typical else "."
        self.say("## Noise figure", words + " " + figures)

    def corner_plots(self):
        gain = {where: value for value, where in self.values.get("conversion_gain", [])}
        noise = {where: value for value, where in self.values.get("noise_figure", [])}
        path = self.records / "crossings.csv"
        record = read_record(path, CROSSINGS_COLUMNS)
        self.lines += ["## Gain and noise over the corners", ""]
        if not gain and not noise and record is None:
            self.drop("corners")
            self.say("Neither the run nor a crossings record holds a gain or noise figure, so no plot is made.")
            return
        rows = {"gain": [self.row("conversion_gain")], "noise": [self.row("noise_figure"), self.row("noise_figure_typical")]}
        plot_corners(self.figure("corners"), {"gain": gain, "noise": noise}, record[1] if record else None, rows)
        words = f"Circles are the locked corners from the run in {self.run}."
        if record:
            words += f" Squares are the crossings of the supply, temperature and passive ranges from {path}."
        else:
            words += f" The crossings record ({path}) is not there, so the crossings are not shown."
        words += " The dashed lines are the limits of the specification, and the grey one is the stretch row at typical."
        self.say(f"![Conversion gain and noise figure estimate over the corners]({self.figure('corners').name})", words)

    def match_plot(self):
        corner_names = [corner["name"] for corner in corners(self.config)]
        curves = {}
        for corner in ran(self.run, "match", corner_names):
            for state in ("a", "b"):
                path = self.run / "spec" / "match" / corner / f"match_{state}.raw"
                if not path.is_file():
                    raise ValueError(f"the match run at {corner} left no {path.name}")
                curves[(corner, state)] = s11_sweep(path)
        self.lines += ["## Input match", ""]
        if not curves:
            self.drop("s11")
            self.say(f"The match bench was not part of the run in {self.run}, so S11 is not plotted.")
            return
        if min(frequency.size for frequency, _ in curves.values()) < 2:
            self.drop("s11")
            self.say("The match bench of this run swept a single frequency, so S11 is not plotted against frequency.")
            return
        plot_s11(self.figure("s11"), curves, self.row("s11"))
        self.say(
            f"![Differential S11 against frequency]({self.figure('s11').name})",
            f"Differential S11 against 100 ohm from the .ac sweep of the match bench in the run in {self.run}, with the"
            " LO held in each static state (a solid, b dashed). The dashed red line is the limit of the stretch row,"
            " which applies at 900 MHz.",
        )

    def two_tone(self):
        self.lines += ["## Two-tone of the model", ""]
        folder = model_folder(self.model_run, self.model_values)
        if folder is None:
            self.drop("twotone_spectrum")
            self.drop("twotone_intercept")
            self.say(f"{self.model_run} holds no run of the model bench with its two-tone records (two_tone_0.npy and"
                     " two_tone_1.npy), so the model's two-tone is not plotted.")
            return
        records = {level: two_tone_record(folder / f"two_tone_{index}.npy") for index, level in enumerate(TWO_TONE_LEVELS)}
        powers = {level: two_tone_powers(*record) for level, record in records.items()}
        low = TWO_TONE_LEVELS[0]
        iip3 = twotone.intercept_dbm(low, powers[low][2]["fundamental"], powers[low][2]["intermod"])
        fundamental_slope, im3_slope = twotone.slopes(TWO_TONE_LEVELS, [powers[level][2]["fundamental"] for level in TWO_TONE_LEVELS],
                                                      [powers[level][2]["intermod"] for level in TWO_TONE_LEVELS])
        plot_spectrum(self.figure("twotone_spectrum"), records)
        plot_intercept(self.figure("twotone_intercept"), powers, iip3)
        self.say(
            "The Verilog-A model runs the two-tone test with tones at 899.5 and 900.5 MHz over a 2 us window, at"
            f" {spoken(f'{level:g}' for level in TWO_TONE_LEVELS)} dBm available a tone. The records are those of the"
            f" model bench at {folder.name}, in {folder}. The fundamentals fall at 99.5 and 100.5 MHz and the third-order products at 98.5 and"
            f" 101.5 MHz. From the {low:g} dBm records the IIP3 is {iip3:.2f} dBm, and between the two levels the"
            f" fundamentals rise {fundamental_slope:.2f} dB and the products {im3_slope:.2f} dB for each dB of input.",
            f"![IF spectrum of the model's two-tone]({self.figure('twotone_spectrum').name})",
            f"![Fundamental and IM3 against input power]({self.figure('twotone_intercept').name})",
            "The lines through the lower level have slopes of 1 and 3 and meet at the IIP3. The weaker fundamental"
            " and the stronger product are taken.",
        )

    def mismatch(self):
        path = self.records / "mismatch.csv"
        record = read_record(path, MISMATCH_COLUMNS)
        self.lines += ["## Mismatch record", ""]
        if record is None:
            self.drop("mismatch")
            self.say(f"The mismatch record ({path}, written by make mc) is not there, so it is neither summarised nor plotted.")
            return
        comment, rows = record
        summary = mismatch_summary(rows, path)
        limits = {row["figure"].split(".")[1]: row for row in self.rows if row["figure"].startswith("mixer_mc.")}
        found = []
        for column, label, unit in (("cm_error_mv", "Output common mode from reference", "mV"),
                                    ("gain_shift_db", "Conversion gain shift from the mismatch-free value", "dB"),
                                    ("lo_if_dbm", "LO at the IF output", "dBm"),
                                    ("sat_margin_mv", "Saturation margin of transconductors and loads", "mV")):
            value, sample, mean, sigma = summary[column]
            limit = limit_text(limits[column]) if column in limits else ""
            found.append((label, limit, number(value), sample, number(mean), number(sigma), unit))
        line_limits = {column: limits[column].get("max", limits[column].get("min")) for column in ("cm_error_mv", "lo_if_dbm")
                       if column in limits}
        plot_mismatch(self.figure("mismatch"), rows, path, line_limits)
        self.say(
            *self.provenance("mismatch", "This record comes from"),
            f"The record {path} holds {len(rows)} mismatch samples. Its first line reads: {comment}. The worst is the"
            " largest value, and the least for the saturation margin.",
            table(("Figure", "Limit", "Worst", "Sample", "Mean", "Sigma", "Unit"), found),
            f"![Mismatch histograms]({self.figure('mismatch').name})",
            "The dashed lines are the limits of the specification.",
        )

    def two_tone_record(self):
        path = self.records / "twotone.csv"
        record = read_record(path, TWOTONE_COLUMNS)
        self.lines += ["## Two-tone record", ""]
        if record is None:
            self.say(f"The two-tone record of transistors against the model ({path}, written by make twotone) is not there.")
            return
        comment, rows = record
        level = next((column for column in TWOTONE_LEVEL if column in rows[0]), None)
        if level is None:
            raise ValueError(f"{path} has no column {' or '.join(TWOTONE_LEVEL)}")
        shown = {column: numbers(rows, column, path, blank=True) for column in (level,) + TWOTONE_COLUMNS[2:]}
        found = []
        for index, row in enumerate(rows):
            figures = [number(shown[column][index], 4) for column in TWOTONE_COLUMNS[2:]]
            found.append((row["corner"], row["source"], row[level].strip() or "both levels", *figures))
        self.say(
            *self.provenance("twotone", "This record comes from"),
            f"From {path}, whose first line reads: {comment}.",
            table(("Corner", "Source", "Level (dBm a tone)", "IIP3 (dBm)", "Fundamental slope", "IM3 slope"), found),
        )
        compared = []
        for corner in dict.fromkeys(row["corner"] for row in rows):
            picked = {row["source"]: row["iip3_dbm"] for row in rows if row["corner"] == corner and not row[level].strip()}
            if picked.get("transistor", "").strip() and picked.get("model", "").strip():
                difference = float(picked["model"]) - float(picked["transistor"])
                verdict = "within" if abs(difference) <= 1 else "outside"
                compared.append(f"{difference:+.2f} dB at {corner} ({verdict} 1 dB)")
        if compared:
            self.say("The model's IIP3 must agree with the transistors' within 1 dB. The model's less the transistors'"
                     f" is {spoken(compared)}.")

    def crossings(self):
        path = self.records / "crossings.csv"
        record = read_record(path, CROSSINGS_COLUMNS)
        self.lines += ["## Crossings record", ""]
        if record is None:
            self.say(f"The crossings record ({path}, written by make crossings) is not there.")
            return
        comment, rows = record
        known = {corner["name"]: corner for corner in corners(CROSSINGS_CONFIG)} if CROSSINGS_CONFIG.is_file() else {}
        found = []
        for row in rows:
            for column in CROSSINGS_COLUMNS[1:]:
                numbers([row], column, path)
            corner = known.get(row["corner"])
            conditions = (f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, {corner.get('res', 'typ')}"
                          if corner else "")
            quad = min(float(row["iq_p_ma"]), float(row["iq_n_ma"]))
            found.append((row["corner"], conditions, f"{float(row['gain_db']):.2f}", f"{float(row['nf_dsb_db']):.2f}",
                          f"{float(row['power_mw']):.2f}", f"{quad:.3f}", f"{float(row['sat_margin_mv']):.1f}",
                          f"{float(row['lo_if_dbm']):.1f}"))
        self.say(
            "The crossings pair process, supply, temperature and passives in the ways that no locked corner covers."
            f" From {path}, whose first line reads: {comment}.",
            table(("Corner", "Devices, supply, temperature, passives", "Gain (dB)", "NF estimate (dB)", "Power (mW)",
                   "Quad current, least half (mA)", "Saturation margin (mV)", "LO at IF (dBm)"), found),
        )

    def drawn(self):
        self.lines += ["## Drawn cells", ""]
        for cell in DRAWN_PICTURES:
            picture = self.doc / f"{cell}.png"
            if picture.is_file():
                self.say(f"![{cell}]({picture.name})")
            else:
                self.say(f"The picture of {cell} ({picture}) is not there; layout/pictures.py makes it from build/gds.")
        self.say("The pictures are made by `$PYTHON_EXE layout/pictures.py build/gds doc` from the drawn GDS.")


def main(run, model_run=None):
    run = Path(run)
    if not (run / "spec" / "values.csv").is_file():
        raise ValueError(f"{run} holds no signoff run (no spec/values.csv)")
    Datasheet(run, Path(model_run) if model_run else run).write()
    print(f"wrote {DOC / 'datasheet.md'}")


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit(__doc__)
    try:
        main(*sys.argv[1:])
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"datasheet: {error}")
