import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import vco  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return json.loads((CASES / f"vco_{name}.json").read_text())


# search

def test_search_picks_the_slowest_band_at_or_above_the_target():
    at_mid = [4.4, 4.1, 3.8, 3.6, 3.4, 3.2]
    assert vco.search_band(at_mid, 3.5) == 3
    assert vco.search_band(at_mid, 3.6) == 3
    assert vco.search_band(at_mid, 3.61) == 2
    assert vco.search_band(at_mid, 3.0) == 5


def test_search_reads_frequency_not_band_order():
    assert vco.search_band([3.4, 3.6, 3.8, 4.1], 3.5) == 1
    assert vco.search_band([3.6, 3.4, 4.1, 3.8], 3.5) == 0


def test_search_beyond_the_bank_ends_on_the_fastest_band():
    assert vco.search_band([3.0, 3.3, 2.8], 5.0) == 1


@pytest.mark.parametrize("bad", [[], [3.0, math.nan, 3.4], [3.0, None], [3.0, -1.0], "abc"])
def test_search_refuses_a_garbled_table(bad):
    with pytest.raises(vco.TableError):
        vco.search_band(bad, 3.5)


def test_search_refuses_a_bad_target():
    with pytest.raises(vco.TableError):
        vco.search_band([3.0, 3.5], math.nan)


# overlap

def test_overlap_of_a_known_table():
    table = case("bands")
    # bands 1 and 0: (4.2 - 4.0) / 0.6 = 33.3%; bands 2 and 1: (3.7 - 3.6) / 0.6 = 16.7%
    assert vco.overlap_min(table["low"], table["high"], table["mid"]) == pytest.approx(100 / 6)


def test_overlap_worst_pair_found_in_either_order():
    table = case("bands")
    low, high, mid = table["low"], table["high"], table["mid"]
    assert vco.overlap_min(low[::-1], high[::-1], mid[::-1]) == pytest.approx(100 / 6)
    # here the faster pair is the worse one: (4.2 - 4.1) / 0.7
    assert vco.overlap_min([4.1, 3.4, 3.0], [4.8, 4.2, 3.9], [4.4, 3.8, 3.3]) == pytest.approx(100 / 7)


def test_a_gap_is_negative():
    assert vco.overlap_min([4.0, 3.4], [4.6, 3.8], [4.3, 3.6]) == pytest.approx(-0.2 / 0.4 * 100)


def test_overlap_holds_for_falling_curves():
    assert vco.overlap_min([4.8, 4.2], [4.0, 3.4], [4.4, 3.8]) == pytest.approx(0.2 / 0.8 * 100)


@pytest.mark.parametrize("low, high, mid", [
    ([4.0, 3.4], [4.8, 4.2], [4.4]),
    ([4.0, math.nan], [4.8, 4.2], [4.4, 3.8]),
    ([], [], []),
    ([4.0], [4.8], [4.4]),
    ([4.0, 3.8], [4.8, 3.8], [4.4, 3.8]),
])
def test_overlap_refuses_garbled_tables(low, high, mid):
    with pytest.raises(vco.TableError):
        vco.overlap_min(low, high, mid)


# steps

def test_steps_to_the_neighbours_in_frequency_order():
    up, down = vco.neighbour_steps([4.4, 4.1, 3.9, 3.4], 2)
    assert (up, down) == pytest.approx((0.2, 0.5))
    up, down = vco.neighbour_steps([3.4, 3.9, 4.1, 4.4], 1)
    assert (up, down) == pytest.approx((0.2, 0.5))


def test_end_bands_borrow_their_one_step():
    assert vco.neighbour_steps([4.4, 4.1, 3.9], 0) == pytest.approx((0.3, 0.3))
    assert vco.neighbour_steps([4.4, 4.1, 3.9], 2) == pytest.approx((0.2, 0.2))


def test_two_bands_at_one_frequency_raise():
    with pytest.raises(vco.TableError):
        vco.neighbour_steps([4.0, 4.0, 3.5], 0)


# kvco, spread, reach

