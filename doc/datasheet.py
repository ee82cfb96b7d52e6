#!/usr/bin/env python3
"""Curves and the characteristics table of doc/datasheet.rst, from a signoff run of signoff/jabex.toml."""

import argparse
import csv
import datetime
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.sparam import mu, mu_prime, read_two_port  # noqa: E402
from model.amplifier import Curve  # noqa: E402

CORNERS = ("typ", "slow_hot", "fast_cold", "slow_cold")
COLORS = {"typ": "black", "slow_hot": "tab:red", "fast_cold": "tab:blue", "slow_cold": "tab:purple"}
PSAT_DRIVE_DBM = 5.0
GAIN_BAND = (1e9, 4e9)

# Rows in the order of the table, with their source and the symbol of the datasheet
ROWS = [
    ("psat", "Saturated output power, 5 dBm available drive", "Psat", "extraction"),
    ("psat_mismatch", "Psat over 10 mismatch samples, typ", "Psat", "extraction"),
    ("parting", "Parting of the halves and cells over 10 mismatch samples, typ", "", "extraction"),
    ("pae", "Power-added efficiency at Psat", "PAE", "extraction"),
    ("pae_supply_cross", "PAE at Psat, supplies at opposite ends, slow_hot", "PAE", "extraction"),
    ("gain", "Small-signal gain at 2.4 GHz", "S21", "extraction"),
    ("gain_p1db", "Gain at 1 dB compression", "G1dB", "model"),
    ("psat_spread", "Psat spread, -40 to 125 C, typ process, VDD_PA 1.5 V", "dPsat", "model"),
    ("model_agreement", "Model Psat against the transistors", "dPsat", "model"),
    ("pdc", "DC power at Psat, all supplies, typ, up to the top of both supplies", "Pdc", "extraction"),
    ("stability", "Least mu, 0.1 to 10 GHz", "mu", "extraction"),
    ("bias_settle", "Bias error 2 us after enable", "", "extraction"),
    ("bias_running", "VB in the running operating point", "VB", "extraction"),
    ("lv_stress", "Peak drain-source voltage, sg13_lv_nmos, at Psat", "", "extraction"),
    ("hv_stress", "Peak drain-source voltage, sg13_hv_nmos, at Psat", "", "extraction"),
]
SOURCES = {
    "extraction": "extracted core",
    "model": "model",
}


class Run:
    """One signoff run of signoff/jabex.toml: its values, its label and its run folders."""

    def __init__(self, folder):
        self.folder = Path(folder)
        report = self.folder / "report.json"
        values = self.folder / "spec" / "values.csv"
        for path in (report, values):
            if not path.is_file():
                raise ValueError(f"{path} is missing; run signoff run signoff/jabex.toml first")
        data = json.loads(report.read_text())
        if "verdict" not in data:
            raise ValueError(f"{report} has no verdict")
        when = datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc)
        kind = "release run" if data.get("release") else "run"
        self.label = f"signoff {kind} of signoff/jabex.toml, {data['verdict']}, {when:%Y-%m-%d}"
        self.values = self._values(values)

    @staticmethod
    def _values(path):
        rows = {}
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            missing = {"row", "where", "value", "unit"} - set(reader.fieldnames or ())
            if missing:
                raise ValueError(f"{path}: no column {', '.join(sorted(missing))}")
            for line in reader:
                try:
                    value = float(line["value"])
                except ValueError:
                    raise ValueError(f"{path}: {line['row']} at {line['where']} is not a number") from None
                rows.setdefault(line["row"], []).append((line["where"], value, line["unit"]))
        return rows

    def bench(self, name, corner):
        return self.folder / "spec" / name / corner


