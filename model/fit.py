"""Parameters of model/padbalancer.va from transistor runs of the same corner."""

import math
from dataclasses import dataclass

import numpy as np

# the window's edge is where a driver carries this current
EDGE_CURRENT = 1e-6
# below this the sweep is displacement current and leakage, not the driver
FIT_FLOOR = 20e-9
# a side whose sweep never reaches this is not a driver's characteristic
FIT_CEILING = 100e-6
# largest rms error of the fitted law, in natural log of the current
FIT_RMS_LIMIT = 0.3


class FitError(Exception):
    pass


@dataclass
class Driver:
    """One driver's law referred to x: EKV interpolation and a soft limit at full current."""

    x0: float
    slope: float
    ispec: float
    imax: float
    rms: float

    def current(self, x):
        z = (np.asarray(x, dtype=float) - self.x0) / (2 * self.slope)
        soft = np.where(z > 40, z, np.log1p(np.exp(np.minimum(z, 40))))
        law = self.ispec * soft ** 2
        return law / np.sqrt(1 + (law / self.imax) ** 2)

    def edge(self, current=EDGE_CURRENT):
        """x at which the driver carries `current`, by bisection on the monotonic law."""
        low, high = self.x0 - 200 * self.slope, self.x0 + 200 * self.slope
        if not self.current(low) < current < self.current(high):
            raise FitError(f"the fitted law never carries {current:g} A")
        for _ in range(100):
            middle = 0.5 * (low + high)
            if self.current(middle) < current:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)


def _law(p, x):
    return Driver(p[0], p[1], p[2], p[3], 0.0).current(x)


def fit_driver(x, current):
    """Fit one side from an outward sweep: x and the driver's current both positive."""
    x = np.asarray(x, dtype=float)
    current = np.asarray(current, dtype=float)
    if x.shape != current.shape or x.ndim != 1:
        raise FitError("x and current differ in shape")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(current))):
        raise FitError("non-finite value in the sweep")
    if np.any(current < -FIT_FLOOR):
        raise FitError("the driver's current has the wrong sign")
    used = current > FIT_FLOOR
    if np.count_nonzero(used) < 20:
        raise FitError("fewer than 20 points above the fit floor")
    if current.max() < FIT_CEILING:
        raise FitError(f"the sweep never reaches {FIT_CEILING:g} A")
    x, current = x[used], current[used]
    order = np.argsort(x)
    x, current = x[order], current[order]

    # start: edge where the current reaches 1 uA, slope from one decade below it
    log_current = np.log(current)
    at_edge = np.interp(math.log(EDGE_CURRENT), log_current, x)
    below = np.interp(math.log(EDGE_CURRENT / 10), log_current, x)
    slope = max((at_edge - below) / math.log(10), 1e-4)
    # x0 five slopes past the edge puts the edge in weak inversion
    ispec = EDGE_CURRENT / math.log1p(math.exp(-2.5)) ** 2
    start = np.array([at_edge + 5 * slope, slope, ispec, current.max()])

    p = _levenberg_marquardt(lambda q: np.log(_law(q, x)) - log_current, start)
    residual = np.log(_law(p, x)) - log_current
    rms = float(np.sqrt(np.mean(residual ** 2)))
    if rms > FIT_RMS_LIMIT:
        raise FitError(f"the law does not follow the sweep (rms {rms:.3g} in ln I)")
    return Driver(float(p[0]), float(p[1]), float(p[2]), float(p[3]), rms)


def _levenberg_marquardt(residual, start, iterations=300):
    """Least squares over positive parameters, each stepped relative to its own size."""
    p = np.array(start, dtype=float)
    r = residual(p)
    cost = float(r @ r)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((len(r), len(p)))
        for k in range(len(p)):
            delta = np.zeros(len(p))
            delta[k] = p[k] * 1e-6
            jacobian[:, k] = (residual(p + delta) - r) / delta[k]
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        while True:
            try:
                step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -gradient)
            except np.linalg.LinAlgError:
                raise FitError("the fit's normal equations are singular") from None
            if not np.all(np.isfinite(step)):
                raise FitError("the fit diverged")
            trial = p + step
            if np.all(trial > 0):
                trial_r = residual(trial)
                trial_cost = float(trial_r @ trial_r)
                if trial_cost < cost:
                    p, r, cost = trial, trial_r, trial_cost
                    damping *= 0.3
                    break
            damping *= 10
            if damping > 1e12:
                return p
        if np.max(np.abs(step / p)) < 1e-10:
            break
    return p


def fit_window(x, current):
    """Both drivers from outward sweeps of x = V(E) - VDD/2 against the current into the pin.

    The upper driver sinks (positive current at positive x), the lower sources.
    Returns (upper, lower), each referred to |x|.
    """
    x = np.asarray(x, dtype=float)
    current = np.asarray(current, dtype=float)
    upper = x > 0
    if not np.any(upper) or not np.any(~upper):
        raise FitError("the sweep does not cover both sides of zero")
    return (fit_driver(x[upper], current[upper]),
            fit_driver(-x[~upper], -current[~upper]))


