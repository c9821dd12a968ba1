import numpy as np
import pytest

from dovik.spice.waves import WaveError, charge, crossings, last_crossing, leakage_charge, settled, transition

NS = 1e-9


# crossings

def test_rising_ramp_crossing_is_interpolated():
    time = [0, 1 * NS, 3 * NS, 4 * NS]
    volts = [0.0, 0.0, 0.5, 0.5]
    assert crossings(time, volts, 0.1, "rise") == pytest.approx([1.4 * NS], rel=1e-12)
    assert crossings(time, volts, 0.25, "rise") == pytest.approx([2 * NS], rel=1e-12)
    assert crossings(time, volts, 0.1, "fall") == []


def test_falling_ramp_crossing_is_interpolated():
    time = [0, 2 * NS, 6 * NS]
    volts = [0.5, 0.5, 0.0]
    assert crossings(time, volts, 0.4, "fall") == pytest.approx([2.8 * NS], rel=1e-12)
    assert crossings(time, volts, 0.4, "rise") == []


# A delay is taken where the waveform passes the level, so a sample exactly on the level is a crossing only
# when the waveform goes on to the other side. Each touch below turns back, once from the side the edge
# starts on and once from the side it ends on, so counting a sample on the level as past it, or as short
# of it, finds a crossing that is not there.
ON_LEVEL = {
    "rise": {"through": [0.0, 0.25, 0.5], "touch from the start side": [0.0, 0.25, 0.0, 0.5],
             "touch from the end side": [0.0, 0.5, 0.25, 0.5]},
    "fall": {"through": [0.5, 0.25, 0.0], "touch from the start side": [0.5, 0.25, 0.5, 0.0],
             "touch from the end side": [0.5, 0.0, 0.25, 0.0]},
}


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_sample_on_the_level_counts_once(edge):
    assert crossings([0, 1, 2], ON_LEVEL[edge]["through"], 0.25, edge) == pytest.approx([1.0])


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_touch_from_the_start_side_is_no_crossing(edge):
    volts = ON_LEVEL[edge]["touch from the start side"]
    assert crossings([0, 1, 2, 3], volts, 0.25, edge) == pytest.approx([2.5])
    assert last_crossing([0, 1, 2, 3], volts, 0.25, edge, "the output") == pytest.approx(2.5)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_touch_from_the_end_side_is_no_crossing(edge):
    volts = ON_LEVEL[edge]["touch from the end side"]
    assert crossings([0, 1, 2, 3], volts, 0.25, edge) == pytest.approx([0.5])
    assert last_crossing([0, 1, 2, 3], volts, 0.25, edge, "the output") == pytest.approx(0.5)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_samples_resting_on_the_level_cross_at_the_first(edge):
    volts = ON_LEVEL[edge]["through"]
    volts = volts[:2] + [0.25, 0.25] + volts[2:]
    assert crossings([0, 1, 2, 3, 4], volts, 0.25, edge) == pytest.approx([1.0])


@pytest.mark.parametrize("edge, volts", [("rise", [0.0, 0.1, 0.25]), ("fall", [0.5, 0.4, 0.25]),
                                         ("rise", [0.25, 0.5, 0.5]), ("fall", [0.25, 0.0, 0.0])],
                         ids=["rise ends on it", "fall ends on it", "rise starts on it", "fall starts on it"])
def test_level_at_either_end_of_the_run_is_no_crossing(edge, volts):
    assert crossings([0, 1, 2], volts, 0.25, edge) == []
    with pytest.raises(WaveError, match="never crosses"):
        last_crossing([0, 1, 2], volts, 0.25, edge, "the output")


def test_every_crossing_is_found_in_order():
    time = np.arange(7.0)
    volts = [0.0, 1.0, 0.0, 1.0, 0.0, 1.0, 1.0]
    assert crossings(time, volts, 0.5, "rise") == pytest.approx([0.5, 2.5, 4.5])
    assert crossings(time, volts, 0.5, "fall") == pytest.approx([1.5, 3.5])
    assert last_crossing(time, volts, 0.5, "rise", "the output") == pytest.approx(4.5)


def test_waveform_that_never_crosses_fails():
    time, volts = [0, 1, 2], [0.0, 0.2, 0.24]
    assert crossings(time, volts, 0.25, "rise") == []
    with pytest.raises(WaveError, match="the output never crosses 0.25 V on its rise"):
        last_crossing(time, volts, 0.25, "rise", "the output")


