"""The wrdata reader and the command line."""

from pathlib import Path

import numpy as np
import pytest

from prefilter import read_wrdata
from prefilter.__main__ import main

CASES = Path(__file__).parent / "cases"
FC_RC = 70e6


def test_reads_ngspice_complex_ac():
    table = read_wrdata(CASES / "rc_ac.txt", 3)
    response = table[:, 1] + 1j * table[:, 2]
    expected = 1.0 / (1.0 + 1j * table[:, 0] / FC_RC)
    assert response == pytest.approx(expected, rel=1e-6)


def test_reads_ngspice_two_vectors():
    table = read_wrdata(CASES / "rc_step.txt", 4)
    assert np.array_equal(table[:, 0], table[:, 2])
    assert table[-1, 1] == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("name, columns", [
    ("missing.txt", 2), ("empty.txt", 2), ("nan.txt", 2), ("descending.txt", 2),
    ("ragged.txt", 2), ("garbled.txt", 2), ("rc_ac.txt", 2), ("rc_step.txt", 3),
])
def test_rejects(name, columns):
    with pytest.raises(ValueError):
        read_wrdata(CASES / name, columns)


def test_cli_ac(capsys):
    assert main(["ac", str(CASES / "rc_ac.txt")]) == 0
    values = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(values["fc_mhz"]) == pytest.approx(70.0, rel=2e-3)
    assert float(values["gain_db"]) == pytest.approx(0.0, abs=1e-3)


def test_cli_fails_on_garbled_file(capsys):
    assert main(["noise", str(CASES / "garbled.txt")]) == 1
    assert capsys.readouterr().out == ""