def static_sweep(x, current, step=0.25e-3):
    """The static law from a triangular sweep: down to its low end, up to its high end, back.

    On a ramp the drivers see x late by the loop's lag, so each side is crossed once early and
    once late by the same shift. The geometric mean of the two currents at each x cancels that
    shift exactly where the law is exponential and to first order elsewhere.
    Returns x and the current on a grid of `step` over both sides.
    """
    x = np.asarray(x, dtype=float)
    current = np.asarray(current, dtype=float)
    if x.shape != current.shape or x.ndim != 1 or len(x) < 10:
        raise FitError("the sweep is too short or its columns differ")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(current))):
        raise FitError("non-finite value in the sweep")
    low, high = int(np.argmin(x)), int(np.argmax(x))
    if not 0 < low < high < len(x) - 1 or x[low] >= 0 or x[high] <= 0:
        raise FitError("the sweep is not down, up and down again through zero")
    down_first = slice(0, low + 1)
    up = slice(low, high + 1)
    down_last = slice(high, len(x))

    grids, currents = [], []
    for sign, passes in ((-1, (down_first, up)), (1, (up, down_last))):
        reach = min(np.max(sign * x[p]) for p in passes)
        grid = np.arange(0, reach, step)
        pair = []
        for p in passes:
            order = np.argsort(sign * x[p])
            pair.append(np.interp(grid, (sign * x[p])[order], current[p][order]))
        first, second = pair
        same = first * second > 0
        mean = np.where(same, np.sign(first) * np.sqrt(np.abs(first * second)),
                        0.5 * (first + second))
        grids.append(sign * grid)
        currents.append(mean)
    return np.concatenate(grids), np.concatenate(currents)


def fit_lag(t, vo, t_step, step):
    """Gain and first-order time constant of VO after a step of x at t_step.

    Gain is the settled change of VO over the step, with the amplifier's inverting sign
    removed; the time constant is the time to 63 % of that change.
    """
    t = np.asarray(t, dtype=float)
    vo = np.asarray(vo, dtype=float)
    if len(t) < 10 or not np.all(np.diff(t) > 0):
        raise FitError("the step response is too short or not in time order")
    if not t[0] < t_step < t[-1]:
        raise FitError("the step lies outside the run")
    before = float(np.interp(t_step, t, vo))
    after = float(vo[-1])
    change = after - before
    gain = -change / step
    if not 1 < gain < 1000:
        raise FitError(f"step gain {gain:.3g} is not an inverting amplifier's")
    target = before + (1 - math.exp(-1)) * change
    late = t > t_step
    crossed = np.nonzero((vo[late] - target) * np.sign(change) >= 0)[0]
    if len(crossed) == 0:
        raise FitError("VO never reaches 63 % of its step")
    k = np.nonzero(late)[0][crossed[0]]
    if k == 0:
        raise FitError("VO moved before the step")
    a, b = vo[k - 1] - target, vo[k] - target
    t63 = t[k - 1] + (t[k] - t[k - 1]) * a / (a - b)
    tau = t63 - t_step
    if not tau > 0 or tau > 0.5 * (t[-1] - t_step):
        raise FitError("VO does not settle within the run")
    return gain, tau


def track_split(residue, vint, vp_int, vp, ioc):
    """The track's terms from two samples of opposite residue, each value a (plus, minus) pair.

    residue is the residue held through the sample; vint, vp_int, vp and ioc are the changes of
    V_int, VP - V_int, VP and IOC over the cycle. Returns the integral and proportional terms'
    changes per volt of residue, and the output stage's G2 as the change of IOC per change of VP.
    """
    span = residue[0] - residue[1]
    if not span > 10e-3:
        raise FitError(f"the two residues are only {span * 1e3:.3g} mV apart")
    k_int = (vint[0] - vint[1]) / span
    k_p = (vp_int[0] - vp_int[1]) / span
    moved = vp[0] - vp[1]
    if not (k_int > 0 and k_p > 0 and moved > 0):
        raise FitError("V_int or VP does not rise with the residue")
    g2 = (ioc[0] - ioc[1]) / moved
    if not g2 > 0:
        raise FitError("IOC does not rise with VP")
    return k_int, k_p, g2


def full_scale(linear, measured):
    """The limit m of I = i / (1 + (i/m)^4)^(1/4) that turns the linear value into the measured one."""
    if not 0 < measured < linear:
        raise FitError(f"full scale {measured:.3g} A is not below the linear {linear:.3g} A")
    return (measured ** -4 - linear ** -4) ** -0.25


def leak(level, slope, scale):
    """V_int's leak as c - l tanh(w / scale) from its slope at two levels w either side of VREF."""
    spread = math.tanh(level[0] / scale) - math.tanh(level[1] / scale)
    if not abs(spread) > 0.1:
        raise FitError("the two levels of V_int are too close to tell its leak apart")
    towards = (slope[1] - slope[0]) / spread
    return slope[0] + towards * math.tanh(level[0] / scale), towards
