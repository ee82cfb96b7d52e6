#!/usr/bin/env python3
"""gm/ID, fT and on-resistance tables of the PA's lv and hv nMOS devices."""

import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
NGSPICE_DIR = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
TEMPLATE = Path(__file__).resolve().parent / "gmid_sweep.sp"
OUT_DIR = Path("build") / "gmid"
RUN_DIR = OUT_DIR / "run"

CORNERS = {
    "typ": {"process": "mos_tt", "vdd": 1.2, "vdd_pa": 1.5, "temp": 27},
    "slow_hot": {"process": "mos_ss", "vdd": 1.08, "vdd_pa": 1.35, "temp": 125},
    "fast_cold": {"process": "mos_ff", "vdd": 1.32, "vdd_pa": 1.65, "temp": -40},
    "slow_cold": {"process": "mos_ss", "vdd": 1.08, "vdd_pa": 1.35, "temp": -40},
}

DEVICES = {
    "sg13_lv_nmos": {"inner": "nsg13_lv_nmos", "length": 0.13, "vgs_stop": 1.2, "supply": "vdd"},
    "sg13_hv_nmos": {"inner": "nsg13_hv_nmos", "length": 0.45, "vgs_stop": 1.5, "supply": "vdd_pa"},
}

WIDTH = 10.0
FINGERS = 2
VGS_START = 0.2
VGS_STEP = 0.01
VDS_TRIODE = 0.05
AC_FREQ = 1e6
GM_ID_TARGETS = (10.0, 5.0)
TIMEOUT = 300
MAX_PARALLEL = 2

# Any of these in the ngspice output fails the run. A failed operating point
# falls back to a transient one without an error, so that note counts too.
LOG_FAILURES = re.compile(
    r"error|warning|fatal|abort|singular|no convergence|not converge|"
    r"timestep too small|transient op|doanalyses|cannot|can't|unknown",
    re.IGNORECASE,
)

SAT_COLUMNS = ["vgs_v", "id_a", "id_per_um_a", "gm_s", "gm_id_per_v", "ft_hz",
               "cgg_per_um_f", "gds_s"]


class RunError(Exception):
    pass


def vds_of(device, corner):
    return round(CORNERS[corner][DEVICES[device]["supply"]] / 2, 4)


def ron_gates(device, corner):
    if device == "sg13_lv_nmos":
        gates = [0.9, 1.0, 1.1, 1.2, CORNERS[corner]["vdd"]]
    else:
        vdd_pa = CORNERS[corner]["vdd_pa"]
        gates = [vdd_pa, vdd_pa - 0.2, vdd_pa - 0.4]
    return sorted({round(gate, 3) for gate in gates})


def sweep_points(start, stop):
    count = int(round((stop - start) / VGS_STEP)) + 1
    return np.round(start + VGS_STEP * np.arange(count), 4)


def write_deck(device, corner, run_dir):
    spec = DEVICES[device]
    gates = ron_gates(device, corner)
    fields = {
        "device": device,
        "inner": spec["inner"],
        "corner": corner,
        "models": NGSPICE_DIR / "models",
        "process": CORNERS[corner]["process"],
        "temp": CORNERS[corner]["temp"],
        "vds": f"{vds_of(device, corner):g}",
        "vds_triode": f"{VDS_TRIODE:g}",
        "width": f"{WIDTH:g}",
        "length": f"{spec['length']:g}",
        "fingers": FINGERS,
        "vgs_start": f"{VGS_START:g}",
        "vgs_stop": f"{spec['vgs_stop']:g}",
        "vgs_step": f"{VGS_STEP:g}",
        "triode_start": f"{gates[0]:g}",
        "triode_stop": f"{gates[-1]:g}",
        "ac_freq": f"{AC_FREQ:g}",
        "vgs_list": " ".join(f"{vgs:.2f}" for vgs in sweep_points(VGS_START, spec["vgs_stop"])),
    }
    (run_dir / "sweep.sp").write_text(TEMPLATE.read_text().format(**fields))
    shutil.copy(NGSPICE_DIR / ".spiceinit", run_dir / ".spiceinit")