@pytest.mark.parametrize("time, volts, message", [
    ([0, 2, 1], [0.0, 0.5, 1.0], "time runs backwards"),
    ([0, 1, 2], [0.0, 1.0], "one time for each"),
    ([0], [0.0], "at least two samples"),
    ([], [], "at least two samples"),
    ([0, 1, 2], [0.0, np.nan, 1.0], "not a finite number"),
    ([0, 1, 2], [0.0, np.inf, 1.0], "not a finite number"),
], ids=["backwards", "lengths", "one sample", "empty", "nan", "infinite"])
def test_malformed_waveform_fails(time, volts, message):
    with pytest.raises(WaveError, match=message):
        crossings(time, volts, 0.5, "rise")


def test_unknown_edge_fails():
    with pytest.raises(WaveError, match="neither rise nor fall"):
        crossings([0, 1], [0.0, 1.0], 0.5, "up")


# delay and slew

def ramp(time, start, stop, first, last):
    return np.interp(time, [start, stop], [first, last])


TIME = np.linspace(0, 10 * NS, 1001)


def test_falling_output_after_rising_input():
    volts_in = ramp(TIME, 1 * NS, 2 * NS, 0.0, 1.0)
    volts_out = ramp(TIME, 2 * NS, 4 * NS, 1.0, 0.0)
    delay, slew = transition(TIME, volts_in, volts_out, 1.0, "rise", "fall")
    assert delay == pytest.approx(1.5 * NS, rel=1e-9)
    assert slew == pytest.approx(1.2 * NS, rel=1e-9)


def test_rising_output_after_falling_input():
    volts_in = ramp(TIME, 1 * NS, 3 * NS, 0.5, 0.0)
    volts_out = ramp(TIME, 3 * NS, 8 * NS, 0.0, 0.5)
    delay, slew = transition(TIME, volts_in, volts_out, 0.5, "fall", "rise")
    assert delay == pytest.approx(3.5 * NS, rel=1e-9)
    assert slew == pytest.approx(3.0 * NS, rel=1e-9)


def test_other_thresholds():
    volts_in = ramp(TIME, 0, 1 * NS, 0.0, 1.0)
    volts_out = ramp(TIME, 1 * NS, 5 * NS, 0.0, 1.0)
    delay, slew = transition(TIME, volts_in, volts_out, 1.0, "rise", "rise", lower=0.1, upper=0.9, middle=0.4)
    assert delay == pytest.approx(2.2 * NS, rel=1e-9)
    assert slew == pytest.approx(3.2 * NS, rel=1e-9)


def test_glitch_uses_the_last_crossings():
    # the output dips through 50% and back before its real fall
    times = np.array([0, 1, 2, 3, 4, 5, 6, 7, 10]) * NS
    volts_in = np.array([0, 1, 1, 1, 1, 1, 1, 1, 1], float)
    volts_out = np.array([1, 1, 0.3, 1, 1, 1, 0, 0, 0], float)
    delay, slew = transition(times, volts_in, volts_out, 1.0, "rise", "fall")
    assert delay == pytest.approx(5.0 * NS, rel=1e-9)
    # the output is read on the cubic x^3/3 - x^2/2 - 5x/6 + 1 through the samples at 4 to 7 ns, which
    # crosses 0.8 at x = 0.21603 and 0.2 at x = 0.78397
    assert slew == pytest.approx(0.567938 * NS, rel=1e-5)


def test_output_moving_the_wrong_way_fails():
    volts_in = ramp(TIME, 1 * NS, 2 * NS, 0.0, 1.0)
    volts_out = ramp(TIME, 2 * NS, 4 * NS, 0.0, 1.0)
    with pytest.raises(WaveError, match="the output never crosses"):
        transition(TIME, volts_in, volts_out, 1.0, "rise", "fall")


def test_output_short_of_the_upper_threshold_fails():
    volts_in = ramp(TIME, 1 * NS, 2 * NS, 0.0, 1.0)
    volts_out = ramp(TIME, 2 * NS, 4 * NS, 0.0, 0.79)
    with pytest.raises(WaveError, match="never crosses 0.8 V"):
        transition(TIME, volts_in, volts_out, 1.0, "rise", "rise")


def test_still_input_fails():
    volts_out = ramp(TIME, 2 * NS, 4 * NS, 1.0, 0.0)
    with pytest.raises(WaveError, match="the input never crosses"):
        transition(TIME, np.zeros_like(TIME), volts_out, 1.0, "rise", "fall")


