"""Waveform measures"""

import pytest

from monopitch.study.figures import Report, ratio, worse
from monopitch.study.waves import MeasureError, Wave, crossing, delay, excursion, settled, transition


def ramp(name, start, stop, low, high, end=10.0):
    """A wave at low until start, ramping to high at stop, then flat to end."""
    return Wave(name, (0.0, start, stop, end), (low, low, high, high))


def pulse(name, points):
    times, values = zip(*points)
    return Wave(name, tuple(times), tuple(values))


def test_crossing_interpolates_and_picks_the_edge():
    wave = pulse("v", [(0, 0), (1, 1), (2, 0), (3, 1)])
    print("rise, fall and the second rise of a triangle")
    assert crossing(wave, 0.5, "rise") == pytest.approx(0.5)
    assert crossing(wave, 0.5, "fall") == pytest.approx(1.5)
    assert crossing(wave, 0.5, "rise", nth=2) == pytest.approx(2.5)
    assert crossing(wave, 0.5, "either", start=1.0) == pytest.approx(1.5)


def test_missing_crossing_fails():
    wave = ramp("flat", 1, 2, 0.0, 0.4)
    with pytest.raises(MeasureError):
        crossing(wave, 0.5, "rise")
    with pytest.raises(MeasureError):
        crossing(ramp("v", 1, 2, 0, 1), 0.5, "rise", nth=2)


def test_garbled_waves_fail():
    with pytest.raises(MeasureError):
        Wave("short", (0.0,), (1.0,))
    with pytest.raises(MeasureError):
        Wave("uneven", (0.0, 1.0), (1.0,))
    with pytest.raises(MeasureError):
        Wave("backwards", (0.0, 2.0, 1.0), (0.0, 0.0, 0.0))
    with pytest.raises(MeasureError):
        Wave("nan", (0.0, 1.0), (0.0, float("nan")))
    with pytest.raises(MeasureError):
        crossing(ramp("v", 1, 2, 0, 1), 0.5, "sideways")


def test_delay_and_transition():
    cause = ramp("a", 1.0, 2.0, 0.0, 1.0)
    effect = ramp("y", 3.0, 4.0, 1.0, 0.0)
    print("delay from a rising cause to a falling effect, and the 20-80 % time")
    assert delay(cause, "rise", effect, "fall", 0.5) == pytest.approx(2.0)
    assert transition(cause, "rise", 0.2, 0.8) == pytest.approx(0.6)
    assert transition(effect, "fall", 0.2, 0.8) == pytest.approx(0.6)
    with pytest.raises(MeasureError):
        delay(cause, "fall", effect, "fall", 0.5)


def test_excursion_just_under_and_past_a_width():
    # a glitch of 7.9 and of 8.1 units above half of a unit supply
    for width in (7.9, 8.1):
        wave = pulse("g", [(0, 0), (10, 0), (10.0001, 1), (10 + width, 1), (10.0002 + width, 0), (40, 0)])
        found = excursion(wave, 0.5, "above", 0, 40)
        print(f"glitch of {width}: {found:.4f}")
        assert found == pytest.approx(width + 0.0001, abs=1e-3)
    assert excursion(wave, 0.5, "above", 0, 40) / 80 > 0.1 > 7.9001 / 80


def test_excursion_counts_a_dip_and_the_widest_of_two():
    wave = pulse("g", [(0, 1), (5, 1), (6, 0), (7, 1), (10, 1), (11, 0), (14, 0), (15, 1), (20, 1)])
    print("two dips, 1 and 4 wide")
    assert excursion(wave, 0.5, "below", 0, 20) == pytest.approx(4.0)
    reversed_wave = pulse("g", [(0, 1), (5, 1), (6, 0), (9, 0), (10, 1), (11, 0), (12, 1), (20, 1)])
    assert excursion(reversed_wave, 0.5, "below", 0, 20) == pytest.approx(4.0)
    assert excursion(wave, 0.5, "above", 5.5, 6.5) == 0.0
    assert excursion(wave, 0.5, "below", 12, 20) == pytest.approx(2.5)


def test_settled_band():
    wave = pulse("q", [(0, 0), (1, 0.17), (2, 0)])
    assert settled(wave, 0.0, 0.18, 0, 2)
    assert not settled(wave, 0.0, 0.16, 0, 2)


def test_worse_picks_the_greater_in_both_orders():
    assert worse({"rise": 2.0, "fall": 1.0}) == ("rise", 2.0)
    assert worse({"rise": 1.0, "fall": 2.0}) == ("fall", 2.0)
    with pytest.raises(MeasureError):
        worse({})
    with pytest.raises(MeasureError):
        worse({"rise": float("nan"), "fall": 1.0})


def test_ratio_and_report_refuse_bad_values(capsys):
    assert ratio("x", 1.0, 4.0) == 0.25
    with pytest.raises(MeasureError):
        ratio("x", 1.0, 0.0)
    report = Report()
    report.ps("delay", 1.5e-10)
    assert capsys.readouterr().out == "delay_ps = 150\n"
    with pytest.raises(MeasureError):
        report.add("delay_ps", 1.0)
    with pytest.raises(MeasureError):
        report.add("other", float("inf"))


def test_excursion_ignores_rounding_at_a_crossing():
    wave = pulse("g", [(0, 0), (1, 1), (5, 1), (6, 0)])
    start = crossing(wave, 0.5, "rise")
    print("a span that starts on the interpolated crossing of a clean pulse")
    assert excursion(wave, 0.5, "below", start, 5.5) == 0.0
    assert excursion(wave, 0.5, "below", start - 0.01, 5.5) == pytest.approx(0.01)