def model_table(path):
    """Columns of one table that bench/model.py writes, and its comment line."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("#"):
        raise ValueError(f"{path}: not a model table")
    reader = csv.DictReader(lines[1:])
    columns = {name: [] for name in reader.fieldnames}
    for row in reader:
        for name in columns:
            columns[name].append(float(row[name]))
    return lines[0], {name: np.array(values) for name, values in columns.items()}


def own_table(run, corner):
    """The model table of a corner at its own temperature and drain supply."""
    folder = run.bench("model", corner)
    for path in sorted(folder.glob("model_*.csv")):
        comment, table = model_table(path)
        if f"corner {corner}," in comment and _condition(comment) == _corner_condition(folder):
            return table
    raise ValueError(f"{folder}: no model table at the corner's own condition")


def _condition(comment):
    match = re.search(r"(-?[\d.]+) C, VDD_PA ([\d.]+) V", comment)
    if not match:
        raise ValueError(f"model table comment {comment!r} has no condition")
    return float(match.group(1)), float(match.group(2))


def _corner_condition(folder):
    header = (folder / "header.spice").read_text()
    temp = re.search(r"(?m)^\.temp\s+(\S+)", header)
    vdd_pa = re.search(r"(?m)^\.param\s+vdd_pa\s*=\s*(\S+)", header)
    if not (temp and vdd_pa):
        raise ValueError(f"{folder}/header.spice has no .temp or vdd_pa")
    return float(temp.group(1)), float(vdd_pa.group(1))


def footer(figure, run):
    figure.text(0.99, 0.01, f"doc/datasheet.py, {run.label}", ha="right", va="bottom", fontsize=7, color="gray")


def plot_drive(run, out):
    figure, (power, efficiency) = plt.subplots(1, 2, figsize=(7.5, 3.4))
    for corner in CORNERS:
        table = own_table(run, corner)
        power.plot(table["pin_dbm"], table["pout_dbm"], "o-", ms=3, color=COLORS[corner], label=corner)
        efficiency.plot(table["pin_dbm"], table["pae_pct"], "o-", ms=3, color=COLORS[corner], label=corner)
    power.set(xlabel="Available input power (dBm)", ylabel="Output power (dBm)", title="Pout")
    efficiency.set(xlabel="Available input power (dBm)", ylabel="PAE (%)", title="PAE")
    for axes in (power, efficiency):
        axes.axvline(PSAT_DRIVE_DBM, color="gray", lw=0.8, ls=":")
        axes.grid(alpha=0.3)
    efficiency.legend(fontsize=8)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footer(figure, run)
    figure.savefig(out, dpi=100)
    plt.close(figure)


def plot_gain(run, out):
    figure, (gain, stability) = plt.subplots(1, 2, figsize=(7.5, 3.4))
    for corner in CORNERS:
        freqs, s2 = read_two_port(run.bench("sparam", corner) / "sparam.txt")
        band = (freqs >= GAIN_BAND[0] * 0.999) & (freqs <= GAIN_BAND[1] * 1.001)
        gain.plot(freqs[band] / 1e9, 20 * np.log10(np.abs(s2[band, 1, 0])), color=COLORS[corner], label=corner)
        least = np.minimum(mu(s2), mu_prime(s2))
        stability.semilogx(freqs / 1e9, least, color=COLORS[corner], label=corner)
    gain.set(xlabel="Frequency (GHz)", ylabel="Gain, |S21| (dB)", title="Gain, 1 to 4 GHz")
    stability.set(xlabel="Frequency (GHz)", ylabel="Least of mu and mu'", title="Stability, 0.1 to 10 GHz")
    stability.axhline(1.0, color="gray", lw=0.8, ls=":")
    for axes in (gain, stability):
        axes.grid(alpha=0.3, which="both")
    gain.legend(fontsize=8)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footer(figure, run)
    figure.savefig(out, dpi=100)
    plt.close(figure)


def circuit_psat(folder):
    """pout_dbm and pae_pct that post_psat printed in one run folder, or None if it is absent."""
    log = folder / "post.log"
    if not log.is_file():
        return None
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", log.read_text()))
    return float(figures["pout_dbm"]), float(figures["pae_pct"])


def plot_supply(run, out):
    folder = run.bench("model", "typ")
    points = []
    for path in sorted(folder.glob("model_*.csv")):
        comment, table = model_table(path)
        temp, vdd_pa = _condition(comment)
        if temp == 27.0:
            points.append((vdd_pa, Curve(table["pin_dbm"], table["pout_dbm"])(PSAT_DRIVE_DBM),
                           Curve(table["pin_dbm"], table["pae_pct"])(PSAT_DRIVE_DBM)))
    if len(points) < 3:
        raise ValueError(f"{folder}: model tables at {len(points)} drain supplies, expected 3")
    points.sort()
    supply, pout, pae = (np.array(column) for column in zip(*points))

    # transistor points of the same run: typ itself, and the pdc row's 1.65 V run
    transistors = []
    for name, vdd_pa in (("typ", 1.5), ("typ_vdd_1.2_vdd_pa_1.65", 1.65)):
        figures = circuit_psat(run.bench("psat", name))
        if figures:
            transistors.append((vdd_pa,) + figures)

    figure, power = plt.subplots(figsize=(5.0, 3.4))
    efficiency = power.twinx()
    power.plot(supply, pout, "o-", color="black", label="Psat, model")
    efficiency.plot(supply, pae, "s--", color="tab:green", label="PAE, model")
    if transistors:
        vdd_pa, pout_t, pae_t = zip(*transistors)
        power.plot(vdd_pa, pout_t, "x", ms=9, color="black", label="Psat, transistors")
        efficiency.plot(vdd_pa, pae_t, "x", ms=9, color="tab:green", label="PAE, transistors")
    power.set(xlabel="VDD_PA (V)", ylabel="Psat (dBm)", title="Typical process, 27 C, 5 dBm drive", ylim=(14, 22))
    efficiency.set(ylabel="PAE (%)", ylim=(20, 40))
    power.grid(alpha=0.3)
    handles = power.get_legend_handles_labels()
    more = efficiency.get_legend_handles_labels()
    power.legend(handles[0] + more[0], handles[1] + more[1], fontsize=7, loc="lower right")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    footer(figure, run)
    figure.savefig(out, dpi=100)
    plt.close(figure)


def table_rst(run, out):
    """Electrical characteristics: least, typical and greatest over every corner and point."""
    lines = [
        f".. Generated by doc/datasheet.py from the {run.label}; do not edit.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 40 9 9 9 7 14",
        "",
        "   * - Characteristic",
        "     - Min",
        "     - Typ",
        "     - Max",
        "     - Unit",
        "     - Source",
    ]
    for row, text, _, source in ROWS:
        if row not in run.values:
            raise ValueError(f"the run has no values of row {row}")
        entries = run.values[row]
        numbers = [value for _, value, _ in entries]
        typical = [value for where, value, _ in entries if where == "typ"]
        unit = entries[0][2]
        lines += [
            f"   * - {text}",
            f"     - {min(numbers):.4g}",
            f"     - {typical[0]:.4g}" if typical else "     - ",
            f"     - {max(numbers):.4g}",
            f"     - {unit}",
            f"     - {SOURCES[source]}",
        ]
    Path(out).write_text("\n".join(lines) + "\n")


MODEL_FIGURES = [
    ("gain_low_drive_db", "Gain at -15 dBm drive", "dB"),
    ("p1db_in_dbm", "Input power at 1 dB compression", "dBm"),
    ("p1db_out_dbm", "Output power at 1 dB compression", "dBm"),
    ("gain_p1db_db", "Gain at 1 dB compression", "dB"),
    ("psat_model_dbm", "Output power at 5 dBm drive", "dBm"),
    ("pae_model_pct", "PAE at 5 dBm drive", "%"),
    ("am_pm_psat_deg", "AM-PM, 5 dBm against -15 dBm drive", "deg"),
    ("network_eff_pct", "Network efficiency, primaries to load, at 5 dBm drive", "%"),
    ("noise_out_dbm_hz", "Output noise density, small signal (.noise estimate)", "dBm/Hz"),
]


def model_figures(run, corner):
    """Figures that bench/model.py printed at one corner."""
    log = run.bench("model", corner) / "command.log"
    if not log.is_file():
        raise ValueError(f"{log} is missing")
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log.read_text())}


def model_rst(run, out):
    """The model's figures at each corner."""
    figures = {corner: model_figures(run, corner) for corner in CORNERS}
    lines = [
        f".. Generated by doc/datasheet.py from the {run.label}; do not edit.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Figure (model)",
    ] + [f"     - {corner}" for corner in CORNERS] + ["     - Unit"]
    for name, text, unit in MODEL_FIGURES:
        lines.append(f"   * - {text}")
        for corner in CORNERS:
            if name not in figures[corner]:
                raise ValueError(f"the model printed no {name} at {corner}")
            lines.append(f"     - {figures[corner][name]:.2f}")
        lines.append(f"     - {unit}")
    Path(out).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "jabex"),
                        help="folder of a signoff run of signoff/jabex.toml")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    options = parser.parse_args()

    run = Run(options.run)
    out = Path(options.out)
    plot_drive(run, out / "datasheet_drive.png")
    plot_gain(run, out / "datasheet_gain.png")
    plot_supply(run, out / "datasheet_supply.png")
    table_rst(run, out / "datasheet_table.rst")
    model_rst(run, out / "datasheet_model.rst")
    print(f"datasheet: curves and table from the {run.label}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError) as error:
        sys.exit(f"datasheet: {error}")
