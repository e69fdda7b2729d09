import numpy as np
import pytest

from lasmir import measure
from lasmir.measure import MeasureError


# SAMPLING AND BITS
def test_sample_interpolates():
    time = np.array([0.0, 1.0, 2.0])
    wave = np.array([0.0, 2.0, 0.0])
    assert measure.sample(time, wave, [0.5, 1.5]) == pytest.approx([1.0, 1.0])


def test_sample_refuses_times_outside_and_garbled_records():
    with pytest.raises(MeasureError):
        measure.sample([0, 1], [0, 1], [2.0])
    with pytest.raises(MeasureError):
        measure.sample([0, 1, 2], [0, np.nan, 1], [0.5])
    with pytest.raises(MeasureError):
        measure.sample([0, 2, 1], [0, 1, 2], [0.5])
    with pytest.raises(MeasureError):
        measure.sample([0, 1], [0, 1, 2], [0.5])


def test_logic_levels_and_undecided():
    assert list(measure.logic_levels([0.1, 1.7], 1.8)) == [0, 1]
    with pytest.raises(MeasureError):
        measure.logic_levels([0.1, 0.95], 1.8)


def test_twos_complement_msb_first():
    assert list(measure.twos_complement([[0, 0, 1, 0, 0, 1], [1, 1, 1, 1, 0, 0], [0, 1, 0, 0, 0, 0]])) == [9, -4, 16]
    with pytest.raises(MeasureError):
        measure.twos_complement([[0, 2, 1]])


def test_decode_codes_marks_undecided_rows():
    codes = measure.decode_codes([[0.0, 0.0, 1.8, 0.0, 0.0, 1.8], [0.9, 0.0, 0.0, 0.0, 0.0, 0.0]], 1.8)
    assert codes[0] == 9 and np.isnan(codes[1])
    with pytest.raises(MeasureError):
        measure.window_mean(np.r_[np.full(24, 3.0), np.nan], 1)
    assert measure.window_mean(np.r_[np.nan, np.full(24, 3.0)], 1) == 3.0


def test_rising_edges_only_upwards():
    time = np.arange(8.0)
    wave = np.array([0, 0, 2, 2, 0, 0, 2, 2])
    assert measure.rising_edges(time, wave, 1.0) == pytest.approx([1.5, 5.5])


# TRANSFER FIGURES
def test_window_check_refuses_early_window():
    measure.check_window(start=9, interval_set=0, latency=3)
    with pytest.raises(MeasureError):
        measure.check_window(start=2, interval_set=0, latency=3)


def test_window_mean_and_range():
    codes = np.r_[np.zeros(5), np.full(24, 3.0), np.zeros(3)]
    assert measure.window_mean(codes, 5) == 3.0
    with pytest.raises(MeasureError):
        measure.window_mean(codes, 10)


def test_fixed_slope_error_ignores_offset_but_not_slope():
    intervals = np.array([1.5, 4.75, 8.0, 11.25, 14.5])
    assert measure.fixed_slope_error(intervals, intervals + 2.3) == pytest.approx(0.0, abs=1e-12)
    # a gain of 2 is not hidden by the offset
    assert measure.fixed_slope_error(intervals, 2 * intervals) == pytest.approx(6.5)
    # one point off by 0.5 reads 0.4 after the mean offset
    means = intervals.copy()
    means[2] += 0.5
    assert measure.fixed_slope_error(intervals, means) == pytest.approx(0.4)


def test_best_fit_error_removes_gain_and_offset():
    intervals = np.array([1.5, 4.75, 8.0, 11.25, 14.5])
    assert measure.best_fit_error(intervals, 0.9 * intervals + 1) == pytest.approx(0.0, abs=1e-9)
    means = intervals.copy()
    means[2] += 0.5
    # the line absorbs a fifth of the bump at the centre
    assert measure.best_fit_error(intervals, means) == pytest.approx(0.4)
    with pytest.raises(MeasureError):
        measure.best_fit_error([1, 2], [1, 2])