@pytest.mark.parametrize("final, edge, expected", [
    (0.496, "rise", True), (0.494, "rise", False), (0.004, "fall", True), (0.006, "fall", False),
], ids=["rise inside", "rise past", "fall inside", "fall past"])
def test_settled_within_one_percent(final, edge, expected):
    assert settled([0.25, final], 0.5, edge) is expected


# charge

def test_charge_of_a_constant():
    time = np.linspace(0, 10, 11)
    assert charge(time, np.full(11, 2.0)) == pytest.approx(20.0)
    assert charge(time, np.full(11, 2.0), 2.5, 5.25) == pytest.approx(5.5)


def test_charge_of_a_triangle_inside_the_run():
    time, current = [0, 2, 4, 6], [0.0, 4.0, 0.0, 0.0]
    assert charge(time, current) == pytest.approx(8.0)
    assert charge(time, current, 1, 3) == pytest.approx(6.0)
    assert charge(time, current, 1, 1.5) == pytest.approx(1.25)
    assert charge(time, current, 2, 2) == 0.0


def test_negative_charge_keeps_its_sign():
    assert charge([0, 1, 2], [0.0, -2.0, 0.0]) == pytest.approx(-2.0)


@pytest.mark.parametrize("start, stop", [(-0.1, 3), (1, 6.1), (3, 1), (7, 8)],
                         ids=["before", "after", "reversed", "beyond"])
def test_window_outside_the_run_fails(start, stop):
    with pytest.raises(WaveError, match="outside the run"):
        charge([0, 2, 4, 6], [0.0, 4.0, 0.0, 0.0], start, stop)


def test_malformed_current_fails():
    with pytest.raises(WaveError, match="one time for each"):
        charge([0, 1, 2], [0.0, 1.0])


# crossings on cubics

def edge(time, width=3 * NS):
    return 0.5 * (1 + np.tanh((np.asarray(time) - 10 * NS) / width))


@pytest.mark.parametrize("level", [0.1, 0.2, 0.5, 0.8, 0.9])
def test_cubic_follows_a_curved_edge(level):
    time = np.arange(0, 21) * NS
    exact = 10 * NS + 3 * NS * np.arctanh(2 * level - 1)
    linear, = crossings(time, edge(time), level, "rise")
    cubic, = crossings(time, edge(time), level, "rise", order=3)
    assert abs(cubic - exact) < 0.01 * NS
    if level != 0.5:
        assert abs(linear - exact) > 3 * abs(cubic - exact)


def test_cubic_falling_edge():
    time = np.arange(0, 21) * NS
    exact = 10 * NS + 3 * NS * np.arctanh(2 * 0.8 - 1)
    cubic, = crossings(time, 1 - edge(time), 0.2, "fall", order=3)
    assert cubic == pytest.approx(exact, abs=0.01 * NS)


def test_cubic_on_a_straight_ramp_is_exact():
    time = np.array([0, 1, 2, 3, 4, 5]) * NS
    volts = np.array([0, 0.1, 0.3, 0.5, 0.7, 0.9])
    assert crossings(time[1:], volts[1:], 0.4, "rise", order=3) == pytest.approx([2.5 * NS], rel=1e-9)


def test_cubic_falls_back_where_the_samples_turn():
    # an overshoot beside the crossing, so the four samples do not all rise
    time = np.array([0, 1, 2, 3]) * NS
    volts = np.array([0.3, 0.2, 0.6, 0.55])
    assert crossings(time, volts, 0.4, "rise", order=3) == pytest.approx([1.5 * NS], rel=1e-9)


def test_cubic_at_the_ends_is_linear():
    time = np.array([0, 1, 2]) * NS
    volts = np.array([0.0, 0.2, 0.9])
    assert crossings(time, volts, 0.1, "rise", order=3) == pytest.approx([0.5 * NS], rel=1e-9)


def test_unknown_order_fails():
    with pytest.raises(WaveError, match="order 2 is neither 1 nor 3"):
        crossings([0, 1], [0, 1], 0.5, "rise", order=2)



# leakage over a run

def test_leakage_charge_by_hand():
    assert leakage_charge(2.0, 3.0, 4.0, 10.0) == pytest.approx(2 * 4 + 3 * 6)
    assert leakage_charge(3.0, 2.0, 4.0, 10.0) == pytest.approx(3 * 4 + 2 * 6)


@pytest.mark.parametrize("middle", [-1e-12, 10.000001])
def test_leakage_middle_outside_the_run_fails(middle):
    with pytest.raises(WaveError, match="outside the run"):
        leakage_charge(2.0, 3.0, middle, 10.0)
