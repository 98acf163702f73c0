# ----------------------------------------------------------------------
# test_loop_ndiv.py  the loop bench's division ratio and start
# ----------------------------------------------------------------------

import pytest

from luazi import loop, presets


@pytest.fixture
def restore_ndiv():
    yield
    loop.use_ndiv(24)


class TableSweep:
    """Every band at VM already measured, 250 MHz apart from 4.0 GHz."""

    def __init__(self):
        self.results = {(band, presets.VM): (4.0e9 + 0.25e9 * band, None) for band in range(16)}

    def frequency(self, band, vctrl, bounds=None):
        raise AssertionError("the band search should read the measured table")


@pytest.mark.parametrize("ndiv, band", [(20, 4), (24, 8), (28, 12)])
def test_band_search_aims_at_n(restore_ndiv, ndiv, band):
    loop.use_ndiv(ndiv)
    assert loop.NDIV == ndiv
    assert loop.TARGET_HZ == pytest.approx(ndiv * 250e6)
    assert presets.band_search(TableSweep()) == band


@pytest.mark.parametrize("ndiv", [19, 29, 24.0, True, "24", None])
def test_illegal_n_is_refused_and_keeps_the_old_one(restore_ndiv, ndiv):
    loop.use_ndiv(28)
    with pytest.raises(ValueError):
        loop.use_ndiv(ndiv)
    assert loop.NDIV == 28 and loop.TARGET_HZ == pytest.approx(7.0e9)


def test_deck_starts_given_nodes_at_their_values():
    preset = loop.Preset(band=10, trim=7, vctrl=0.3)
    text = loop.deck("h.sp", "c.sp", preset, ssen=1, cen=1, stop=1e-8, ring_kick={"tap1": 0.0}, out="x.dat",
                     initial={"vref": 0.3475})
    start = [line for line in text.splitlines() if line.startswith(".ic ")]
    assert start == [".ic v(xpll.c1top)=0.300000 v(xpll.vctrl)=0.300000 v(xpll.xring.tap1)=0.0 "
                     "v(xpll.vref)=0.347500"]
    plain = loop.deck("h.sp", "c.sp", preset, ssen=1, cen=1, stop=1e-8, ring_kick={"tap1": 0.0}, out="x.dat")
    assert "vref" not in plain
