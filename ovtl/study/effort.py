import math

H_RANGE = (0.0, 20.0)
FANOUT = 4


class FitError(ValueError):
    pass


def line(points):
    """Least-squares slope and intercept of delay over electrical effort, from (h, delay) pairs."""
    checked = []
    for point in points:
        try:
            h, delay = (float(value) for value in point)
        except (TypeError, ValueError):
            raise FitError(f"point {point!r} is not a pair of numbers") from None
        if not (math.isfinite(h) and math.isfinite(delay)):
            raise FitError(f"point {point!r} is not finite")
        if not H_RANGE[0] <= h <= H_RANGE[1]:
            raise FitError(f"h = {h:g} lies outside {H_RANGE[0]:g} to {H_RANGE[1]:g}")
        checked.append((h, delay))
    if len({h for h, _ in checked}) < 2:
        raise FitError("a line needs delays at two or more values of h")
    count = len(checked)
    mean_h = sum(h for h, _ in checked) / count
    mean_delay = sum(delay for _, delay in checked) / count
    spread = sum((h - mean_h) ** 2 for h, _ in checked)
    slope = sum((h - mean_h) * (delay - mean_delay) for h, delay in checked) / spread
    return slope, mean_delay - slope * mean_h


def calibrate(points, fo4_simulated):
    """tau, p_inv and the fit's FO4 delay against a simulated one, all delays in ps (d = tau (h + p_inv))."""
    tau, intercept = line(points)
    if tau <= 0:
        raise FitError(f"delay falls with load (slope {tau:g} ps)")
    if not (isinstance(fo4_simulated, (int, float)) and math.isfinite(fo4_simulated) and fo4_simulated > 0):
        raise FitError(f"simulated FO4 delay {fo4_simulated!r} is not a positive number")
    p_inv = intercept / tau
    fo4_fit = tau * (FANOUT + p_inv)
    return {
        "tau_ps": tau,
        "p_inv": p_inv,
        "fo4_fit_ps": fo4_fit,
        "fo4_sim_ps": fo4_simulated,
        "fo4_error_pct": 100 * abs(fo4_fit - fo4_simulated) / fo4_simulated,
    }
