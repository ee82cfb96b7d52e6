"""Tests of the ngspice batch runner on two small decks."""

import pytest

from measure.ngspice import run_deck

DIVIDER = """* divider
V1 in 0 1
R1 in out 1k
R2 out 0 3k
.control
op
print v(out)
.endc
.end
"""


def test_run_keeps_deck_and_log(tmp_path):
    run_deck(tmp_path / "run", "divider", DIVIDER, 60)

    log = (tmp_path / "run" / "divider.log").read_text()
    assert "v(out) = 7.500000e-01" in log
    assert (tmp_path / "run" / ".spiceinit").is_file()


def test_error_in_deck_fails(tmp_path):
    broken = DIVIDER.replace("R2 out 0 3k", "R2 out 0 3k\nXbad out 0 no_such_subcircuit")
    with pytest.raises(RuntimeError, match="ngspice failed"):
        run_deck(tmp_path, "broken", broken, 60)
