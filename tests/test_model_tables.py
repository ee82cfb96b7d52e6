"""Tests of the model bench's readers of its ngspice tables."""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).parent.parent / "bench" / "model.py"
F0 = 2.4e9


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def emf_per_side(pin_dbm):
    return math.sqrt(8 * 100 * 1e-3 * 10 ** (pin_dbm / 10)) / 2


def write_block(path, levels, ends, drain_phase, step=1e-12):
    """A block table: two drive levels, drains of 1 V at a known phase, fixed supply currents."""
    time = np.arange(0.0, ends[-1] + step / 2, step)
    amplitude = np.where(time <= ends[0], emf_per_side(levels[0]), emf_per_side(levels[1]))
    carrier = np.sin(2 * np.pi * F0 * time)
    drain = 1.5 + np.sin(2 * np.pi * F0 * time + drain_phase)
    names = ["time", "v(sp)", "v(sn)", "i(vvdd)", "i(vvdd_pa)",
             "v(xdut.dpa)", "v(xdut.dna)", "v(xdut.dpb)", "v(xdut.dnb)"]
    columns = [time, amplitude * carrier, -amplitude * carrier, np.full(time.size, -0.01),
               np.full(time.size, -0.1), drain, 3.0 - drain, drain, 3.0 - drain]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_block_table_known_signal(tmp_path):
    bench = load_bench()
    path = tmp_path / "block.txt"
    ends = [2e-9, 4e-9]
    write_block(path, [-10.0, 5.0], ends, 0.3)

    pin, v_in, v_drain, p_dc = bench.read_block(path, ends, 1.2, 1.5)

    assert pin == pytest.approx([-10.0, 5.0], abs=0.01)
    assert np.abs(v_in) == pytest.approx([2 * emf_per_side(-10.0), 2 * emf_per_side(5.0)], rel=1e-3)
    assert np.abs(v_drain) == pytest.approx(np.ones((2, 4)), rel=1e-3)
    # sin(wt + 0.3) against sin(wt) at the source: the drains lead by 0.3 rad, the N drains are opposite
    lead = np.angle(v_drain / v_in[:, None])
    assert lead[:, 0] == pytest.approx([0.3, 0.3], abs=1e-3)
    assert abs(lead[0, 1]) == pytest.approx(math.pi - 0.3, abs=1e-3)
    assert p_dc == pytest.approx([1.2 * 0.01 + 1.5 * 0.1] * 2, rel=1e-6)


def test_block_table_missing_or_garbled_fails(tmp_path):
    bench = load_bench()
    ends = [2e-9, 4e-9]
    with pytest.raises(ValueError, match="cannot read"):
        bench.read_block(tmp_path / "absent.txt", ends, 1.2, 1.5)

    path = tmp_path / "block.txt"
    write_block(path, [-10.0, 5.0], ends, 0.0)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace(lines[100].split()[3], "nan?")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="not a number"):
        bench.read_block(path, ends, 1.2, 1.5)


def test_block_table_too_short_fails(tmp_path):
    bench = load_bench()
    path = tmp_path / "block.txt"
    write_block(path, [-10.0, 5.0], [2e-9, 3e-9], 0.0)
    with pytest.raises(ValueError, match="before the last level"):
        bench.read_block(path, [2e-9, 4e-9], 1.2, 1.5)


def test_network_tables_missing_fails(tmp_path):
    bench = load_bench()
    with pytest.raises(ValueError, match="cannot read"):
        bench.read_network(tmp_path)