def test_transfer_figures_fail_on_garbled_input():
    with pytest.raises(MeasureError):
        measure.fixed_slope_error([1, 2, 3], [1, 2])
    with pytest.raises(MeasureError):
        measure.best_fit_error([1, 2, 3], [1, np.inf, 3])


# WAKE-UP
def _wake_record(settle_v1, settle_v2, count=50, period=24.39):
    """V1 sits at -0.3 V until cycle settle_v1, V2 at +0.2 V until settle_v2; both then dither by 10 mV."""
    times = np.arange(count) * period
    dither = 0.01 * (np.arange(count) % 2)
    v1 = np.where(np.arange(count) < settle_v1, -0.3, 0.0) + dither
    v2 = np.where(np.arange(count) < settle_v2, 0.2, 0.0) + dither
    return times, v1, v2


def test_wake_time_takes_the_later_event_in_either_order():
    times, v1, v2 = _wake_record(settle_v1=10, settle_v2=20)
    assert measure.wake_time(times, v1, v2, [times[15]], enable_rise=0.0) == pytest.approx(20 * 24.39)
    times, v1, v2 = _wake_record(settle_v1=20, settle_v2=10)
    assert measure.wake_time(times, v1, v2, [times[15]], enable_rise=0.0) == pytest.approx(20 * 24.39)
    times, v1, v2 = _wake_record(settle_v1=10, settle_v2=12)
    assert measure.wake_time(times, v1, v2, [times[30]], enable_rise=0.0) == pytest.approx(30 * 24.39)


def test_wake_time_counts_from_enable_and_ignores_valid_before_it():
    times, v1, v2 = _wake_record(settle_v1=10, settle_v2=20)
    assert measure.wake_time(times, v1, v2, [50.0, times[25]], enable_rise=100.0) == pytest.approx(25 * 24.39 - 100.0)


def test_settled_from_band_and_floor():
    samples = np.r_[np.full(10, 0.5), np.zeros(20)]
    assert measure.settled_from(samples) == 10
    # a wander of 15 mV stays inside the 20 mV floor
    assert measure.settled_from(np.r_[0.015, np.zeros(20)]) == 0
    assert measure.settled_from(np.r_[0.025, np.zeros(20)]) == 1


def test_wake_time_not_shown_without_valid_or_settling():
    times, v1, v2 = _wake_record(settle_v1=10, settle_v2=20)
    with pytest.raises(measure.WakeNotShown):
        measure.wake_time(times, v1, v2, [], enable_rise=0.0)
    with pytest.raises(measure.WakeNotShown):
        measure.wake_time(times, v1, v2, [times[5]], enable_rise=times[6])
    ramp = 0.01 * np.arange(50)
    with pytest.raises(measure.WakeNotShown):
        measure.wake_time(times, ramp, v2, [times[20]], 0.0)
    times, v1, v2 = _wake_record(settle_v1=10, settle_v2=35)
    with pytest.raises(measure.WakeNotShown):
        measure.wake_time(times, v1, v2, [times[20]], 0.0)


def test_wake_time_refuses_garbled_records():
    times, v1, v2 = _wake_record(settle_v1=10, settle_v2=20)
    with pytest.raises(MeasureError):
        measure.wake_time(times[:-1], v1, v2, [times[20]], 0.0)
    with pytest.raises(MeasureError):
        measure.wake_time(times, np.r_[v1[:-1], np.nan], v2, [times[20]], 0.0)
    with pytest.raises(MeasureError):
        measure.wake_time(times[:5], v1[:5], v2[:5], [times[2]], 0.0)


# AVERAGES AND GAIN
def test_average_of_a_pulse_train():
    time = np.array([0, 1, 1, 2, 2, 3, 3, 4.0])
    wave = np.array([1, 1, 0, 0, 1, 1, 0, 0.0])
    assert measure.average(time, wave, 0.0, 4.0) == pytest.approx(0.5)
    assert measure.average(time, wave, 0.0, 0.9) == pytest.approx(1.0)
    assert measure.average(time, wave, 1.5, 2.9) == pytest.approx(0.9 / 1.4)
    with pytest.raises(MeasureError):
        measure.average(time, wave, 0.0, 5.0)


