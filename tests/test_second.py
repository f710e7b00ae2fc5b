"""Probe figures against a second deck."""

import pytest

from conftest import CASES
from monopitch.study import second

FOLDER = CASES / "second"


def report(text):
    print(f"second deck: {text}", flush=True)


# limits
@pytest.mark.parametrize("value, missed", [(101.0, []), (101.1, ["x"])])
def test_limit_of_one_percent(value, missed):
    _, misses = second.compare([("x", value, 100.0)], 0.01)
    report(f"{value} against 100.0: misses {misses}")
    assert misses == missed


@pytest.mark.parametrize("probe, other", [(100.0, 200.0), (200.0, 100.0)])
def test_factor_of_two_fails_in_both_orders(probe, other):
    _, misses = second.compare([("x", probe, other)], 0.01)
    report(f"{probe} against {other}: misses {misses}")
    assert misses == ["x"]


def test_swapped_edges_fail():
    pairs = [("rise", 104.8, 102.7), ("fall", 102.7, 104.8)]
    _, misses = second.compare(pairs, 0.01)
    report(f"rise and fall swapped, 2 % apart: misses {misses}")
    assert misses == ["rise", "fall"]


def test_zero_delay_is_refused():
    with pytest.raises(second.FigureError, match="no delay"):
        second.compare([("x", 0.0, 100.0)], 0.01)
    report("a zero delay is refused")


# logs
def test_agreeing_logs_pass():
    code = second.main([str(FOLDER / "second.txt"), f"{FOLDER / 'probe.txt'}:own_rise_ps=own_rise_ps",
                        f"{FOLDER / 'probe.txt'}:own_fall_ps=own_fall_ps"])
    report(f"logs within 0.5 %: exit {code}")
    assert code == 0


BROKEN = [
    ("figure absent from the probe log", "second.txt", "own_mid_ps=own_rise_ps", "has no figure own_mid_ps"),
    ("no second log", "absent.txt", "own_rise_ps=own_rise_ps", "no log"),
    ("value that is not a number", "garbled.txt", "own_rise_ps=own_rise_ps", "own_rise_ps is not a number"),
]


@pytest.mark.parametrize("case, log, pair, message", BROKEN, ids=[case for case, _, _, _ in BROKEN])
def test_broken_input_fails(case, log, pair, message, capsys):
    code = second.main([str(FOLDER / log), f"{FOLDER / 'probe.txt'}:{pair}"])
    error = capsys.readouterr().err.strip()
    report(f"{case}: exit {code}, {error}")
    assert code == 1
    assert message in error


def test_unreadable_pair_fails():
    code = second.main([str(FOLDER / "second.txt"), "own_rise_ps"])
    report(f"pair without a log: exit {code}")
    assert code == 1
