import math

import numpy as np
import pytest

from conftest import assert_fails, figures, run_tool
from rawfile import read_raw
from window import (WindowError, parse_number, pulses, recent_inside, settle_time, settle_time_all,
                    shortest_pulse, window_mean, window_pp, worst_at_rise, worst_block_count)

TAU_RISE = 1e-6     # 1 kOhm, 1 nF
TAU_FALL = 0.5e-6   # 1 kOhm, 0.5 nF
STEP = 1e-6


# SETTLING ON SMALL SIGNALS
def test_settle_interpolates_the_entry():
    t = [0, 1, 2, 3]
    assert settle_time(t, [0, 0.5, 1.0, 1.0], 0.75, 1.25) == pytest.approx(1.5)


def test_settle_from_above_on_uneven_steps():
    t = [0, 1, 3, 4]
    assert settle_time(t, [2, 2, 0, 0], -0.5, 0.5) == pytest.approx(2.5)


def test_settle_counts_the_last_entry():
    t = np.arange(7.0)
    v = [0, 1, 1, 0, 1, 1, 1]
    assert settle_time(t, v, 0.5, 1.5) == pytest.approx(3.5)


def test_settle_inside_from_the_start():
    assert settle_time([2, 3, 4], [1, 1, 1], 0, 2) == 2


def test_settle_never_settled():
    with pytest.raises(WindowError, match="never settled"):
        settle_time([0, 1, 2], [0, 1, 2], 0.5, 1.5)
    with pytest.raises(WindowError, match="never settled"):
        settle_time([0, 1, 2], [0, 1, -2], 0.5, 1.5)


def test_settle_all_takes_the_latest_in_either_order():
    t = np.arange(5.0)
    early = (np.array([0, 1, 1, 1, 1.0]), 0.5, 1.5)
    late = (np.array([0, 0, 0, 1, 1.0]), 0.5, 1.5)
    assert settle_time_all(t, [early, late]) == pytest.approx(2.5)
    assert settle_time_all(t, [late, early]) == pytest.approx(2.5)


def test_settle_all_with_a_boolean_condition():
    t = np.arange(5.0)
    level = (np.array([0, 1, 1, 1, 1.0]), 0.5, 1.5)
    ready = np.array([False, False, True, False, True])
    assert settle_time_all(t, [level, ready]) == 4
    assert settle_time_all(t, [ready, level]) == 4
    assert settle_time_all(t, [np.ones(5, dtype=bool)]) == 0
    with pytest.raises(WindowError, match="never settled"):
        settle_time_all(t, [level, ~ready])
    with pytest.raises(WindowError):
        settle_time_all(t, [])


# WINDOW MEAN AND PEAK TO PEAK
def test_mean_is_weighted_by_time():
    t = [0, 1, 3]
    v = [0, 2, 2]
    assert window_mean(t, v, 0, 3) == pytest.approx(5 / 3)
    assert window_mean(t, v, 0.5, 2) == pytest.approx(2.75 / 1.5)
    assert window_mean(t, [-0.7, -0.7, -0.7], 0.2, 2.9) == pytest.approx(-0.7)


def test_peak_to_peak_interpolates_the_edges():
    t = [0, 1, 2]
    v = [0, 2, -1]
    assert window_pp(t, v, 0, 2) == pytest.approx(3)
    assert window_pp(t, v, 0.5, 1.5) == pytest.approx(1.5)
    assert window_pp(t, v, 1.5, 2) == pytest.approx(1.5)


@pytest.mark.parametrize("t0, t1", [(-0.1, 1), (1, 3.1), (2, 1), (1, 1)])
def test_window_outside_the_data(t0, t1):
    with pytest.raises(WindowError):
        window_mean([0, 1, 3], [0, 2, 2], t0, t1)
    with pytest.raises(WindowError):
        window_pp([0, 1, 3], [0, 2, 2], t0, t1)


def test_numbers_with_suffixes():
    assert parse_number("2u") == pytest.approx(2e-6)
    assert parse_number("-0.75") == -0.75
    assert parse_number("1meg") == 1e6
    assert parse_number("5n") == pytest.approx(5e-9)
    assert parse_number("1e-6") == 1e-6
    for bad in ("x", "inf", "nan", "2us"):
        with pytest.raises(WindowError):
            parse_number(bad)