def test_kvco_of_a_straight_line_is_its_slope_with_no_spread():
    volts = np.arange(0.20, 0.5001, 0.025)
    freqs = 3.0 + 1.2 * (volts - 0.2)
    k_mid, spread = vco.kvco_figures(volts, freqs, 0.35, 0.1, 0.1)
    assert k_mid == pytest.approx(1.2)
    assert spread == pytest.approx(0.0, abs=1e-9)


def test_spread_of_a_parabola_is_its_slope_change_over_one_step():
    volts = np.arange(0.20, 0.5001, 0.025)
    freqs = 3.0 + 1.0 * (volts - 0.35) + 2.0 * (volts - 0.35) ** 2
    # slope 1 + 4 (v - 0.35); one step of 0.1 GHz is 0.1 V; grid points at +-0.1 V: 1 +- 0.4
    k_mid, spread = vco.kvco_figures(volts, freqs, 0.35, 0.1, 0.05)
    assert k_mid == pytest.approx(1.0)
    assert spread == pytest.approx(40.0)
    # the larger of the two steps sets the span, in either order
    assert vco.kvco_figures(volts, freqs, 0.35, 0.05, 0.1)[1] == pytest.approx(40.0)
    assert vco.kvco_figures(volts, freqs, 0.35, 0.05, 0.05)[1] == pytest.approx(20.0)


def curve_from_slopes(slopes, start=3.0, step=0.025):
    return np.concatenate([[start], start + np.cumsum(np.asarray(slopes) * step)])


def test_spread_takes_the_worse_side_in_either_order():
    volts = np.arange(0.20, 0.5001, 0.025)
    middle = (volts[:-1] + volts[1:]) / 2
    slopes = np.where(middle < 0.3, 1.0, np.where(middle < 0.4, 1.2, 2.0))
    # kvco 1.2 at vmid; one step of 0.12 GHz is 0.1 V; 2.0 within it: 66.7%, 1.0 on the other side: 16.7%
    for ordered in (slopes, slopes[::-1]):
        k_mid, spread = vco.kvco_figures(volts, curve_from_slopes(ordered), 0.35, 0.12, 0.12)
        assert k_mid == pytest.approx(1.2)
        assert spread == pytest.approx(200 / 3)


def test_a_falling_curve_has_no_kvco():
    volts = np.arange(0.20, 0.5001, 0.05)
    with pytest.raises(vco.TableError):
        vco.kvco_figures(volts, 4.0 - (volts - 0.2), 0.35, 0.1, 0.1)


@pytest.mark.parametrize("volts, freqs", [
    ([0.2, 0.3], [3.0, 3.1]),
    ([0.2, 0.3, 0.3], [3.0, 3.1, 3.2]),
    ([0.3, 0.2, 0.4], [3.1, 3.0, 3.2]),
    ([0.2, 0.3, 0.4], [3.0, math.nan, 3.2]),
    ([0.2, 0.3, 0.4], [3.0, 3.1]),
])
def test_kvco_refuses_garbled_curves(volts, freqs):
    with pytest.raises(vco.TableError):
        vco.kvco_curve(volts, freqs)


def test_reach_in_steps_takes_the_lesser_side():
    # up: (3.8 - 3.5) / 0.1 = 3; down: (3.5 - 3.35) / 0.1 = 1.5
    assert vco.reach_steps(3.35, 3.5, 3.8, 0.1, 0.1) == pytest.approx(1.5)
    assert vco.reach_steps(3.2, 3.5, 3.65, 0.1, 0.1) == pytest.approx(1.5)
    assert vco.reach_steps(3.2, 3.5, 3.8, 0.2, 0.1) == pytest.approx(1.5)
    assert vco.reach_steps(3.2, 3.5, 3.8, 0.1, 0.2) == pytest.approx(1.5)


def test_reach_refuses_a_missing_value():
    with pytest.raises(vco.TableError):
        vco.reach_steps(3.2, math.nan, 3.8, 0.1, 0.1)


def test_pushing_sign_and_scale():
    assert vco.pushing(3.505, 3.495, 0.05) == pytest.approx(100.0)
    assert vco.pushing(3.495, 3.505, 0.05) == pytest.approx(-100.0)
    with pytest.raises(vco.TableError):
        vco.pushing(math.nan, 3.5, 0.05)


# drift margin pieces