def run_ngspice(device, corner):
    run_dir = RUN_DIR / f"{device}_{corner}"
    run_dir.mkdir(parents=True)
    write_deck(device, corner, run_dir)

    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    try:
        result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=run_dir, env=env,
                                capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise RunError(f"{run_dir}: ngspice timed out after {TIMEOUT} s")
    log = result.stdout + result.stderr
    (run_dir / "ngspice.log").write_text(log)

    failures = [line.strip() for line in log.splitlines() if LOG_FAILURES.search(line)]
    if result.returncode != 0:
        first = f" ({failures[0]})" if failures else ""
        raise RunError(f"{run_dir}: ngspice exited with code {result.returncode}{first}")
    if failures:
        raise RunError(f"{run_dir}: ngspice reported: {failures[0]}")
    return run_dir


def load_table(path, columns, rows):
    if not path.is_file():
        raise RunError(f"{path}: missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise RunError(f"{path}: unreadable ({error})")
    if data.shape != (rows, columns):
        raise RunError(f"{path}: expected {rows} x {columns} values, found {data.shape[0]} x {data.shape[1]}")
    if not np.all(np.isfinite(data)):
        raise RunError(f"{path}: non-finite value")
    return data


def load_table_with_header(path, columns, rows):
    if not path.is_file():
        raise RunError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if len(lines) != rows + 1:
        raise RunError(f"{path}: expected {rows} rows, found {len(lines) - 1}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise RunError(f"{path}: unreadable ({error})")
    if data.shape != (rows, columns) or not np.all(np.isfinite(data)):
        raise RunError(f"{path}: malformed or non-finite table")
    return data


def check_scale(path, found, expected):
    if not np.allclose(found, expected, atol=1e-6):
        raise RunError(f"{path}: gate voltages do not match the sweep")


def saturation_table(device, run_dir):
    vgs = sweep_points(VGS_START, DEVICES[device]["vgs_stop"])

    path = run_dir / "saturation.dat"
    sat = load_table_with_header(path, 4, len(vgs))
    check_scale(path, sat[:, 0], vgs)
    drain, gm, gds = sat[:, 1], sat[:, 2], sat[:, 3]

    # columns are frequency, gate voltage and Cgg
    path = run_dir / "gate.dat"
    gate = load_table(path, 3, len(vgs))
    check_scale(path, gate[:, 1], vgs)
    cgg = gate[:, 2]

    if np.any(drain <= 0) or np.any(cgg <= 0):
        raise RunError(f"{run_dir}: drain current or Cgg not positive")
    return np.column_stack([vgs, drain, drain / WIDTH, gm, gm / drain,
                            gm / (2 * math.pi * cgg), cgg / WIDTH, gds])


def ron_rows(device, corner, run_dir):
    gates = ron_gates(device, corner)
    vgs = sweep_points(gates[0], gates[-1])

    path = run_dir / "triode.dat"
    triode = load_table_with_header(path, 2, len(vgs))
    check_scale(path, triode[:, 0], vgs)

    rows = []
    for gate in gates:
        index = int(np.argmin(np.abs(vgs - gate)))
        drain = triode[index, 1]
        if abs(vgs[index] - gate) > 1e-6 or drain <= 0:
            raise RunError(f"{path}: no triode point at VGS = {gate} V")
        rows.append((device, gate, VDS_TRIODE / drain * WIDTH))
    return rows


def at_gm_id(table, target):
    """Interpolate the table where gm/ID first falls to target above its peak."""
    ratio = table[:, SAT_COLUMNS.index("gm_id_per_v")]
    peak = int(np.argmax(ratio))
    below = np.nonzero(ratio[peak:] <= target)[0]
    if len(below) == 0 or below[0] == 0:
        return None
    upper = peak + below[0]
    lower = upper - 1
    fraction = (ratio[lower] - target) / (ratio[lower] - ratio[upper])
    return table[lower] + fraction * (table[upper] - table[lower])


def write_csv(path, header_lines, columns, rows):
    if len(rows) == 0:
        raise RunError(f"{path}: empty table")
    lines = [f"# {line}" for line in header_lines] + [",".join(columns)]
    for row in rows:
        if not finite(value for value in row if not isinstance(value, str)):
            raise RunError(f"{path}: non-finite value")
        lines.append(",".join(value if isinstance(value, str) else f"{value:.6g}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def finite(values):
    return all(math.isfinite(value) for value in values)


def write_tables(run_dirs):
    gm_id_lines = []
    ron_lines = []

    for corner, spec in CORNERS.items():
        ron_table = []
        for device in DEVICES:
            run_dir = run_dirs[(device, corner)]
            table = saturation_table(device, run_dir)
            vds = vds_of(device, corner)
            header = [
                f"{device}, W = {WIDTH:g} um as ng = {FINGERS} fingers of {WIDTH / FINGERS:g} um, "
                f"L = {DEVICES[device]['length']:g} um",
                f"corner {corner} ({spec['process']}, {spec['temp']} C), VDS = {vds:g} V, "
                f"source and bulk at 0 V",
                "gm and gds are PSP operating-point values, ID is the drain terminal current",
                f"Cgg is the total gate capacitance with overlaps, taken as -Im(Ig) / (2 pi f) "
                f"from an ac analysis at {AC_FREQ / 1e6:g} MHz, and fT = gm / (2 pi Cgg)",
            ]
            write_csv(OUT_DIR / f"{device}_{corner}.csv", header, SAT_COLUMNS, table)

            for target in GM_ID_TARGETS:
                point = at_gm_id(table, target)
                if point is None or not finite(point):
                    raise RunError(f"{device} {corner}: gm/ID never falls to {target:g} S/A in the sweep")
                value = dict(zip(SAT_COLUMNS, point))
                gm_id_lines.append(
                    f"{device:<14} {corner:<10} {vds:>5.3f} {target:>6.0f} {value['vgs_v']:>7.3f} "
                    f"{value['id_per_um_a'] * 1e6:>8.2f} {value['ft_hz'] / 1e9:>7.2f} "
                    f"{value['cgg_per_um_f'] * 1e15:>7.3f}"
                )

            rows = ron_rows(device, corner, run_dir)
            if not finite(row[2] for row in rows):
                raise RunError(f"{device} {corner}: non-finite on-resistance")
            ron_table.extend(rows)
            for _, vgs, ron in rows:
                ron_lines.append(f"{device:<14} {corner:<10} {vgs:>6.2f} {ron:>9.1f}")

        write_csv(OUT_DIR / f"ron_{corner}.csv",
                  [f"W = {WIDTH:g} um as ng = {FINGERS} x {WIDTH / FINGERS:g} um, "
                   f"VDS = {VDS_TRIODE * 1e3:g} mV, {spec['process']}, {spec['temp']} C, "
                   f"ron_ohm_um = VDS / ID * W"],
                  ["device", "vgs_v", "ron_ohm_um"], ron_table)

    lengths = ", ".join(f"{device} L = {spec['length']:g} um" for device, spec in DEVICES.items())
    return "\n".join([
        f"gm/ID sizing points, W = {WIDTH:g} um (ng = {FINGERS} x {WIDTH / FINGERS:g} um), {lengths}",
        "VDS is VDD/2 for lv and VDD_PA/2 for hv, and Cgg includes the overlaps",
        "",
        f"{'device':<14} {'corner':<10} {'VDS':>5} {'gm/ID':>6} {'VGS':>7} {'ID/W':>8} {'fT':>7} {'Cgg/W':>7}",
        f"{'':<14} {'':<10} {'V':>5} {'S/A':>6} {'V':>7} {'uA/um':>8} {'GHz':>7} {'fF/um':>7}",
        *gm_id_lines,
        "",
        f"Triode on-resistance at VDS = {VDS_TRIODE * 1e3:g} mV",
        "",
        f"{'device':<14} {'corner':<10} {'VGS':>6} {'Ron*W':>9}",
        f"{'':<14} {'':<10} {'V':>6} {'ohm um':>9}",
        *ron_lines,
        "",
    ])


def main():
    if shutil.which("ngspice") is None:
        sys.exit("gmid: ngspice not found")
    if not (NGSPICE_DIR / ".spiceinit").is_file():
        sys.exit(f"gmid: no .spiceinit under {NGSPICE_DIR}")

    shutil.rmtree(OUT_DIR, ignore_errors=True)
    RUN_DIR.mkdir(parents=True)

    # ngspice runs, two at a time
    jobs = [(device, corner) for corner in CORNERS for device in DEVICES]
    with ThreadPoolExecutor(max_workers=MAX_PARALLEL) as pool:
        futures = {job: pool.submit(run_ngspice, *job) for job in jobs}
    try:
        run_dirs = {job: future.result() for job, future in futures.items()}
    except RunError as error:
        sys.exit(f"gmid: {error}")

    try:
        summary = write_tables(run_dirs)
    except RunError as error:
        sys.exit(f"gmid: {error}")
    (OUT_DIR / "summary.txt").write_text(summary)
    print(summary, end="")


if __name__ == "__main__":
    main()
