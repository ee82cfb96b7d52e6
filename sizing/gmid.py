#!/usr/bin/env python3
"""gm/ID, fT, on-resistance and capacitance tables of the PA's lv and hv nMOS devices."""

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
STACK_TEMPLATE = Path(__file__).resolve().parent / "qmid_sweep.sp"
CASCODE_TEMPLATE = Path(__file__).resolve().parent / "cdrain_sweep.sp"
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

# large-signal triode grid
LARGE_TRIODE = {
    "sg13_lv_nmos": {"vgs": (0.9, 1.0, 1.1, 1.2), "vds": (0.05, 0.10, 0.15)},
    "sg13_hv_nmos": {"vgs": (1.10, 1.15, 1.20, 1.25, 1.30), "vds": (0.15, 0.20, 0.25, 0.30)},
}

# cascode stack of the middle-node charge sweep
STACK = "stack"
STACK_LV_WIDTH = 600.0
STACK_LV_FINGER = 5.0
STACK_HV_WIDTHS = (1000.0, 2000.0, 3000.0, 4000.0)
STACK_HV_FINGER = 10.0
HV_OUTER_DIFFUSION = 0.34
HV_INNER_DIFFUSION = 0.38
CUTOFF_PER_UM = 0.1e-6
STACK_DC_STEP = 0.005
STACK_AC_STEP = 0.025
PA_FREQ = 2.4e9

# drain capacitance of one side of the drawn cascode, as in circuit/pa_cell.spice
CASCODE = "cascode"
CASCODE_HV_UNITS = 30
CASCODE_HV_WIDTH = 100.0
CASCODE_HV_FINGERS = 10
DRAIN_VOLTAGES = (1.5, 1.75, 2.0, 2.25, 2.5, 2.75, 3.0)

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


def device_deck(device, corner):
    spec = DEVICES[device]
    gates = ron_gates(device, corner)
    large = LARGE_TRIODE[device]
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
        "large_gates": " ".join(f"{vgs:.2f}" for vgs in large["vgs"]),
        "large_vds_start": f"{large['vds'][0]:g}",
        "large_vds_stop": f"{large['vds'][-1]:g}",
        "large_vds_step": f"{large['vds'][1] - large['vds'][0]:.4g}",
    }
    return TEMPLATE.read_text().format(**fields)


def hv_finger_geometry(fingers):
    """Source and drain junctions of one finger of an even-ng hv device, as the kit's wrapper counts them."""
    width = STACK_HV_FINGER
    outer = HV_OUTER_DIFFUSION
    inner = HV_INNER_DIFFUSION
    shared = max(fingers - 2, 0) / 2
    return {
        "as": width * (2 * outer + shared * inner) / fingers * 1e-12,
        "ad": width * inner / 2 * 1e-12,
        "ps": 2 * (width * (2 + shared) + 2 * outer + shared * inner) / fingers * 1e-6,
        "pd": (width + inner) * 1e-6,
    }


def stack_voltages(corner):
    count = int(math.floor(CORNERS[corner]["vdd_pa"] / STACK_AC_STEP + 1e-9)) + 1
    return np.round(STACK_AC_STEP * np.arange(count), 4)


