import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import osc
import pump
from leyrelock import measure

# three bands at -0.3, 0 and +0.3 V, in GHz
BANDS = [[2.0, 2.3, 2.6], [2.4, 2.8, 3.2], [3.0, 3.6, 4.2]]


def test_summary_of_overlapping_bands():
    figures = osc.summarize(BANDS)
    assert figures["cover_low_ghz"] == pytest.approx(2.0)
    assert figures["cover_high_ghz"] == pytest.approx(4.2)
    # 0.2 over the 0.6 GHz band, and 0.2 over the 0.8 GHz band
    assert figures["overlap_pct"] == pytest.approx(25.0)
    assert figures["kvco_min_ghz_v"] == pytest.approx(1.0)
    assert figures["kvco_max_ghz_v"] == pytest.approx(2.0)
    assert figures["band_step_max_mhz"] == pytest.approx(800.0)
    assert figures["bands_in_use"] == 3


def test_smallest_overlap_in_either_order():
    # narrow overlap between the first two bands this time
    table = [[2.0, 2.3, 2.6], [2.55, 2.9, 3.25], [3.0, 3.6, 4.2]]
    assert osc.summarize(table)["overlap_pct"] == pytest.approx(100 * 0.05 / 0.6)
    assert osc.summarize(BANDS)["overlap_pct"] == pytest.approx(25.0)


def test_gap_breaks_the_cover():
    table = [[2.0, 2.3, 2.6], [2.8, 3.1, 3.4], [3.3, 3.8, 4.3]]
    figures = osc.summarize(table)
    assert figures["overlap_pct"] == pytest.approx(-100 * 0.2 / 0.6)
    assert figures["cover_low_ghz"] == pytest.approx(2.8)
    assert figures["cover_high_ghz"] == pytest.approx(4.3)


def test_falling_gain_reads_negative():
    table = [list(reversed(row)) for row in BANDS]
    assert osc.summarize(table)["kvco_max_ghz_v"] == pytest.approx(-1.0)


@pytest.mark.parametrize("table", [[], [[2.0, 2.3]], [[2.0, math.nan, 2.6]], [[2.0, -2.3, 2.6]]])
def test_garbled_band_table_fails(table):
    with pytest.raises(measure.MeasureError):
        osc.summarize(table)


def test_no_band_in_range_fails():
    with pytest.raises(measure.MeasureError):
        osc.summarize([[1.0, 1.1, 1.2], [1.15, 1.25, 1.35]])


def test_mismatch_of_opposing_currents():
    assert pump.mismatch_pct(10e-6, -9e-6) == pytest.approx(100 / 9.5)
    assert pump.mismatch_pct(9e-6, -10e-6) == pytest.approx(100 / 9.5)
    assert pump.mismatch_pct(50e-6, -50e-6) == pytest.approx(0.0)


@pytest.mark.parametrize("up, dn", [(-10e-6, 9e-6), (10e-6, 9e-6), (math.nan, -9e-6), (10e-6, 0.0)])
def test_mismatch_without_opposing_currents_fails(up, dn):
    with pytest.raises(measure.MeasureError):
        pump.mismatch_pct(up, dn)