# RC STEPS
@pytest.mark.parametrize("tolerance", [1e-2, 1e-3])
def test_rc_settling_matches_tau_ln(rc_raw, tolerance):
    raw = read_raw(rc_raw["raw"])
    rise = settle_time(raw.time, raw["rise"], 1 - tolerance, 1 + tolerance) - STEP
    fall = settle_time(raw.time, raw["fall"], -tolerance, tolerance) - STEP
    assert rise == pytest.approx(TAU_RISE * math.log(1 / tolerance), rel=0.01)
    assert fall == pytest.approx(TAU_FALL * math.log(1 / tolerance), rel=0.01)


def test_rc_mean_and_peak_to_peak(rc_raw):
    raw = read_raw(rc_raw["raw"])
    t0, t1 = 2e-6, 4e-6
    a, b = math.exp(-(t0 - STEP) / TAU_RISE), math.exp(-(t1 - STEP) / TAU_RISE)
    mean = 1 - TAU_RISE / (t1 - t0) * (a - b)
    assert window_mean(raw.time, raw["rise"], t0, t1) == pytest.approx(mean, rel=0.002)
    assert window_pp(raw.time, raw["rise"], t0, t1) == pytest.approx(a - b, rel=0.002)


# COMMAND LINE
@pytest.mark.parametrize("kind", ["raw", "ascii"])
def test_cli_settle_both_edges(rc_raw, kind):
    result = run_tool("window.py", "--raw", rc_raw[kind],
                      "--settle", "v(rise):0.99:1.01", "--settle", "fall:-0.01:0.01", "--from", "1u",
                      "--scale", "1e6", "--name", "t_both_us",
                      "--settle", "fall:-0.01:0.01", "--from", "1u", "--scale", "1e6", "--name", "t_fall_us",
                      "--settle", "rise:0.99:", "--name", "t_rise_s")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["t_both_us"] == pytest.approx(math.log(100), rel=0.01)
    assert found["t_fall_us"] == pytest.approx(0.5 * math.log(100), rel=0.01)
    assert found["t_rise_s"] == pytest.approx(STEP + TAU_RISE * math.log(100), rel=0.01)


def test_cli_mean_and_peak_to_peak(rc_raw):
    result = run_tool("window.py", "--raw", rc_raw["raw"],
                      "--mean", "rise:2u:4u", "--name", "rise_mean_v",
                      "--pp", "rise:2u:4u", "--scale", "1e3", "--name", "rise_pp_mv",
                      "--mean", "fall:11u:12u", "--scale", "1e3", "--name", "fall_mean_mv")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    a, b = math.exp(-1), math.exp(-3)
    assert found["rise_mean_v"] == pytest.approx(1 - 0.5 * (a - b), rel=0.002)
    assert found["rise_pp_mv"] == pytest.approx(1e3 * (a - b), rel=0.002)
    assert found["fall_mean_mv"] == pytest.approx(1e3 * 0.5 * (math.exp(-20) - math.exp(-22)), abs=1e-3)


@pytest.mark.parametrize("arguments, message", [
    (["--settle", "rise:1.5:2", "--name", "t"], "never settled"),
    (["--settle", "rise:0.99:1.01", "--name", "t", "--settle", "fall:0.5:0.6", "--name", "u"], "never settled"),
    (["--mean", "rise:2u:13u", "--name", "m"], "outside the run"),
    (["--pp", "rise:-1u:2u", "--name", "p"], "outside the run"),
    (["--mean", "vbb:2u:4u", "--name", "m"], "vbb"),
])
def test_cli_failures_print_no_figure(rc_raw, arguments, message):
    result = run_tool("window.py", "--raw", rc_raw["raw"], *arguments)
    assert_fails(result, message)
    assert result.returncode == 1


def test_cli_missing_file(tmp_path):
    assert_fails(run_tool("window.py", "--raw", tmp_path / "none.raw", "--mean", "a:0:1", "--name", "m"),
                 "cannot read")


@pytest.mark.parametrize("arguments", [
    [],
    ["--mean", "rise:2u:4u", "--name", "m"],
    ["--raw", "x.raw"],
    ["--raw", "x.raw", "--mean", "rise:2u:4u"],
    ["--raw", "x.raw", "--mean", "rise:2u", "--name", "m"],
    ["--raw", "x.raw", "--mean", "rise:2u:4u", "--pp", "rise:2u:4u", "--name", "m"],
    ["--raw", "x.raw", "--settle", "rise:0:1", "--mean", "rise:2u:4u", "--name", "m"],
    ["--raw", "x.raw", "--mean", "rise:2u:4u", "--from", "1u", "--name", "m"],
    ["--raw", "x.raw", "--settle", "rise:zero:1", "--name", "m"],
    ["--raw", "x.raw", "--at-rise", "ready:0.5", "--target", "-0.7", "--name", "m"],
    ["--raw", "x.raw", "--at-rise", "ready:0.5", "--of", "vbb", "--name", "m"],
    ["--raw", "x.raw", "--at-rise", "ready", "--of", "vbb", "--target", "-0.7", "--name", "m"],
    ["--raw", "x.raw", "--mean", "rise:2u:4u", "--of", "vbb", "--name", "m"],
    ["--raw", "x.raw", "--bogus", "1"],
])
def test_cli_usage_errors(arguments):
    result = run_tool("window.py", *arguments)
    assert_fails(result)
    assert result.returncode == 2


