import math

import numpy as np
import pytest

from runquil.measure import (MeasureError, amplitude_error_pct, charge, droop_pct, inl_lsb, mismatch_pct,
                             phase_margin_deg, settle_ppm, signed_mismatch_pct)


def pulse(level, start, stop, end=60e-6, step=1e-8):
    t = np.arange(0, end + step / 2, step)
    return t, np.where((t >= start) & (t <= stop), level, 0.0)


def test_charge_of_a_square_pulse():
    t, i = pulse(1e-3, 10e-6, 30e-6)
    assert charge(t, i, 5e-6, 35e-6) == pytest.approx(20e-9, rel=1e-3)


def test_charge_of_a_ramp_inside_the_window():
    t = np.linspace(0, 1, 101)
    assert charge(t, 2 * t, 0.25, 0.75) == pytest.approx(0.75**2 - 0.25**2)


@pytest.mark.parametrize("start, stop", [(-1e-6, 10e-6), (10e-6, 70e-6), (20e-6, 10e-6)])
def test_charge_window_outside_the_run_fails(start, stop):
    t, i = pulse(1e-3, 10e-6, 30e-6)
    with pytest.raises(MeasureError):
        charge(t, i, start, stop)


def test_charge_of_garbled_data_fails():
    t, i = pulse(1e-3, 10e-6, 30e-6)
    i[100] = math.nan
    with pytest.raises(MeasureError):
        charge(t, i, 0, 50e-6)
    with pytest.raises(MeasureError):
        charge(t[::-1], i, 0, 50e-6)
    with pytest.raises(MeasureError):
        charge(t[:-1], i, 0, 50e-6)


def test_mismatch_known_value_and_either_order():
    assert mismatch_pct(20e-9, -19.8e-9) == pytest.approx(100 * 0.2 / 19.9)
    assert mismatch_pct(-19.8e-9, 20e-9) == pytest.approx(100 * 0.2 / 19.9)
    assert mismatch_pct(20e-9, -20e-9) == 0


def test_mismatch_of_one_sided_or_empty_pulses_fails():
    with pytest.raises(MeasureError):
        mismatch_pct(20e-9, 19e-9)
    with pytest.raises(MeasureError):
        mismatch_pct(0.0, 0.0)
    with pytest.raises(MeasureError):
        mismatch_pct(math.nan, -1e-9)


def test_amplitude_error_takes_the_worse_phase_in_either_order():
    assert amplitude_error_pct([0.99e-3, -1.02e-3], 1e-3) == pytest.approx(2.0)
    assert amplitude_error_pct([-1.02e-3, 0.99e-3], 1e-3) == pytest.approx(2.0)
    assert amplitude_error_pct([0.5e-3, -1e-3], 1e-3) == pytest.approx(50.0)


def test_amplitude_error_without_phases_fails():
    with pytest.raises(MeasureError):
        amplitude_error_pct([], 1e-3)
    with pytest.raises(MeasureError):
        amplitude_error_pct([math.inf], 1e-3)


def test_inl_of_a_straight_line_is_zero_and_of_a_bow_is_known():
    codes = np.arange(32)
    assert inl_lsb(codes, 23.75e-6 + 0.5e-6 * codes) == pytest.approx(0, abs=1e-9)
    bow = 23.75e-6 + 0.5e-6 * codes + 0.2e-6 * np.sin(np.pi * codes / 31)
    assert inl_lsb(codes, bow) == pytest.approx(0.4 * math.sin(15 * math.pi / 31), rel=1e-6)


def test_inl_reads_codes_in_any_order():
    codes = np.arange(32)
    currents = 23.75e-6 + 0.5e-6 * codes
    currents[7] += 0.1e-6
    shuffled = np.random.default_rng(1).permutation(32)
    assert inl_lsb(codes[shuffled], currents[shuffled]) == pytest.approx(inl_lsb(codes, currents))
    assert inl_lsb(codes, currents) == pytest.approx(0.2, rel=1e-2)


@pytest.mark.parametrize("codes", [list(range(31)) + [32], list(range(31)) + [30]])
def test_inl_with_a_missing_or_repeated_code_fails(codes):
    with pytest.raises(MeasureError):
        inl_lsb(codes, np.linspace(1, 2, 32))


def test_inl_with_flat_or_garbled_currents_fails():
    with pytest.raises(MeasureError):
        inl_lsb(range(32), np.ones(32))
    currents = np.linspace(1, 2, 32)
    currents[3] = math.nan
    with pytest.raises(MeasureError):
        inl_lsb(range(32), currents)


def two_pole(freq, gain, pole1, pole2):
    s = 1j * freq
    return gain / ((1 + s / pole1) * (1 + s / pole2))


def exact_margin(gain, pole1, pole2):
    low, high = pole1, 1e15
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(middle, gain, pole1, pole2)) > 1:
            low = middle
        else:
            high = middle
    return 180 - math.degrees(math.atan(low / pole1) + math.atan(low / pole2)), low


@pytest.mark.parametrize("pole2", [3e6, 10e6, 50e6])
def test_phase_margin_of_a_two_pole_loop(pole2):
    freq = np.logspace(0, 10, 501)
    margin, crossing = phase_margin_deg(freq, two_pole(freq, 3000, 1e3, pole2))
    expected_margin, expected_crossing = exact_margin(3000, 1e3, pole2)
    assert margin == pytest.approx(expected_margin, abs=0.3)
    assert crossing == pytest.approx(expected_crossing, rel=0.01)


def test_phase_margin_of_an_inverted_loop_fails():
    freq = np.logspace(0, 10, 501)
    with pytest.raises(MeasureError):
        phase_margin_deg(freq, -two_pole(freq, 3000, 1e3, 1e7))


def test_phase_margin_without_a_crossing_fails():
    freq = np.logspace(0, 4, 201)
    with pytest.raises(MeasureError):
        phase_margin_deg(freq, two_pole(freq, 3000, 1e3, 1e7))
    with pytest.raises(MeasureError):
        phase_margin_deg(freq, two_pole(freq, 0.5, 1e3, 1e7))


def test_phase_margin_of_garbled_sweeps_fails():
    freq = np.logspace(0, 10, 501)
    loop = two_pole(freq, 3000, 1e3, 1e7)
    with pytest.raises(MeasureError):
        phase_margin_deg(freq[::-1], loop)
    loop[10] = complex(math.nan, 0)
    with pytest.raises(MeasureError):
        phase_margin_deg(freq, loop)


def test_droop_is_the_size_of_the_change_either_way():
    assert droop_pct(31.25e-6, 31.0e-6) == pytest.approx(0.8)
    assert droop_pct(31.0e-6, 31.25e-6) == pytest.approx(100 * 0.25 / 31.0)
    with pytest.raises(MeasureError):
        droop_pct(0.0, 1e-6)


def test_settle_error_in_ppm():
    assert settle_ppm(0.8001, 0.8, 10.0) == pytest.approx(1000.0)
    assert settle_ppm(0.8, 0.8001, 10.0) == pytest.approx(1000.0)
    with pytest.raises(MeasureError):
        settle_ppm(0.8, 0.8, -1.0)


def test_signed_mismatch_keeps_the_cathodic_side_first():
    assert signed_mismatch_pct(-20e-9, 19.8e-9) == pytest.approx(100 * 0.2 / 19.9)
    assert signed_mismatch_pct(-19.8e-9, 20e-9) == pytest.approx(-100 * 0.2 / 19.9)
    with pytest.raises(MeasureError):
        signed_mismatch_pct(20e-9, 19e-9)
