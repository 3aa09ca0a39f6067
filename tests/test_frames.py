import numpy as np
import pytest

from bollard_null.frames import (code_errors_pct, frame_outputs, frame_power_mw, gain_error_pct,
                                 gain_mv_per_na, inl_percent, transfer_end_outputs, worst_abs)
from bollard_null.waveform import MeasurementError, falling_edges, window_mean
from synthetic import make_frames


def test_frame_output_is_two_millivolts_per_nanoampere():
    time, vdiff, valid, clock = make_frames([250, 0, 500])
    vout = frame_outputs(time, vdiff, valid, clock, 3, 0.6)
    assert vout == pytest.approx([0.5, 0.0, 1.0], abs=1e-9)


def test_swapped_phase_order_flips_the_sign():
    time, vdiff, valid, clock = make_frames([250, 500], beacon_in="b")
    vout = frame_outputs(time, vdiff, valid, clock, 2, 0.6)
    assert vout == pytest.approx([-0.5, -1.0], abs=1e-9)
    assert gain_mv_per_na([250, 500], vout) == pytest.approx(-2.0)


def test_residual_reaches_both_capacitors_and_cancels():
    time, vdiff, valid, clock = make_frames([250], ambient_residual_na=80)
    assert frame_outputs(time, vdiff, valid, clock, 1, 0.6)[0] == pytest.approx(0.5, abs=1e-9)


def test_frame_count_must_match():
    time, vdiff, valid, clock = make_frames([250, 250])
    with pytest.raises(MeasurementError, match="2 frames ended"):
        frame_outputs(time, vdiff, valid, clock, 3, 0.6)


def test_window_ends_on_the_clock_edge_before_valid_falls():
    # the output collapses 2.5 ns after the edge, so a window ending on
    # valid's own edge would see part of the collapse
    time, vdiff, valid, clock = make_frames([250])
    assert frame_outputs(time, vdiff, valid, clock, 1, 0.6)[0] == pytest.approx(0.5, abs=1e-9)
    # a step 10 ns into the last 50 ns moves the mean by four fifths of the step
    end = time[1:][(valid[:-1] > 0.6) & (valid[1:] <= 0.6)][0] - 1.3e-9
    grid = np.arange(0, time[-1], 0.1e-9)
    vdiff, valid, clock = (np.interp(grid, time, wave) for wave in (vdiff, valid, clock))
    vdiff[(grid > end - 40e-9) & (grid < end)] += 0.1
    assert frame_outputs(grid, vdiff, valid, clock, 1, 0.6)[0] == pytest.approx(0.58, abs=1e-3)


def test_valid_without_a_clock_fails():
    time, vdiff, valid, clock = make_frames([250])
    with pytest.raises(MeasurementError, match="no clock edge"):
        frame_outputs(time, vdiff, valid, np.zeros_like(clock), 1, 0.6)


def test_falling_edges_are_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 0.0])
    assert falling_edges(time, value, 0.25) == pytest.approx([1.75])


def test_window_outside_the_run_fails():
    time = np.array([0.0, 1e-6])
    with pytest.raises(MeasurementError, match="outside"):
        window_mean(time, np.array([0.0, 1.0]), -1e-9, 1e-7)
    with pytest.raises(MeasurementError, match="empty"):
        window_mean(time, np.array([0.0, 1.0]), 5e-7, 5e-7)


def test_window_mean_of_a_ramp():
    time = np.array([0.0, 1.0])
    assert window_mean(time, np.array([0.0, 2.0]), 0.25, 0.75) == pytest.approx(1.0)


def test_gain_catches_a_factor_of_two():
    assert gain_mv_per_na([0, 500], [0.0, 1.0]) == pytest.approx(2.0)
    assert gain_mv_per_na([0, 500], [0.0, 0.5]) == pytest.approx(1.0)
    with pytest.raises(MeasurementError):
        gain_mv_per_na([250, 250], [0.5, 0.5])
    with pytest.raises(MeasurementError):
        gain_mv_per_na([250], [0.5])


def test_inl_of_a_known_bow():
    signal = np.array([0, 125, 250, 375, 500])
    bow = np.array([0, 3e-3, 4e-3, 3e-3, 0])
    vout = 2e-3 * signal + bow
    # the best-fit line lies 2 mV above the ends, so the ends are 2 mV off
    assert inl_percent(signal, vout) == pytest.approx(0.2, rel=1e-6)
    assert inl_percent(signal, 2e-3 * signal) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(MeasurementError):
        inl_percent([0, 500], [0.0, 1.0])


def test_worst_is_taken_in_both_orders():
    assert worst_abs([3.0, -7.0]) == 7.0
    assert worst_abs([-7.0, 3.0]) == 7.0
    assert worst_abs([7.0, -3.0]) == 7.0
    with pytest.raises(MeasurementError):
        worst_abs([])


def test_gain_error_in_both_orders():
    assert gain_error_pct(0.48, 0.5) == pytest.approx(-4.0)
    assert gain_error_pct(0.5, 0.48) == pytest.approx(100 * (0.5 / 0.48 - 1))
    with pytest.raises(MeasurementError):
        gain_error_pct(0.5, 0.0)


def test_code_errors_against_code_zero_in_either_order():
    optical = [0.9375, 0.0625, 0.0]
    # code 1 loses 9 mV of its 62.5 mV, code 15 loses nothing, both on a 5 mV offset
    test = [0.9425, 0.0585, 0.005]
    errors = code_errors_pct([15, 1, 0], optical, test)
    assert errors[1] == pytest.approx(-14.4)
    assert errors[15] == pytest.approx(0.0, abs=1e-9)
    errors = code_errors_pct([0, 1, 15], optical[::-1], test[::-1])
    assert errors[1] == pytest.approx(-14.4)
    with pytest.raises(MeasurementError):
        code_errors_pct([15, 1], optical[:2], test[:2])
    with pytest.raises(MeasurementError):
        code_errors_pct([15, 1, 0], optical, test[:2])


def test_output_after_valid_falls_is_measured_apart():
    time, vdiff, valid, clock = make_frames([250])
    grid = np.arange(0, time[-1], 0.1e-9)
    vdiff, valid, clock = (np.interp(grid, time, wave) for wave in (vdiff, valid, clock))
    fall = grid[1:][(valid[:-1] > 0.6) & (valid[1:] <= 0.6)][0]
    # the output droops by 30 mV during the cycle after valid
    vdiff[(grid > fall) & (grid < fall + 62.5e-9)] -= 0.03
    assert frame_outputs(grid, vdiff, valid, clock, 1, 0.6)[0] == pytest.approx(0.5, abs=1e-3)
    assert transfer_end_outputs(grid, vdiff, valid, clock, 1, 0.6)[0] == pytest.approx(0.47, abs=1e-3)


def test_frame_power_counts_one_whole_frame():
    time, vdiff, valid, clock = make_frames([250, 250])
    # 100 uA and 1 uA drawn; a current step in the second frame must not count
    avdd = np.where(time < time[-1] - 6e-6, -100e-6, -300e-6)
    dvdd = np.full_like(time, -1e-6)
    power = frame_power_mw(time, (avdd, dvdd), (3.3, 1.2), valid, clock, 2, 0.6, frame=0)
    assert power == pytest.approx(0.3312, rel=1e-6)
    with pytest.raises(MeasurementError, match="not whole"):
        frame_power_mw(time[time > 1e-6], (avdd[time > 1e-6], dvdd[time > 1e-6]), (3.3, 1.2),
                       valid[time > 1e-6], clock[time > 1e-6], 2, 0.6, frame=0)
