# ----------------------------------------------------------------------------
# test_decks.py     ngspice runs of the model bench, with a stand-in ngspice
# ----------------------------------------------------------------------------

import os
import stat

import pytest

from quoin import decks
from quoin.data import MeasureError

# A stand-in for ngspice: it fails with a too-small timestep unless the
# deck asks for Gear integration, or always when told to.
FAKE = """#!/bin/sh
if grep -q always_fail "$2" || ! grep -q "method=gear" "$2"; then
    echo "doAnalyses: TRAN:  Timestep too small; time = 5e-08"
    echo "tran simulation(s) aborted"
    exit 1
fi
echo "ok"
"""

DECK = "* test deck\n.control\ntran 1n 1u\n.endc\n.end\n"


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(FAKE)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return tmp_path


def test_a_too_small_timestep_is_run_again_with_gear(fake_ngspice, capsys):
    log = decks.run(fake_ngspice / "step.sp", DECK)
    assert "ok" in log
    assert ".options method=gear\n.control" in (fake_ngspice / "step.sp").read_text()
    assert "Gear" in capsys.readouterr().err


def test_a_second_failure_raises(fake_ngspice):
    with pytest.raises(MeasureError, match="Timestep too small"):
        decks.run(fake_ngspice / "step.sp", "* always_fail\n" + DECK)