# WINDOW RULE
def test_d2_window_start_finds_equal_ends():
    d2 = np.zeros(40, dtype=int)
    d2[1] = 1                     # start 4 has d2[1] = 1 against d2[25] = 0
    d2[26] = 1                    # start 5 has d2[2] = 0 against d2[26] = 1
    assert measure.d2_window_start(d2, first=4) == 6
    d2[3] = 1
    d2[27] = 1                    # now start 6 matches too, and start 4 and 5 still do not
    assert measure.d2_window_start(d2, first=4) == 6


def test_d2_window_start_lag_and_length():
    d2 = np.array([0, 1] * 20)
    # equal ends need an even length whatever the start
    assert measure.d2_window_start(d2, first=4, length=24) == 4
    with pytest.raises(MeasureError):
        measure.d2_window_start(d2, first=4, length=23)


def test_d2_window_start_refuses_short_garbled_or_early():
    with pytest.raises(MeasureError):
        measure.d2_window_start(np.zeros(20), first=4)
    with pytest.raises(MeasureError):
        measure.d2_window_start(np.r_[np.zeros(39), 2], first=4)
    with pytest.raises(MeasureError):
        measure.d2_window_start(np.zeros(40), first=2)
    with pytest.raises(MeasureError):
        measure.d2_window_start(np.r_[np.zeros(30), np.nan, np.zeros(9)], first=4)


# STAGE 1 STEPS
def test_stage1_steps_known_unit_and_constant():
    d1 = np.array([0, 1, 2, 1, -1, 1, 0, 2])
    after = np.linspace(0.01, 0.05, d1.size)
    unit, constant = 0.026, 0.004
    unit_fit, constant_fit = measure.stage1_steps(after, after - (constant + d1 * unit), d1)
    assert unit_fit == pytest.approx(unit) and constant_fit == pytest.approx(constant)


def test_stage1_steps_refuses_one_value_wrong_sign_and_garbled():
    with pytest.raises(MeasureError):
        measure.stage1_steps(np.zeros(4), np.full(4, -0.03), np.ones(4))
    d1 = np.array([0, 1, 0, 1])
    with pytest.raises(MeasureError):
        measure.stage1_steps(np.zeros(4), 0.026 * d1, d1)
    with pytest.raises(MeasureError):
        measure.stage1_steps(np.zeros(4), np.zeros(3), d1)
    with pytest.raises(MeasureError):
        measure.stage1_steps(np.zeros(4), np.r_[np.zeros(3), np.nan], d1)


def test_residual_offset_known_answer_and_drift():
    d1 = np.array([1, 1, 0, 1, 1, 0, 1, 1, 0, 1])      # mean 0.7
    assert measure.residual_offset(d1, 0.4, 0.0, 0.0, 0.026) == pytest.approx(0.3)
    # V1 climbing by two units over the record is charge not yet removed: x is larger by 0.2
    assert measure.residual_offset(d1, 0.4, 0.0, 0.052, 0.026) == pytest.approx(0.5)
    assert measure.residual_offset(d1, 0.4, 0.052, 0.0, 0.026) == pytest.approx(0.1)


def test_residual_offset_refuses_bad_unit_and_residual():
    with pytest.raises(MeasureError):
        measure.residual_offset([1, 0], 0.4, 0, 0, 0.0)
    with pytest.raises(MeasureError):
        measure.residual_offset([1, 0], 2.5, 0, 0, 0.026)
    with pytest.raises(MeasureError):
        measure.residual_offset([1], 0.4, 0, 0, 0.026)


def test_d2_end_correction_adds_back_stage2_ends():
    d2 = np.zeros(40, dtype=int)
    d2[25] = 1                    # the window at 4 ends on a D2 one higher than it starts
    assert measure.d2_end_correction(d2, 4) == pytest.approx(4 / 24)
    d2[1] = 1
    assert measure.d2_end_correction(d2, 4) == 0
    d2[25] = 0                    # and one lower
    assert measure.d2_end_correction(d2, 4) == pytest.approx(-4 / 24)
    with pytest.raises(MeasureError):
        measure.d2_end_correction(d2, 2)
    with pytest.raises(MeasureError):
        measure.d2_end_correction(d2[:20], 4)