def stack_deck(corner):
    spec = CORNERS[corner]
    stacks = []
    currents = []
    capacitances = []
    lv_length = DEVICES["sg13_lv_nmos"]["length"]
    hv_length = DEVICES["sg13_hv_nmos"]["length"]
    lv_fingers = int(round(STACK_LV_WIDTH / STACK_LV_FINGER))
    for index, hv_width in enumerate(STACK_HV_WIDTHS, start=1):
        fingers = int(round(hv_width / STACK_HV_FINGER))
        if fingers % 2 or not math.isclose(fingers * STACK_HV_FINGER, hv_width):
            raise RunError(f"hv width {hv_width:g} um is not an even number of {STACK_HV_FINGER:g} um fingers")

        # We draw the hv device as m single fingers with the junctions of the ng layout. Drawn
        # with ng, the kit's hv model keeps a 35 ohm gate resistance and a bulk resistance that
        # grows with ng, and the 1 MHz capacitance of a conducting source comes out negative.
        geometry = " ".join(f"{name}={value:.6g}" for name, value in hv_finger_geometry(fingers).items())
        stacks += [
            f"* hv {hv_width:g} um",
            f"vsense{index} m{index} mid 0",
            f"xlv{index} m{index} cs 0 0 sg13_lv_nmos w={STACK_LV_WIDTH:g}u l={lv_length:g}u ng={lv_fingers}",
            f"xhv{index} d{index} cg m{index} 0 sg13_hv_nmos w={STACK_HV_FINGER:g}u l={hv_length:g}u ng=1 "
            f"m={fingers} {geometry}",
            f"vdrain{index} d{index} 0 {spec['vdd_pa']:g}",
        ]
        currents.append(f"let ihv{index} = -i(vdrain{index})")
        capacitances.append(f"  let cmid{index} = -imag(i(vsense{index}))/(2*pi*{AC_FREQ:g})")

    count = len(STACK_HV_WIDTHS)
    fields = {
        "corner": corner,
        "models": NGSPICE_DIR / "models",
        "process": spec["process"],
        "temp": spec["temp"],
        "vdd_pa": f"{spec['vdd_pa']:g}",
        "stacks": "\n".join(stacks),
        "saves": " ".join(f"i(vdrain{index}) i(vsense{index})" for index in range(1, count + 1)),
        "dc_step": f"{STACK_DC_STEP:g}",
        "current_lets": "\n".join(currents),
        "current_vectors": " ".join(f"ihv{index}" for index in range(1, count + 1)),
        "ac_freq": f"{AC_FREQ:g}",
        "vmid_list": " ".join(f"{voltage:.3f}" for voltage in stack_voltages(corner)),
        "capacitance_lets": "\n".join(capacitances),
        "capacitance_vectors": " ".join(f"cmid{index}" for index in range(1, count + 1)),
    }
    return STACK_TEMPLATE.read_text().format(**fields)


def cascode_deck(corner):
    spec = CORNERS[corner]
    fields = {
        "corner": corner,
        "models": NGSPICE_DIR / "models",
        "process": spec["process"],
        "temp": spec["temp"],
        "vdd_pa": f"{spec['vdd_pa']:g}",
        "hv_width": f"{CASCODE_HV_WIDTH:g}",
        "hv_length": f"{DEVICES['sg13_hv_nmos']['length']:g}",
        "hv_fingers": CASCODE_HV_FINGERS,
        "hv_units": CASCODE_HV_UNITS,
        "lv_finger": f"{STACK_LV_FINGER:g}",
        "lv_length": f"{DEVICES['sg13_lv_nmos']['length']:g}",
        "lv_fingers": int(round(STACK_LV_WIDTH / STACK_LV_FINGER)),
        "vdrain_start": f"{DRAIN_VOLTAGES[0]:g}",
        "vdrain_list": " ".join(f"{voltage:.3f}" for voltage in DRAIN_VOLTAGES),
        "ac_freq": f"{PA_FREQ:g}",
    }
    return CASCODE_TEMPLATE.read_text().format(**fields)


def run_ngspice(name, deck):
    run_dir = RUN_DIR / name
    run_dir.mkdir(parents=True)
    (run_dir / "sweep.sp").write_text(deck)
    shutil.copy(NGSPICE_DIR / ".spiceinit", run_dir / ".spiceinit")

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


def large_triode_rows(device, run_dir):
    grid = LARGE_TRIODE[device]
    gates = np.repeat(grid["vgs"], len(grid["vds"]))
    drains = np.tile(grid["vds"], len(grid["vgs"]))

    # columns are VDS, VGS and ID
    path = run_dir / "triode_large.dat"
    triode = load_table(path, 3, len(gates))
    if not (np.allclose(triode[:, 0], drains, atol=1e-6) and np.allclose(triode[:, 1], gates, atol=1e-6)):
        raise RunError(f"{path}: bias points do not match the sweep")
    if np.any(triode[:, 2] <= 0):
        raise RunError(f"{path}: drain current not positive")
    return drains / triode[:, 2] * WIDTH


def cutoff_voltage(voltage, current, limit):
    """Interpolate, on a log scale, where the current first falls to limit."""
    below = np.nonzero(current <= limit)[0]
    if len(below) == 0 or below[0] == 0:
        return None
    upper = below[0]
    lower = upper - 1
    if current[upper] <= 0:
        return voltage[upper]
    fraction = math.log(current[lower] / limit) / math.log(current[lower] / current[upper])
    return voltage[lower] + fraction * (voltage[upper] - voltage[lower])


def integrate(voltage, capacitance, stop):
    points = np.append(voltage[voltage < stop], stop)
    values = np.interp(points, voltage, capacitance)
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2))


