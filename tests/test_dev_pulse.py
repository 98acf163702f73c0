# ----------------------------------------------------------------------
# test_dev_pulse.py  known answers of the slope and pulse deck's figures
# ----------------------------------------------------------------------

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

spec = importlib.util.spec_from_file_location("dev_pulse", ROOT / "benches" / "dev_pulse.py")
dev_pulse = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dev_pulse)

VDD = 0.7


# ---------------------------------------------------------------- loop bandwidth
# The first landed loop's presets (S from the settled offsets, gm 4.16 uS at
# TRIM 1 scaled by code and 1/R, Kv at 6.0 GHz) give 11.1, 7.3 and 17.7 MHz
# at N = 24 by the design review's own calculation.
@pytest.mark.parametrize("slope, trim, kv, rscale, cscale, expected", [
    (15.0e9, 1, 4.63e9, 1.0, 1.0, 11.1),
    (10.8e9, 2, 4.03e9, 1.2, 1.1, 7.3),
    (21.9e9, 2, 4.21e9, 0.8, 0.9, 17.7),
])
def test_bandwidth_of_first_loop(slope, trim, kv, rscale, cscale, expected):
    gm = 4.16e-6 / 9 * (8 + trim) / rscale
    parameters = (slope, gm, 1.959e-9, 2e3 * rscale, 100e-12 * cscale, 2e-12 * cscale, kv / 6.0e9)
    bandwidth, peaking = dev_pulse.closed_loop(parameters)
    assert bandwidth / 1e6 == pytest.approx(expected, abs=0.1)
    assert 0.5 < peaking < 1.0


def test_bandwidth_rises_with_gain():
    base = (9e9, 13e-6, 1.35e-9, 2e3, 100e-12, 2e-12, 0.55)
    doubled = (18e9,) + base[1:]
    assert dev_pulse.closed_loop(doubled)[0] > 1.6 * dev_pulse.closed_loop(base)[0]


# ---------------------------------------------------------------- pump gm
def test_transconductance_known_answer():
    vs = np.linspace(0.15, 0.55, 201)
    current = -2e-6 * np.tanh((vs - 0.34) / 0.1)          # 20 uS at the zero
    gm, zero = dev_pulse.transconductance(vs, current)
    assert gm == pytest.approx(20e-6, rel=0.01)
    assert zero == pytest.approx(0.34, abs=1e-4)


def test_transconductance_wrong_sign_fails():
    vs = np.linspace(0.15, 0.55, 201)
    with pytest.raises(dev_pulse.PulseError):
        dev_pulse.transconductance(vs, 2e-6 * np.tanh((vs - 0.34) / 0.1))


# ---------------------------------------------------------------- slope and pulse
def synthetic(width=1.35e-9, slope=9e9, level=0.34):
    """Two reference periods of SCK, PULSE, timer nodes and a 6 GHz ramp on VS."""
    period = 4e-9
    time = np.arange(0, dev_pulse.DELAY + 3 * period, 0.5e-12)
    phase = (time - dev_pulse.DELAY) % period
    sck = np.where(phase < 2e-9, VDD, 0.0)
    pulse = np.where((phase > 2.05e-9) & (phase < 2.05e-9 + width), VDD, 0.0)
    nx = np.where(phase >= 2e-9, 0.0, VDD)
    tq = np.where((phase > 2.0e-9) & (phase < 2.03e-9 + width), VDD, 0.0)
    tq = np.where(phase < 2.0e-9, VDD, tq)
    ramp = level + slope * (((time % (1 / 6e9)) - 0.5 / 6e9))
    vs = np.clip(ramp, 0, VDD)
    osc = np.where((time % (1 / 6e9)) < 0.5 / 6e9, 0.0, VDD)
    data = {"v(xpll.osc_s)": osc, "v(xpll.vs)": vs, "v(xpll.sck)": sck, "v(xpll.pulse)": pulse,
            "v(xpll.xpump.vref)": np.full_like(time, level), "v(xpll.xrefbuf.nx)": nx,
            "v(xpll.xrefbuf.tq)": tq, "v(xpll.xrefbuf.tr)": np.full_like(time, 0.36),
            "v(xpll.xrefbuf.tn)": VDD - tq}
    # smooth the square edges so that crossings interpolate
    kernel = np.ones(8) / 8
    for name in ("v(xpll.sck)", "v(xpll.pulse)", "v(xpll.xrefbuf.nx)", "v(xpll.xrefbuf.tq)",
                 "v(xpll.xrefbuf.tn)", "v(xpll.osc_s)"):
        data[name] = np.convolve(data[name], kernel, mode="same")
    return time, data


def test_pulse_figures_known_answer():
    time, data = synthetic()
    figures = dev_pulse.pulse_figures(time, data, VDD, 0.34)
    assert figures["pulse_ps"] == pytest.approx(1350, abs=2)
    assert figures["slope_mv_per_ps"] == pytest.approx(9.0, rel=0.02)
    assert figures["start_after_sck_ps"] == pytest.approx(50, abs=3)
    assert figures["ring_ghz"] == pytest.approx(6.0, rel=0.01)


def test_pulse_figures_follow_width_and_slope():
    time, data = synthetic(width=0.7e-9, slope=18e9)
    figures = dev_pulse.pulse_figures(time, data, VDD, 0.34)
    assert figures["pulse_ps"] == pytest.approx(700, abs=2)
    assert figures["slope_mv_per_ps"] == pytest.approx(18.0, rel=0.02)


def test_pulse_missing_fails():
    time, data = synthetic()
    data["v(xpll.pulse)"] = np.zeros_like(time)
    with pytest.raises(dev_pulse.PulseError):
        dev_pulse.pulse_figures(time, data, VDD, 0.34)


# ---------------------------------------------------------------- files
def test_kit_netlist_drops_project_blocks(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt refbuf VDD VSS\nNX a b c d nmos_rvt\n.ends refbuf\n"
                     ".subckt INVx1_ASAP7_75t_R VSS VDD A Y\nNM1 Y A VSS VSS nmos_rvt\n.ends\n")
    out = tmp_path / "out"
    out.mkdir()
    text = dev_pulse.kit_netlist(cells, out).read_text()
    assert ".subckt refbuf" not in text
    assert ".subckt INVx1_ASAP7_75t_R" in text
    assert f'{ROOT}/circuits/refbuf.sp' in text


def test_tuning_table_garbled_fails(tmp_path):
    path = tmp_path / "tuning.csv"
    path.write_text("band,vctrl,f_ghz,prescaler_ok\n0,0.150,2.9,1\n0,0.325,3.1,1\n")
    with pytest.raises(dev_pulse.PulseError):
        dev_pulse.read_tuning(path)
