import math


class SearchError(RuntimeError):
    pass


def latest(passes, early, late, steps):
    """The latest point between early and late that passes, by a bisection of a fixed number of steps.

    passes(point) gives True or False and raises on a run that cannot be judged. Both ends are simulated first,
    and the search stops with an error unless early passes and late fails. Gives the last passing point and what
    passes returned there, as (point, result) with result the second item of a pair that passes may give."""
    if isinstance(steps, bool) or not isinstance(steps, int) or steps < 1:
        raise SearchError(f"a bisection of {steps!r} steps")
    if not (math.isfinite(early) and math.isfinite(late) and early < late):
        raise SearchError(f"the range {early!r} to {late!r} is empty or not finite")

    def judged(point):
        found = passes(point)
        verdict, detail = found if isinstance(found, tuple) else (found, None)
        if not isinstance(verdict, bool):
            raise SearchError(f"the run at {point:g} gave {verdict!r}, not a pass or a fail")
        return verdict, detail

    good, detail = judged(early)
    if not good:
        raise SearchError(f"the early end {early:g} fails, so the range does not bracket the limit")
    bad, _ = judged(late)
    if bad:
        raise SearchError(f"the late end {late:g} passes, so the range does not bracket the limit")
    low, high = early, late
    for _ in range(steps):
        middle = (low + high) / 2
        verdict, found = judged(middle)
        if verdict:
            low, detail = middle, found
        else:
            high = middle
    return low, detail