def test_cli_help():
    result = run_tool("window.py", "--help")
    assert result.returncode == 0
    assert "--settle NODE:LO:HI" in result.stdout
    assert figures(result.stdout) == {}


# RECENT VISITS
def test_recent_inside_on_a_periodic_dip():
    # dips below -0.9 at t = 2, 5 and 8 only; a span of 3.5 bridges the gaps, 2.5 does not
    t = np.arange(11.0)
    v = np.zeros(11)
    v[[2, 5, 8]] = -1.0
    wide = recent_inside(t, v, -np.inf, -0.9, 3.5)
    assert not wide[:2].any() and wide[2:].all()
    narrow = recent_inside(t, v, -np.inf, -0.9, 2.5)
    assert list(np.flatnonzero(~narrow)) == [0, 1]
    narrow = recent_inside(t, v, -np.inf, -0.9, 1.5)
    assert list(np.flatnonzero(~narrow)) == [0, 1, 4, 7, 10]
    assert settle_time_all(t, [wide]) == 2
    with pytest.raises(WindowError, match="never settled"):
        settle_time_all(t, [recent_inside(t, v, -np.inf, -0.9, 1.5)])


def test_recent_inside_sign_of_the_window():
    # the same dips read against a window above zero never count
    t = np.arange(6.0)
    v = np.array([0, -1, 0, -1, 0, -1.0])
    assert not recent_inside(t, v, 0.5, np.inf, 10).any()
    assert recent_inside(t, -v, 0.5, np.inf, 10)[1:].all()
    with pytest.raises(WindowError):
        recent_inside(t, v, -2, 2, 0)


def test_cli_recent_joins_the_settle(tmp_path):
    from conftest import write_raw
    t = np.arange(0, 100e-9, 1e-9)
    level = np.where(t >= 30e-9, -0.7, 0.0)
    latch = np.where((t >= 60e-9) & (np.round(t * 1e9) % 10 == 0), -1.1, 0.0)
    path = tmp_path / "latch.raw"
    write_raw(path, t, {"v(vbb)": level, "latch": latch})
    out = run_tool("window.py", "--raw", str(path), "--settle", "vbb:-0.75:-0.65",
                   "--recent", "latch::-0.9:15n", "--scale", "1e9", "--name", "t_ns")
    assert figures(out.stdout) == {"t_ns": pytest.approx(60.0)}
    out = run_tool("window.py", "--raw", str(path), "--settle", "vbb:-0.75:-0.65",
                   "--scale", "1e9", "--name", "t_ns")
    assert figures(out.stdout)["t_ns"] == pytest.approx(29.5, abs=0.6)
    result = run_tool("window.py", "--raw", str(path), "--recent", "latch::-0.9:15n", "--name", "t")
    assert result.returncode == 2 and figures(result.stdout) == {}


# VALUE AT RISING EDGES
def test_at_rise_interpolates_the_rising_crossing():
    # rises through 0.5 at t = 2.25 and falls through it at t = 6.5; the probed node is 2t
    t = np.arange(10.0)
    trigger = np.array([0, 0, 0, 2, 2, 2, 1, 0, 0, 0.0])
    assert worst_at_rise(t, trigger, 0.5, 2 * t, 0) == pytest.approx(4.5)
    assert worst_at_rise(t, trigger, 1.5, 2 * t, 0) == pytest.approx(5.5)


@pytest.mark.parametrize("order", [1, -1])
def test_at_rise_takes_the_value_farthest_from_the_target(order):
    # three pulses; the probed node holds a different level during each rise
    t = np.arange(12.0)
    trigger = np.array([0, 1, 1, 0, 0, 1, 1, 0, 0, 1, 1, 0.0])
    levels = [-0.72, -0.62, -0.69][::order]
    values = np.repeat(levels, 4)
    assert worst_at_rise(t, trigger, 0.5, values, -0.7) == pytest.approx(-0.62)
    levels = [-0.80, -0.62, -0.71][::order]
    assert worst_at_rise(t, trigger, 0.5, np.repeat(levels, 4), -0.7) == pytest.approx(-0.80)


