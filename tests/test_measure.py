import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

FREF = 250e6
CASES = Path(__file__).resolve().parent / "cases"


def square(time, frequency, delay=0.0, vdd=0.7):
    return vdd * (np.sin(2 * np.pi * frequency * (time - delay)) > 0)


def test_crossings_of_a_sine_are_its_zeros():
    t = np.linspace(0, 10e-9, 100001)
    v = np.sin(2 * np.pi * 1e9 * t)
    rising = measure.crossings(t, v, 0.0)
    falling = measure.crossings(t, v, 0.0, rising=False)
    assert rising[:3] == pytest.approx([1e-9, 2e-9, 3e-9], abs=1e-14)
    assert falling[:3] == pytest.approx([0.5e-9, 1.5e-9, 2.5e-9], abs=1e-14)


def test_phase_error_sign_is_fb_minus_ref():
    t = np.linspace(0, 40e-9, 400001)
    ref = measure.crossings(t, square(t, FREF), 0.35)
    lag = measure.crossings(t, square(t, FREF, 50e-12), 0.35)
    lead = measure.crossings(t, square(t, FREF, -50e-12), 0.35)
    ref = ref[1:]
    assert measure.phase_errors(ref, lag) == pytest.approx(np.full(ref.size, 50e-12), abs=0.2e-12)
    assert measure.phase_errors(ref, lead) == pytest.approx(np.full(ref.size, -50e-12), abs=0.2e-12)


def test_lock_pe_takes_the_largest_in_either_order():
    ref = np.arange(30) * 4e-9
    first = ref.copy()
    first[-5], first[-3] = ref[-5] + 10e-12, ref[-3] - 30e-12
    second = ref.copy()
    second[-5], second[-3] = ref[-5] - 30e-12, ref[-3] + 10e-12
    assert measure.lock_pe(ref, first, 20) == pytest.approx(30e-12)
    assert measure.lock_pe(ref, second, 20) == pytest.approx(30e-12)
    early = ref.copy()
    early[2] += 500e-12
    assert measure.lock_pe(ref, early, 20) == pytest.approx(0.0)


def test_count_error_sees_one_extra_cycle_either_way():
    ref = np.arange(12) * 4e-9 + 1e-9
    osc = np.arange(0, 60e-9, 1 / 3.5e9)
    assert measure.count_error(ref, osc, 14) == 0
    assert measure.count_error(ref, osc, 7) == 7
    fast = np.arange(0, 60e-9, 1 / 3.75e9)
    assert measure.count_error(ref, fast, 14) == 1
    assert measure.count_error(ref, fast, 16) == 1


def test_sign_errors_counts_opposed_cycles_only():
    errors = np.array([5e-12, -5e-12, 5e-12, 0.5e-12, -8e-12])
    charges = np.array([1e-15, -1e-15, -1e-15, -1e-15, 2e-15])
    assert measure.sign_errors(errors, charges, 1e-12) == 2
    assert measure.sign_errors(errors[::-1], charges[::-1], 1e-12) == 2
    assert measure.sign_errors(errors, -charges, 1e-12) == 2


def test_spur_of_a_known_phase_modulation():
    # a carrier phase-modulated at fref with index beta has sidebands of beta/2: -40 dBc at beta 0.02
    beta, ratio, cycles = 0.02, 14, 20
    t = np.arange(0, cycles / FREF, 1 / (ratio * FREF * 200))
    v = np.sin(2 * np.pi * ratio * FREF * t + beta * np.sin(2 * np.pi * FREF * t))
    assert measure.spur_dbc(t, v, 0.0, FREF, ratio, cycles) == pytest.approx(-40.0, abs=0.3)
    v = np.sin(2 * np.pi * ratio * FREF * t + 2 * beta * np.sin(2 * np.pi * FREF * t))
    assert measure.spur_dbc(t, v, 0.0, FREF, ratio, cycles) == pytest.approx(-34.0, abs=0.3)


def test_spur_window_outside_fails():
    t = np.linspace(0, 10e-9, 1001)
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(t, np.sin(t), 0.0, FREF, 14, 20)


def test_mean_power_of_a_known_current():
    t = np.linspace(0, 100e-9, 1001)
    current = -1e-3 * (1 + 0.5 * np.sin(2 * np.pi * FREF * t))
    assert measure.mean_power(t, current, 0.7, 0, 80e-9) == pytest.approx(0.7e-3, rel=1e-3)


def test_net_charge_from_the_filter_voltages():
    t = np.linspace(0, 8e-9, 801)
    vctrl = 0.35 + 0.01 * (t > 2e-9)
    node = 0.35 + 0.001 * (t > 6e-9)
    charge = measure.net_charge(t, vctrl, node, 1e-12, 10e-12, [(0, 4e-9), (4e-9, 8e-9)])
    assert charge == pytest.approx([1e-14, 1e-14], rel=1e-6)


def test_garbled_waveform_file_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / "garbled_loop.txt", ["ref", "fb"])


def test_waveform_with_nan_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / "nan_loop.txt", ["ref", "fb"])


def test_missing_waveform_file_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / "no_such_file.txt", ["ref", "fb"])


def test_waveform_with_wrong_columns_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / "good_loop.txt", ["ref", "fb", "vctrl"])


def test_good_waveform_file_reads():
    wave = measure.read_wrdata(CASES / "good_loop.txt", ["ref", "fb"])
    assert wave["time"][-1] == pytest.approx(3e-9)
    assert wave["fb"][1] == pytest.approx(0.7)