# COMPARATORS
def test_crossings_both_ways():
    time = np.arange(8.0)
    wave = np.array([0, 0, 2, 2, 0, 0, 2, 2])
    assert measure.crossings(time, wave, 1.0) == pytest.approx([1.5, 3.5, 5.5])
    assert measure.crossings(time, wave, 1.5) == pytest.approx([1.75, 3.25, 5.75])


def test_staircase_threshold_midpoint_of_the_change():
    levels = 0.9 + 1e-3 * np.arange(11)
    assert measure.staircase_threshold(levels, levels > 0.9043) == pytest.approx(0.9045)
    assert measure.staircase_threshold(levels - 0.9, levels > 0.9043) == pytest.approx(4.5e-3)
    assert measure.staircase_threshold(levels, levels > 0.9011) == pytest.approx(0.9015)


def test_staircase_bracket_steps_either_side_of_the_change():
    levels = 0.9 + 1e-3 * np.arange(11)
    assert measure.staircase_bracket(levels, levels > 0.9043) == (4, 5)
    assert measure.staircase_bracket(levels, levels > 0.9011) == (1, 2)
    with pytest.raises(MeasureError, match="falls"):
        measure.staircase_bracket(levels, levels < 0.9043)
    with pytest.raises(MeasureError):
        measure.staircase_bracket(levels[:-1], levels > 0.9043)


def test_staircase_threshold_refuses_falling_repeated_or_missing_changes():
    levels = 1e-3 * np.arange(11)
    with pytest.raises(MeasureError, match="falls"):
        measure.staircase_threshold(levels, levels < 4.3e-3)
    with pytest.raises(MeasureError, match="3 times"):
        measure.staircase_threshold(levels, (levels > 4.3e-3) ^ (np.arange(11) == 7))
    with pytest.raises(MeasureError, match="0 times"):
        measure.staircase_threshold(levels, np.ones(11))


def test_staircase_threshold_refuses_garbled_records():
    levels = 1e-3 * np.arange(11)
    bits = levels > 4.3e-3
    with pytest.raises(MeasureError):
        measure.staircase_threshold(levels[::-1], bits)
    with pytest.raises(MeasureError):
        measure.staircase_threshold(levels[:-1], bits)
    with pytest.raises(MeasureError):
        measure.staircase_threshold(np.r_[levels[:-1], np.nan], bits)
    with pytest.raises(MeasureError):
        measure.staircase_threshold(levels, 2 * bits)


def test_threshold_spread_largest_offset_and_crossed_order():
    assert measure.threshold_spread([0, 0.02, 0.05], [-0.005, 0.003, 0.001]) == pytest.approx((0.005, 0.02))
    assert measure.threshold_spread([0, 0.03, 0.05], [0.003, -0.005, 0.001]) == pytest.approx((0.005, 0.02))
    # H below M
    assert measure.threshold_spread([0, 0.03, 0.02], [0, 0, 0]) == pytest.approx((0.0, -0.01))
    with pytest.raises(MeasureError):
        measure.threshold_spread([0, np.nan, 0.05], [0, 0, 0])


TIME = np.linspace(0, 24e-9, 2401)


def _toggles(edges, vdd=1.8):
    """Four selects with SEL8 high at the start; each (select, time) pair toggles one select
    with a 20 ps ramp centred on the time."""
    selects = np.zeros((4, TIME.size))
    selects[1] = vdd
    for select, at in sorted(edges, key=lambda edge: edge[1]):
        ramp = np.clip((TIME - at) / 20e-12 + 0.5, 0, 1)
        start = selects[select][np.searchsorted(TIME, at - 10e-12) - 1]
        selects[select] = np.where(TIME < at - 10e-12, selects[select], start + (vdd - 2 * start) * ramp)
    return selects