@pytest.mark.parametrize("trigger", [
    [0, 0, 0, 0.0],     # never high
    [1, 1, 0, 0.0],     # high from the start, then only falls
    [0, 0.4, 0.3, 0.0],  # short of the level
])
def test_at_rise_without_a_rising_edge_fails(trigger):
    t = np.arange(4.0)
    with pytest.raises(WindowError, match="never rises"):
        worst_at_rise(t, trigger, 0.5, np.zeros(4), 0)


def test_cli_at_rise(tmp_path):
    from conftest import write_raw
    t = np.arange(0, 100e-9, 1e-9)
    vbb = -0.01e9 * t
    ready = np.where((t >= 20.5e-9) & (t < 40.5e-9) | (t >= 70.5e-9), 1.2, 0.0)
    path = tmp_path / "ready.raw"
    write_raw(path, t, {"v(vbb)": vbb, "v(ready)": ready})
    out = run_tool("window.py", "--raw", str(path), "--at-rise", "ready:0.6", "--of", "vbb", "--target", "-0.5",
                   "--scale", "1e3", "--name", "vbb_ready_mv")
    assert out.returncode == 0, out.stderr
    assert figures(out.stdout) == {"vbb_ready_mv": pytest.approx(-205.0)}
    flat = tmp_path / "flat.raw"
    write_raw(flat, t, {"v(vbb)": vbb, "v(ready)": np.full_like(t, 1.2)})
    result = run_tool("window.py", "--raw", str(flat), "--at-rise", "ready:0.6", "--of", "vbb", "--target", "-0.7",
                      "--name", "vbb_ready_v")
    assert_fails(result, "never rises")
    assert result.returncode == 1


# PULSES
def _clock_train(t, starts, widths, edge=0.5):
    """A train of trapezoid pulses from 0 to 1 with the given starts and flat widths."""
    v = np.zeros_like(t)
    for start, width in zip(starts, widths):
        rise = np.clip((t - start) / edge, 0, 1)
        fall = np.clip((t - start - edge - width) / edge, 0, 1)
        v = np.maximum(v, rise - fall)
    return v


def test_pulses_interpolate_both_edges():
    # a pulse whose 0.5 crossings lie a third of a step after 10 and after 17
    t = np.arange(30.0)
    v = np.zeros(30)
    v[11:17] = 1.0
    v[10], v[17] = 0.25, 0.75
    assert pulses(t, v, 0.5, 0, 29) == [(pytest.approx(10 + 1 / 3), pytest.approx(17 + 1 / 3))]
    assert shortest_pulse(t, v, 0.5, 0, 29) == pytest.approx(7.0)


def test_one_pulse_a_block_and_its_runt():
    # one 20-long pulse in every block of 100; a runt of 2 after the third
    t = np.arange(0, 600, 0.25)
    starts = [25, 125, 225, 260, 325, 425]
    widths = [20, 20, 20, 2, 20, 20]
    v = _clock_train(t, starts, widths)
    assert worst_block_count(t, v, 0.5, 0, 500, 100, 1) == 2
    assert shortest_pulse(t, v, 0.5, 0, 500) == pytest.approx(2.5)
    assert worst_block_count(t, v, 0.5, 300, 500, 100, 1) == 1
    assert shortest_pulse(t, v, 0.5, 300, 500) == pytest.approx(20.5)


def test_a_block_without_a_pulse_counts_zero():
    t = np.arange(0, 400.25, 0.25)
    v = _clock_train(t, [25, 225, 325], [20, 20, 20])
    assert worst_block_count(t, v, 0.5, 0, 400, 100, 1) == 0
    # one block with none and one with two: the tie goes to the larger count
    v = _clock_train(t, [25, 225, 260, 325], [20, 20, 20, 20])
    assert worst_block_count(t, v, 0.5, 0, 400, 100, 1) == 2
    assert worst_block_count(t, np.zeros_like(t), 0.5, 0, 400, 100, 1) == 0


def test_a_pulse_that_rose_before_the_window_is_not_counted():
    t = np.arange(0, 300, 0.25)
    v = _clock_train(t, [90, 210], [20, 20])
    assert worst_block_count(t, v, 0.5, 100, 200, 100, 1) == 0
    assert pulses(t, v, 0.5, 100, 200) == []
    with pytest.raises(WindowError, match="no pulse rises"):
        shortest_pulse(t, v, 0.5, 100, 200)


