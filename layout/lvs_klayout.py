#!/usr/bin/env python3
"""KLayout device extraction of the drawn cells, compared with their schematics by netgen."""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from merge_fingers import number  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
RUN_LVS = PDK / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
NETGEN_SETUP = PDK / "libs.tech" / "netgen" / "ihp-sg13g2_setup.tcl"
OUT = ROOT / "build" / "lvs_klayout"
CELLS = ("pa_cell", "pa_driver", "pa_bias")
TIMEOUT = 900

MOS = re.compile(r"sg13_(lv|hv)_[np]mos")
RESISTORS = ("rppd", "rhigh", "rsil")
TAPS = ("ptap1", "ntap1")
# Written by KLayout but fixed by w and l (MIM area and perimeter, resistor contact spacing)
DERIVED = re.compile(r"\s(A|P|ps)=\S+", re.I)
# ngspice's end-of-line comment, which the schematics use for the reasons beside their sizes
INLINE_COMMENT = re.compile(r"\s\$\s.*$")


class LvsError(Exception):
    pass


def value(text):
    try:
        return number(text.strip())
    except ValueError as error:
        raise LvsError(str(error))


def cards(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def subcircuit(lines, name):
    start = next((i for i, line in enumerate(lines)
                  if line.lower().split()[:2] == [".subckt", name.lower()]), None)
    if start is None:
        raise LvsError(f"no .subckt {name}")
    end = next((i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends")), None)
    if end is None:
        raise LvsError(f".subckt {name} has no .ends")
    return lines[start], lines[start + 1:end]


def words_and_values(card):
    words = [word for word in card.split() if "=" not in word]
    values = dict(word.lower().split("=", 1) for word in card.split() if "=" in word)
    return words, values


def layout_netlist(path, cell):
    """KLayout's netlist with plain names and the tap devices merged into their nets."""
    header, body = subcircuit(cards(path.read_text()), cell)
    # netgen merges names that start with an escaped dollar, so rename them first
    plain = lambda card: re.sub(r"\\?\$(\d+)", r"n\1", card).replace("$", "")
    header, body = plain(header), [plain(card) for card in body]

    merged = {}
    devices = []
    for card in body:
        words, _ = words_and_values(card)
        if words[-1].lower() in TAPS:
            if len(words) != 4:
                raise LvsError(f"unexpected tap device: {card}")
            merged[words[2]] = words[1]
        else:
            devices.append(DERIVED.sub("", card) if words[-1].lower() in ("cap_cmim",) + RESISTORS else card)

    def rename(card):
        name, *rest = card.split()
        return " ".join([name] + [merged.get(word, word) for word in rest])

    # a dummy at the end of a matched row has every terminal on one net and is left out, as
    # Magic's LVS leaves it out
    kept = []
    for card in map(rename, devices):
        words, _ = words_and_values(card)
        if len(set(words[1:-1])) > 1:
            kept.append(card)
    return "\n".join([header] + kept + [".ENDS"]) + "\n"


def series_merged(resistors, keep):
    """Chains of equal resistors in series merged into one of their summed length.

    KLayout's extraction merges such a chain (the bias's reference string), so the schematic's
    string is merged the same way before netgen sees it. A node is inside a chain when exactly
    two resistors of one model, width and substrate meet there and nothing else does.
    """
    resistors = [dict(item) for item in resistors]
    while True:
        touching = {}
        for index, item in enumerate(resistors):
            for node in item["ends"]:
                touching.setdefault(node, []).append(index)
        inner = next((node for node, users in touching.items()
                      if node not in keep and len(users) == 2 and users[0] != users[1]
                      and all(resistors[i]["kind"] == resistors[users[0]]["kind"] for i in users)), None)
        if inner is None:
            return resistors
        first, second = (resistors[i] for i in touching[inner])
        outer = [node for node in first["ends"] + second["ends"] if node != inner]
        first["ends"], first["l"] = outer, first["l"] + second["l"]
        resistors.remove(second)


def schematic_netlist(path, cell):
    """The schematic's kit instances written as the element cards that KLayout writes."""
    header, body = subcircuit(cards(path.read_text()), cell)
    lines = [header]
    resistors = []
    others = set()
    for card in body:
        card = INLINE_COMMENT.sub("", card)
        words, values = words_and_values(card)
        name, model = words[0], words[-1].lower()
        if name.lower().startswith(".param"):
            raise LvsError(f"parameters are not supported here: {card}")
        if not name.upper().startswith("X"):
            raise LvsError(f"only kit instances are expected in {cell}: {card}")
        nodes = words[1:-1]
        multiple = int(value(values.get("m", "1")))
        if model not in RESISTORS:
            others.update(nodes)
        if MOS.fullmatch(model):
            width = value(values["w"]) * multiple
            lines.append(f"M{name[1:]} {' '.join(nodes)} {model} L={value(values['l']):g} W={width:g}")
        elif model in RESISTORS:
            if len(nodes) != 3:
                raise LvsError(f"expected two ends and a substrate: {card}")
            width = value(values["w"])
            kind = (model, width, nodes[2], values.get("b", "0"))
            for index in range(multiple):
                resistors.append({"name": f"R{name[1:]}_{index}", "ends": nodes[:2], "kind": kind,
                                  "l": value(values["l"])})
        elif model == "cap_cmim":
            for index in range(multiple):
                lines.append(f"C{name[1:]}_{index} {' '.join(nodes)} {model} "
                             f"w={value(values['w']):g} l={value(values['l']):g}")
        else:
            raise LvsError(f"no element form for {model} in {cell}")

    ports = set(header.split()[2:])
    for item in series_merged(resistors, ports | others):
        model, width, substrate, bend = item["kind"]
        lines.append(f"{item['name']} {' '.join(item['ends'])} {substrate} {model} "
                     f"w={width:g} l={item['l']:g} b={bend} m=1")
    return "\n".join(lines + [".ENDS"]) + "\n"


def run(command, log, cwd):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise LvsError(f"{command[0]} timed out after {TIMEOUT} s")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LvsError(f"{' '.join(map(str, command[:2]))} exited with {result.returncode}, see {log}")


def check(cell, python):
    folder = OUT / cell
    folder.mkdir(parents=True, exist_ok=True)
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    if not gds.is_file():
        raise LvsError(f"{gds} is missing (make layout)")

    run([python, str(RUN_LVS), f"--layout={gds}", f"--topcell={cell}", f"--run_dir={folder}",
         "--net_only"], folder / "klayout.log", folder)
    extracted = folder / f"{cell}_extracted.cir"
    if not extracted.is_file():
        raise LvsError(f"KLayout wrote no {extracted}")

    (folder / "layout.cir").write_text(layout_netlist(extracted, cell))
    (folder / "schematic.cir").write_text(schematic_netlist(ROOT / "circuit" / f"{cell}.spice", cell))
    report = folder / "netgen.out"
    report.unlink(missing_ok=True)
    run(["netgen", "-batch", "lvs", f"layout.cir {cell}", f"schematic.cir {cell}", str(NETGEN_SETUP),
         str(report)], folder / "netgen.log", folder)
    if not report.is_file():
        raise LvsError(f"netgen wrote no {report}")
    verdicts = [line for line in report.read_text().splitlines() if line.startswith("Final result")]
    if not verdicts:
        raise LvsError(f"{report} has no final result")
    text = report.read_text()
    matched = "Circuits match uniquely." in verdicts[-1] and "Property errors were found" not in text
    return matched, verdicts[-1] + ("" if matched else " (with property errors)"), report


def main():
    python = os.environ.get("LAYOUT_PYTHON") or os.environ.get("PYTHON_EXE") or sys.executable
    failed = False
    for cell in CELLS:
        try:
            matched, verdict, report = check(cell, python)
        except (LvsError, KeyError, OSError) as error:
            print(f"lvs-klayout {cell}: cannot run: {error}")
            failed = True
            continue
        print(f"lvs-klayout {cell}: {verdict} ({report.relative_to(ROOT)})")
        failed |= not matched
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