def test_d1_select_reads_bubbles_on_the_side_of_m():
    assert [measure.d1_select(*bits) for bits in [(0, 0, 0), (1, 0, 0), (1, 1, 0), (1, 1, 1)]] == [0, 1, 2, 3]
    assert measure.d1_select(1, 0, 1) == 1
    assert measure.d1_select(0, 1, 0) == 2
    assert measure.d1_select(0, 1, 1) == 3


def test_select_settle_takes_the_last_crossing_in_either_order():
    selects = _toggles([(1, 2e-9), (2, 3e-9)])
    assert measure.select_settle(TIME, selects, 1e-9, 20e-9, 1.8, 2) == pytest.approx(2e-9, abs=1e-12)
    selects = _toggles([(2, 2e-9), (1, 3e-9)])
    assert measure.select_settle(TIME, selects, 1e-9, 20e-9, 1.8, 2) == pytest.approx(2e-9, abs=1e-12)
    # a glitch on SEL7 after both counts, and edges outside the window do not
    selects = _toggles([(1, 2e-9), (2, 3e-9), (0, 4e-9), (0, 4.5e-9)])
    assert measure.select_settle(TIME, selects, 1e-9, 20e-9, 1.8, 2) == pytest.approx(3.5e-9, abs=1e-12)
    selects = _toggles([(1, 0.5e-9), (2, 3e-9), (2, 21e-9), (3, 21e-9)])
    assert measure.select_settle(TIME, selects, 1e-9, 20e-9, 1.8, 2) == pytest.approx(2e-9, abs=1e-12)


def test_select_settle_none_when_held_and_fails_off_one_hot():
    assert measure.select_settle(TIME, _toggles([]), 1e-9, 20e-9, 1.8, 1) is None
    with pytest.raises(MeasureError, match="2 selects"):
        measure.select_settle(TIME, _toggles([(2, 3e-9)]), 1e-9, 20e-9, 1.8, 2)
    with pytest.raises(MeasureError, match="0 selects"):
        measure.select_settle(TIME, _toggles([(1, 3e-9)]), 1e-9, 20e-9, 1.8, 2)
    undecided = _toggles([(1, 2e-9), (2, 3e-9)])
    undecided[2, TIME > 19e-9] = 0.9
    with pytest.raises(MeasureError, match="undecided"):
        measure.select_settle(TIME, undecided, 1e-9, 20e-9, 1.8, 2)


def test_select_settle_refuses_a_select_other_than_the_due_one():
    with pytest.raises(measure.WrongSelect, match="select 1 ends high where select 0"):
        measure.select_settle(TIME, _toggles([]), 1e-9, 20e-9, 1.8, 0)
    with pytest.raises(measure.WrongSelect):
        measure.select_settle(TIME, _toggles([(1, 2e-9), (2, 3e-9)]), 1e-9, 20e-9, 1.8, 3)


def test_select_settle_refuses_garbled_records():
    selects = _toggles([(1, 2e-9), (2, 3e-9)])
    with pytest.raises(MeasureError):
        measure.select_settle(TIME, selects, 1e-9, 30e-9, 1.8, 2)
    with pytest.raises(MeasureError):
        measure.select_settle(TIME[:-1], selects, 1e-9, 20e-9, 1.8, 2)
    selects[3, 100] = np.nan
    with pytest.raises(MeasureError):
        measure.select_settle(TIME, selects, 1e-9, 20e-9, 1.8, 2)
    with pytest.raises(MeasureError):
        measure.select_settle(TIME, [], 1e-9, 20e-9, 1.8, 2)


def test_worst_settle_skips_held_cycles():
    assert measure.worst_settle([1e-9, None, 3e-9]) == pytest.approx(3e-9)
    assert measure.worst_settle([3e-9, None, 1e-9]) == pytest.approx(3e-9)
    with pytest.raises(MeasureError):
        measure.worst_settle([None, None])
    with pytest.raises(MeasureError):
        measure.worst_settle([])
