"""Joint bisection"""

import pytest

from monopitch.study.search import SearchError, bisect_together, resolution


def test_two_searches_share_each_trial():
    limits = [3.3, -1.7]
    calls = []

    def judge(trials):
        calls.append(list(trials))
        return [trial >= limit for trial, limit in zip(trials, limits)]

    found = bisect_together(judge, [8.0, 8.0], [-8.0, -8.0], 12)
    print(f"found {found} in {len(calls)} judgements")
    assert len(calls) == 14
    for value, limit in zip(found, limits):
        assert limit <= value <= limit + resolution(8.0, -8.0, 12)


def test_bounds_that_do_not_bracket_fail():
    with pytest.raises(SearchError):
        bisect_together(lambda trials: [True for _ in trials], [1.0], [-1.0], 4)
    with pytest.raises(SearchError):
        bisect_together(lambda trials: [False for _ in trials], [1.0], [-1.0], 4)


def test_a_judge_that_loses_a_verdict_fails():
    with pytest.raises(SearchError):
        bisect_together(lambda trials: [True], [1.0, 1.0], [-1.0, -1.0], 4)
    with pytest.raises(SearchError):
        bisect_together(lambda trials: [True], [], [], 4)
