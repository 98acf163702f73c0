# ----------------------------------------------------------------------
# test_spur.py  spur measurements and mismatch draws
# ----------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from luazi import spur  # noqa: E402

FREF   = 250e6
PERIOD = 1 / FREF


# ---------------------------------------------------------------- control ripple
def ripple(amplitude, slope=0.0, phase=0.3, cycles=4, points=4001):
    time = np.linspace(0, cycles * PERIOD, points)
    value = 0.34 + slope * time + amplitude * np.sin(2 * math.pi * FREF * time + phase)
    return time, value


def test_ripple_amplitude_known_answer():
    time, value = ripple(100e-6)
    assert spur.ripple_amplitude(time, value, 0, 4 * PERIOD) * 1e3 == pytest.approx(0.1, abs=1e-4)


def test_ripple_ignores_a_settling_ramp():
    time, value = ripple(20e-6, slope=0.5e-3 / 1e-9)
    assert spur.ripple_amplitude(time, value, 0, 4 * PERIOD) * 1e3 == pytest.approx(0.02, abs=4e-4)


def test_ripple_ignores_the_ring_and_second_harmonic():
    time, value = ripple(50e-6, points=40001)
    value = value + 2e-3 * np.sin(2 * math.pi * 24 * FREF * time) + 1e-3 * np.sin(4 * math.pi * FREF * time)
    assert spur.ripple_amplitude(time, value, 0, 4 * PERIOD) * 1e3 == pytest.approx(0.05, abs=5e-4)


def test_ripple_window_inside_run():
    time, value = ripple(100e-6, cycles=6)
    assert spur.ripple_amplitude(time, value, PERIOD, 5 * PERIOD) * 1e3 == pytest.approx(0.1, abs=1e-4)


def test_control_spur_known_answer():
    # 1 mV at 250 MHz through 4 GHz/V: beta = 16e-3, each sideband beta/2
    assert spur.control_spur_dbc(1e-3, 4e9) == pytest.approx(20 * math.log10(8e-3))
    assert spur.control_spur_dbc(2e-3, 4e9) - spur.control_spur_dbc(1e-3, 4e9) == pytest.approx(6.0206, abs=1e-3)


@pytest.mark.parametrize("start, stop", [(0, 3.5 * PERIOD), (0, 0.5 * PERIOD), (-PERIOD, 3 * PERIOD), (0, 5 * PERIOD)])
def test_ripple_window_must_be_whole_periods_inside_the_run(start, stop):
    time, value = ripple(100e-6)
    with pytest.raises(spur.SpurError):
        spur.ripple_amplitude(time, value, start, stop)


def test_ripple_garbled_input_fails():
    time, value = ripple(100e-6)
    with pytest.raises(spur.SpurError):
        spur.ripple_amplitude(time[::-1], value, 0, 4 * PERIOD)
    with pytest.raises(spur.SpurError):
        spur.ripple_amplitude(time, value[:-1], 0, 4 * PERIOD)
    bad = value.copy()
    bad[10] = np.nan
    with pytest.raises(spur.SpurError):
        spur.ripple_amplitude(time, bad, 0, 4 * PERIOD)
    with pytest.raises(spur.SpurError):
        spur.control_spur_dbc(0.0, 4e9)


# ---------------------------------------------------------------- output edges
def edges(deviation, ndiv=24, cycles=4, skew=0.0):
    carrier = 1 / (ndiv * FREF)
    index = np.arange(ndiv * cycles)
    time = 5e-9 + index * carrier + skew
    return time + deviation * np.sin(2 * math.pi * FREF * (time - 5e-9) + 0.7), carrier


def test_edge_spur_known_answer():
    # 40 fs of periodic deviation at 6 GHz is 2 pi 40 fs / 166.7 ps of phase
    times, carrier = edges(40e-15)
    expected = 20 * math.log10(math.pi * 40e-15 / carrier)
    assert spur.edge_spur_dbc(times, 5e-9, 5e-9 + 4 * PERIOD) == pytest.approx(expected, abs=0.05)


def test_edge_spur_factor_of_two():
    small, _ = edges(20e-15)
    large, _ = edges(40e-15)
    window = (5e-9, 5e-9 + 4 * PERIOD)
    assert spur.edge_spur_dbc(large, *window) - spur.edge_spur_dbc(small, *window) == pytest.approx(6.02, abs=0.05)


