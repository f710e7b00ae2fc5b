"""Bisection of pass and fail bounds"""

from .waves import MeasureError


class SearchError(MeasureError):
    pass


def bisect_together(judge, passing, failing, steps):
    """Bisect several searches at once, each between a passing and a failing bound.

    judge takes one trial value per search and returns one pass or fail per
    search, so that one simulation can carry every search's trial. Both bounds
    are tried first, and a search whose bounds do not bracket fails. The result
    is each search's passing bound after the given number of steps.
    """
    passing, failing = list(passing), list(failing)
    if len(passing) != len(failing) or not passing:
        raise SearchError("every search needs one passing and one failing bound")
    if steps < 1:
        raise SearchError("a search needs at least one step")
    for bounds, wanted in ((passing, True), (failing, False)):
        verdicts = list(judge(list(bounds)))
        if len(verdicts) != len(bounds):
            raise SearchError(f"the judge gave {len(verdicts)} verdicts for {len(bounds)} searches")
        broken = [index for index, verdict in enumerate(verdicts) if bool(verdict) != wanted]
        if broken:
            side = "passing" if wanted else "failing"
            raise SearchError(f"the {side} bound of search {broken} does not {'pass' if wanted else 'fail'}")
    for _ in range(steps):
        trials = [(good + bad) / 2 for good, bad in zip(passing, failing)]
        verdicts = list(judge(trials))
        if len(verdicts) != len(trials):
            raise SearchError(f"the judge gave {len(verdicts)} verdicts for {len(trials)} searches")
        for index, verdict in enumerate(verdicts):
            if verdict:
                passing[index] = trials[index]
            else:
                failing[index] = trials[index]
    return passing


def resolution(passing, failing, steps):
    """Width of the last interval of a search."""
    return abs(passing - failing) / 2 ** steps
