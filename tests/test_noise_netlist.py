"""Noise shares by block and the npn13G2 list of a netlist."""

from pathlib import Path

import pytest

from prefilter.netlist import subcircuits, transistors
from prefilter.noise import block_noise, read_totals

CASES = Path(__file__).parent / "cases"
BLOCKS = ["xsplitter", "xexpander"]


@pytest.mark.parametrize("name", ["noise_totals.txt", "noise_reversed.txt"])
def test_block_noise_sums_sources_not_device_totals(name):
    shares = block_noise(read_totals(CASES / name), BLOCKS)
    assert shares["xsplitter"] == pytest.approx(5.0e-6)
    assert shares["xexpander"] == pytest.approx(2.0e-6)
    assert shares["other"] == pytest.approx(1.0e-6)


def test_block_noise_keeps_sources_of_one_name():
    totals = [("n.xexpander.xm1.nsg13_hv_nmos_flicker", 3.0e-6),
              ("n.xexpander.xm1.nsg13_hv_nmos_flicker", 4.0e-6)]
    assert block_noise(totals, BLOCKS)["xexpander"] == pytest.approx(5.0e-6)


@pytest.mark.parametrize("name", ["noise_garbled.txt", "missing.txt", "empty.txt", "rc_ac.txt"])
def test_read_totals_refuses_bad_input(name):
    with pytest.raises(ValueError):
        read_totals(CASES / name)


def test_transistors_maps_nodes_through_levels():
    library = subcircuits([CASES / "nested.spice"])
    found = transistors(library, "top", "xdut.", ["a", "b", "0"])
    assert found == [
        ("xdut.xqtop", "b", "0"),
        ("xdut.xpair.xq1", "b", "a"),
        ("xdut.xpair.xq2", "xdut.inner", "a"),
    ]


def test_transistors_refuses_wrong_port_count():
    library = subcircuits([CASES / "nested.spice"])
    with pytest.raises(ValueError):
        transistors(library, "top", "xdut.", ["a", "b"])
    with pytest.raises(ValueError):
        transistors(library, "nocell", "xdut.", [])