def test_edge_spur_ignores_a_frequency_offset():
    times, _ = edges(30e-15)
    stretched = 5e-9 + (times - 5e-9) * (1 + 1e-4)
    window = (5e-9, 5e-9 + 4 * PERIOD)
    assert spur.edge_spur_dbc(stretched, *window) == pytest.approx(spur.edge_spur_dbc(times, *window), abs=0.05)


def test_edge_spur_garbled_input_fails():
    times, _ = edges(30e-15)
    with pytest.raises(spur.SpurError):
        spur.edge_spur_dbc(times[::-1], 5e-9, 5e-9 + 4 * PERIOD)
    with pytest.raises(spur.SpurError):
        spur.edge_spur_dbc(times[:5], 5e-9, 5e-9 + 4 * PERIOD)
    with pytest.raises(spur.SpurError):
        spur.edge_spur_dbc(times, 5e-9, 5e-9 + 3.3 * PERIOD)
    with pytest.raises(spur.SpurError):
        spur.edge_spur_dbc(np.delete(times, 30), 5e-9, 5e-9 + 4 * PERIOD)


# ---------------------------------------------------------------- statistics
def test_three_sigma_known_answer():
    # powers 1e-6 and 3e-6: mean 2e-6, sample sigma 1.414e-6
    expected = 10 * math.log10(2e-6 + 3 * math.sqrt(2) * 1e-6)
    assert spur.three_sigma_dbc([-60, 10 * math.log10(3e-6)]) == pytest.approx(expected)
    assert spur.three_sigma_dbc([10 * math.log10(3e-6), -60]) == pytest.approx(expected)


def test_three_sigma_equal_seeds_is_the_spur():
    assert spur.three_sigma_dbc([-70.0] * 10) == pytest.approx(-70.0)


@pytest.mark.parametrize("values", [[], [-60.0], [-60.0, float("nan")]])
def test_three_sigma_needs_finite_seeds(values):
    with pytest.raises(spur.SpurError):
        spur.three_sigma_dbc(values)


# ---------------------------------------------------------------- mismatch draws
NETLIST = """* two blocks
.subckt pump VDD VSS A Y
NM1 Y A VSS VSS nmos_lvt l=20n nfin=4     $ four fins
NM2 Y A VDD VDD pmos_lvt l=20n
+ nfin=16
RDEG A Y 1k
.ends pump
.subckt other A
NM9 A A 0 0 nmos_lvt l=20n nfin=1
.ends other
"""


def test_mismatch_sigma_follows_root_fins():
    text, rows = spur.mismatch_netlist(NETLIST, seed=3, blocks=("pump",))
    draw = np.random.default_rng(3).standard_normal(2)
    assert [(block, name, nfin) for block, name, nfin, _ in rows] == [("pump", "NM1", 4), ("pump", "NM2", 16)]
    assert rows[0][3] == pytest.approx(12e-3 / 2 * draw[0])
    assert rows[1][3] == pytest.approx(12e-3 / 4 * draw[1])
    assert f"nfin=4 delvtrand={rows[0][3]:.6e}  $ four fins" in text
    assert f"+ nfin=16 delvtrand={rows[1][3]:.6e}" in text
    assert "NM9 A A 0 0 nmos_lvt l=20n nfin=1\n" in text


def test_mismatch_seeds_repeat_and_differ():
    _, first = spur.mismatch_netlist(NETLIST, seed=1, blocks=("pump",))
    _, again = spur.mismatch_netlist(NETLIST, seed=1, blocks=("pump",))
    _, other = spur.mismatch_netlist(NETLIST, seed=2, blocks=("pump",))
    assert first == again
    assert [row[3] for row in first] != [row[3] for row in other]


@pytest.mark.parametrize("netlist, blocks", [
    (NETLIST, ("pump", "ring")),
    (NETLIST.replace(" nfin=4", ""), ("pump",)),
    (NETLIST.replace("nfin=4", "nfin=4 delvtrand=1m"), ("pump",)),
    (NETLIST.replace("RDEG A Y 1k", "Xsub A other"), ("pump",)),
])
def test_mismatch_garbled_netlist_fails(netlist, blocks):
    with pytest.raises(spur.SpurError):
        spur.mismatch_netlist(netlist, seed=1, blocks=blocks)