def test_vctrl_for_interpolates_and_extrapolates():
    volts, freqs = [0.15, 0.35, 0.55], [3.2, 3.5, 3.9]
    assert vco.vctrl_for(volts, freqs, 3.5) == pytest.approx(0.35)
    assert vco.vctrl_for(volts, freqs, 3.7) == pytest.approx(0.45)
    assert vco.vctrl_for(volts, freqs, 3.05) == pytest.approx(0.05)
    assert vco.vctrl_for(volts, freqs, 4.1) == pytest.approx(0.65)


def test_vctrl_for_refuses_garbled_curves():
    with pytest.raises(vco.TableError):
        vco.vctrl_for([0.2, 0.4], [3.5, 3.3], 3.4)
    with pytest.raises(vco.TableError):
        vco.vctrl_for([0.2], [3.5], 3.4)
    with pytest.raises(vco.TableError):
        vco.vctrl_for([0.2, 0.4], [3.3, math.nan], 3.4)


def test_window_margin_is_the_nearer_edge_and_negative_outside():
    assert vco.window_margin(0.30, 0.70) == pytest.approx(0.10)
    assert vco.window_margin(0.45, 0.70) == pytest.approx(0.05)
    assert vco.window_margin(0.15, 0.665) == pytest.approx(-0.05)
    assert vco.window_margin(0.50, 0.665) == pytest.approx(-0.035)


class TableBench:
    """Stands in for the simulator: f = f_mid(band) + kvco * (0.35 - (vdd - vctrl)), so f follows vdd - vctrl."""

    def __init__(self, f_mid, kvco):
        self.f_mid, self.kvco, self.points = f_mid, kvco, 0

    def frequency(self, band, vctrl, vdd):
        return self.f_mid[band] + self.kvco * (0.35 - (vdd - vctrl))

    def measure(self, points):
        self.points += len(points)
        return [self.frequency(band, vctrl, vdd) for band, vctrl, vdd, _ in points]

    def table(self, vdd):
        return [self.frequency(band, vdd / 2, vdd) for band in range(vco.BANDS)]


def test_drift_margin_of_a_known_bank():
    # 0.1 GHz steps, 1 GHz/V: a search at 0.735 V lands 0.1 GHz fast for every target, so the hold at 0.665 V needs
    # vctrl = 0.665 - 0.35 - 0.1 = 0.215 V, 15 mV inside; the search at 0.665 V lands on target, 0.385 V at 0.735 V
    bench = TableBench([5.0 - 0.1 * band for band in range(vco.BANDS)], 1.0)
    margin, picks = vco.drift_margin(bench, bench.table(0.70), 0.70)
    assert margin == pytest.approx(15.0, abs=1e-6)
    assert picks[(0.735, 3.0)] == 19 and picks[(0.665, 3.0)] == 20
    assert picks[(0.735, 4.0)] == 9 and picks[(0.665, 4.0)] == 10


def test_drift_margin_goes_negative_with_coarse_bands():
    # 0.3 GHz steps: the search at 0.735 V for 3.5 GHz lands 0.3 GHz fast; at 0.665 V vctrl must be 0.015 V
    slopes = [5.0 - 0.3 * band for band in range(12)] + [1.4 - 0.02 * band for band in range(vco.BANDS - 12)]
    bench = TableBench(slopes, 1.0)
    margin, _ = vco.drift_margin(bench, bench.table(0.70), 0.70)
    assert margin == pytest.approx(-185.0, abs=1e-6)


def test_drift_margin_reuses_the_table_at_a_supply_end():
    bench = TableBench([5.0 - 0.1 * band for band in range(vco.BANDS)], 1.0)
    margin, _ = vco.drift_margin(bench, bench.table(0.665), 0.665)
    assert margin == pytest.approx(15.0, abs=1e-6)
    searched = bench.points
    bench.points = 0
    vco.drift_margin(bench, bench.table(0.70), 0.70)
    assert searched < bench.points


def test_drift_margin_refuses_a_garbled_table():
    bench = TableBench([5.0 - 0.1 * band for band in range(vco.BANDS)], 1.0)
    table = bench.table(0.70)
    table[4] = math.nan
    with pytest.raises(vco.TableError):
        vco.drift_margin(bench, table, 0.70)