def stack_rows(corner, run_dir):
    vdd_pa = CORNERS[corner]["vdd_pa"]
    count = len(STACK_HV_WIDTHS)

    voltage = np.round(STACK_DC_STEP * np.arange(int(round(vdd_pa / STACK_DC_STEP)) + 1), 4)
    path = run_dir / "current.dat"
    current = load_table(path, count + 1, len(voltage))
    check_scale(path, current[:, 0], voltage)

    # columns are frequency, middle-node voltage and one capacitance per width
    ac_voltage = stack_voltages(corner)
    path = run_dir / "capacitance.dat"
    capacitance = load_table(path, count + 2, len(ac_voltage))
    if not np.allclose(capacitance[:, 1], ac_voltage, atol=1e-6):
        raise RunError(f"{path}: middle-node voltages do not match the sweep")

    rows = []
    for index, hv_width in enumerate(STACK_HV_WIDTHS):
        v_high = cutoff_voltage(voltage, current[:, index + 1], CUTOFF_PER_UM * hv_width)
        if v_high is None:
            raise RunError(f"{run_dir}: hv current of the {hv_width:g} um stack never falls to "
                           f"{CUTOFF_PER_UM * 1e6:g} uA/um below {vdd_pa:g} V")
        if v_high > ac_voltage[-1]:
            raise RunError(f"{run_dir}: V_high {v_high:.3f} V is above the capacitance sweep")
        c_mid = capacitance[:, index + 2]
        if np.any(c_mid <= 0):
            raise RunError(f"{path}: middle-node capacitance not positive for the {hv_width:g} um stack")
        q_mid = integrate(ac_voltage, c_mid, v_high)
        rows.append((hv_width, v_high, q_mid * 1e12, q_mid * PA_FREQ * vdd_pa * 1e3))
    return rows