@pytest.mark.parametrize("t0, t1, block", [(0, 250, 100), (0, 300, 0), (0, 50, 100)])
def test_blocks_must_fill_the_window(t0, t1, block):
    t = np.arange(0, 400.25, 0.25)
    with pytest.raises(WindowError):
        worst_block_count(t, _clock_train(t, [25], [20]), 0.5, t0, t1, block, 1)


def test_truncated_pulse_fails():
    # the last pulse rises inside the window and the run ends before it falls
    t = np.arange(0, 232, 0.25)
    v = _clock_train(t, [25, 125, 225], [20, 20, 20])
    with pytest.raises(WindowError, match="has not fallen"):
        shortest_pulse(t, v, 0.5, 0, 230)
    with pytest.raises(WindowError, match="has not fallen"):
        worst_block_count(t, v, 0.5, 30, 230, 100, 1)
    with pytest.raises(WindowError, match="outside the run"):
        shortest_pulse(t, v, 0.5, 0, 300)


def test_rc_step_is_a_pulse_that_never_falls(rc_raw):
    # the rising RC step crosses 0.5 at 1 us + tau ln 2 and stays up; the falling one starts high
    raw = read_raw(rc_raw["raw"])
    with pytest.raises(WindowError, match="has not fallen"):
        shortest_pulse(raw.time, raw["rise"], 0.5, 0, 10e-6)
    with pytest.raises(WindowError, match="no pulse rises"):
        shortest_pulse(raw.time, raw["fall"], 0.5, 0, 10e-6)
    assert pulses(raw.time, raw["rise"], 0.5, 0, 1.5e-6) == []
    assert worst_block_count(raw.time, raw["fall"], 0.5, 0, 10e-6, 2e-6, 1) == 0


def test_cli_pulses_and_shortest(tmp_path):
    from conftest import write_raw
    t = np.linspace(0, 1000e-9, 10001)
    clock = _clock_train(t * 1e9, [25, 225, 260, 425, 625, 985], [20, 20, 2, 20, 20, 20]) * 1.1
    path = tmp_path / "clock.raw"
    write_raw(path, t, {"v(xdut.cmpck)": clock})
    out = run_tool("window.py", "--raw", str(path),
                   "--pulses", "xdut.cmpck:0:800n", "--level", "0.55", "--block", "200n", "--target", "1",
                   "--name", "cmpck_pulses",
                   "--shortest", "xdut.cmpck:0:800n", "--level", "0.55", "--scale", "1e9", "--name", "cmpck_min_ns",
                   "--shortest", "xdut.cmpck:400n:800n", "--level", "0.55", "--scale", "1e9", "--name", "late_ns")
    assert out.returncode == 0, out.stderr
    assert figures(out.stdout) == {"cmpck_pulses": 2, "cmpck_min_ns": pytest.approx(2.5, abs=1e-6),
                                   "late_ns": pytest.approx(20.5, abs=1e-6)}
    result = run_tool("window.py", "--raw", str(path),
                      "--shortest", "xdut.cmpck:800n:990n", "--level", "0.55", "--name", "cut")
    assert_fails(result, "has not fallen")
    assert result.returncode == 1


@pytest.mark.parametrize("arguments", [
    ["--pulses", "a:0:1u", "--level", "0.5", "--block", "100n", "--name", "m"],
    ["--pulses", "a:0:1u", "--level", "0.5", "--target", "1", "--name", "m"],
    ["--pulses", "a:0:1u", "--block", "100n", "--target", "1", "--name", "m"],
    ["--pulses", "a:0:1u", "--level", "0.5", "--block", "100n", "--target", "1", "--scale", "2", "--name", "m"],
    ["--shortest", "a:0:1u", "--name", "m"],
    ["--shortest", "a:0:1u", "--level", "0.5", "--block", "100n", "--name", "m"],
    ["--shortest", "a:0:1u", "--level", "0.5", "--target", "1", "--name", "m"],
    ["--mean", "a:0:1u", "--level", "0.5", "--name", "m"],
    ["--shortest", "a:0:1u", "--level", "0.5", "--level", "0.6", "--name", "m"],
    ["--pulses", "a:0:1u", "--shortest", "a:0:1u", "--level", "0.5", "--name", "m"],
])
def test_cli_pulse_usage_errors(arguments):
    result = run_tool("window.py", "--raw", "x.raw", *arguments)
    assert_fails(result)
    assert result.returncode == 2