def drain_rows(run_dir):
    # columns are frequency, drain voltage and capacitance
    path = run_dir / "capacitance.dat"
    table = load_table(path, 3, len(DRAIN_VOLTAGES))
    if not np.allclose(table[:, 1], DRAIN_VOLTAGES, atol=1e-6):
        raise RunError(f"{path}: drain voltages do not match the sweep")
    if np.any(table[:, 2] <= 0):
        raise RunError(f"{path}: drain capacitance not positive")
    return [(voltage, capacitance) for voltage, capacitance in zip(DRAIN_VOLTAGES, table[:, 2])]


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
    large_tables = {device: [] for device in DEVICES}
    stack_lines = []
    drain_lines = []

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

        # large-signal triode
        large_table = []
        for device in DEVICES:
            grid = LARGE_TRIODE[device]
            ron = large_triode_rows(device, run_dirs[(device, corner)]).reshape(len(grid["vgs"]), -1)
            for gate, values in zip(grid["vgs"], ron):
                large_table.extend((device, gate, drain, value) for drain, value in zip(grid["vds"], values))
                large_tables[device].append(
                    f"{corner:<10} {gate:>5.2f} " + " ".join(f"{value:>7.0f}" for value in values))
        write_csv(OUT_DIR / f"ron_large_{corner}.csv",
                  [f"W = {WIDTH:g} um as ng = {FINGERS} x {WIDTH / FINGERS:g} um, "
                   f"{spec['process']}, {spec['temp']} C, source and bulk at 0 V, "
                   f"ron_ohm_um = VDS / ID * W"],
                  ["device", "vgs_v", "vds_v", "ron_ohm_um"], large_table)

        # middle-node charge
        rows = stack_rows(corner, run_dirs[(STACK, corner)])
        write_csv(OUT_DIR / f"qmid_{corner}.csv",
                  [f"lv {STACK_LV_WIDTH:g} um ({STACK_LV_WIDTH / STACK_LV_FINGER:g} x {STACK_LV_FINGER:g} um) "
                   f"off under hv drawn as m x {STACK_HV_FINGER:g} um single fingers, hv gate and drain at "
                   f"VDD_PA = {spec['vdd_pa']:g} V, {spec['process']}, {spec['temp']} C",
                   f"V_high is where the hv current falls to {CUTOFF_PER_UM * 1e6:g} uA/um, "
                   f"Q_mid is C_mid integrated from 0 V to V_high, "
                   f"loss is Q_mid * {PA_FREQ / 1e9:g} GHz * VDD_PA per side"],
                  ["hv_width_um", "v_high_v", "q_mid_pc", "loss_mw"], rows)
        for hv_width, v_high, q_mid, loss in rows:
            stack_lines.append(f"{corner:<10} {spec['vdd_pa']:>6.2f} {hv_width:>6.0f} {v_high:>7.3f} "
                               f"{q_mid:>7.3f} {loss:>6.1f}")

        # cascode drain capacitance
        rows = drain_rows(run_dirs[(CASCODE, corner)])
        write_csv(OUT_DIR / f"cdrain_{corner}.csv",
                  [f"one side of pa_cell: hv {CASCODE_HV_UNITS} units of {CASCODE_HV_WIDTH:g} um (ng = "
                   f"{CASCODE_HV_FINGERS}, L = {DEVICES['sg13_hv_nmos']['length']:g} um) with its gate at "
                   f"VDD_PA = {spec['vdd_pa']:g} V, over lv {STACK_LV_WIDTH:g} um "
                   f"({STACK_LV_WIDTH / STACK_LV_FINGER:g} single fingers of {STACK_LV_FINGER:g} um) off, "
                   f"{spec['process']}, {spec['temp']} C",
                   f"cdrain is -Im(Id) / (2 pi f) from an ac analysis at {PA_FREQ / 1e9:g} GHz, "
                   f"the devices alone, without the cell's wiring"],
                  ["vdrain_v", "cdrain_f"], rows)
        drain_lines.append(f"{corner:<10} {spec['vdd_pa']:>6.2f} "
                           + " ".join(f"{capacitance * 1e12:>6.3f}" for _, capacitance in rows))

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
        "Large-signal triode Ron*W in ohm um, with the source and bulk at 0 V",
        *large_sections(large_tables),
        "Middle-node charge per cycle, lv off under the hv device with its gate and drain at VDD_PA",
        f"lv {STACK_LV_WIDTH:g} um ({STACK_LV_WIDTH / STACK_LV_FINGER:g} x {STACK_LV_FINGER:g} um), "
        f"hv as m x {STACK_HV_FINGER:g} um fingers, loss = Q_mid * {PA_FREQ / 1e9:g} GHz * VDD_PA per side",
        "",
        f"{'corner':<10} {'VDD_PA':>6} {'hv W':>6} {'V_high':>7} {'Q_mid':>7} {'loss':>6}",
        f"{'':<10} {'V':>6} {'um':>6} {'V':>7} {'pC':>7} {'mW':>6}",
        *stack_lines,
        "",
        f"Drain capacitance in pF of one side of a cell, hv {CASCODE_HV_UNITS} units of "
        f"{CASCODE_HV_WIDTH:g} um with its gate at VDD_PA over the lv device off,",
        f"at {PA_FREQ / 1e9:g} GHz, one column per drain voltage in V",
        "",
        f"{'corner':<10} {'VDD_PA':>6} " + " ".join(f"{voltage:>6.2f}" for voltage in DRAIN_VOLTAGES),
        *drain_lines,
        "",
    ])


def large_sections(tables):
    lines = []
    for device, rows in tables.items():
        drains = LARGE_TRIODE[device]["vds"]
        lines += [
            "",
            f"{device}, W = {WIDTH:g} um (ng = {FINGERS} x {WIDTH / FINGERS:g} um), "
            f"L = {DEVICES[device]['length']:g} um, one column per VDS",
            "",
            f"{'corner':<10} {'VGS':>5} " + " ".join(f"{drain:>7.2f}" for drain in drains),
            *rows,
        ]
    return lines + [""]


def main():
    if shutil.which("ngspice") is None:
        sys.exit("gmid: ngspice not found")
    if not (NGSPICE_DIR / ".spiceinit").is_file():
        sys.exit(f"gmid: no .spiceinit under {NGSPICE_DIR}")

    shutil.rmtree(OUT_DIR, ignore_errors=True)
    RUN_DIR.mkdir(parents=True)

    try:
        decks = {}
        for corner in CORNERS:
            for device in DEVICES:
                decks[(device, corner)] = device_deck(device, corner)
            decks[(STACK, corner)] = stack_deck(corner)
            decks[(CASCODE, corner)] = cascode_deck(corner)
    except RunError as error:
        sys.exit(f"gmid: {error}")

    # ngspice runs, two at a time
    with ThreadPoolExecutor(max_workers=MAX_PARALLEL) as pool:
        futures = {job: pool.submit(run_ngspice, f"{job[0]}_{job[1]}", deck)
                   for job, deck in decks.items()}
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
