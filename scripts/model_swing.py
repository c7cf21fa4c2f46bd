# Model output swing
import math

import numpy as np

from wake_figures import FigureError

# Output swing from the DC output characteristic
# A slow ramp forces OUTP while the gates sit at VREFCM, OUTN is held at VREFCM and
# VX at VB, and reads the current that the output draws. Its conductance ratio to the
# mid-scale value is r(V) = (i(V) - i(vrefcm))/((V - vrefcm)*di/dV). The model writes
# r on each side as 1 + exp((x - x_bend)/soft_bend) + exp((x - x_edge)/soft_edge), x
# being the distance from VREFCM: a bend of the cascodes' output resistance, then the
# triode edge. Both terms are fitted to log(r - 1) where r lies between 1.03 and 30,
# starting from the bend through r = 1.05 and 1.3 and the edge through r = 2 and 4.
# The terms' share at VREFCM must stay small, and the bench raises r_out by it.

MID_BAND = 0.1
RATIO_FROM = 0.05
FIT_RANGE = (1.03, 30.0)
RATIOS = (1.05, 1.3, 2.0, 4.0)
STEPS = 200
SHARE_LIMIT = 0.05


def swing_fit(level, current, vrefcm):
    order = np.argsort(level)
    level, current = level[order], current[order]
    middle = np.abs(level - vrefcm) < MID_BAND
    if np.count_nonzero(middle) < 5:
        raise FigureError(f"fewer than five points of the sweep lie within {MID_BAND} V of VREFCM")
    slope, intercept = np.polyfit(level[middle], current[middle], 1)
    if slope <= 0:
        raise FigureError("the output gives more current as it rises, so the sense is wrong")
    rest = slope * vrefcm + intercept

    # Take the ratio on each side
    curves = {}
    for side, sign in (("high", 1), ("low", -1)):
        away = sign * (level - vrefcm) > RATIO_FROM
        if np.count_nonzero(away) < 5:
            raise FigureError(f"the sweep never leaves VREFCM by {RATIO_FROM} V on the {side} side")
        distance = sign * (level[away] - vrefcm)
        ratio = (current[away] - rest) / ((level[away] - vrefcm) * slope)
        keep = np.argsort(distance)
        curves[side] = (distance[keep], ratio[keep])

    # Fit both sides
    terms = {side: two_exponentials(*curves[side], side) for side in curves}
    share = sum(math.exp(-place / soft) for pair in terms.values() for place, soft in pair)
    if share > SHARE_LIMIT:
        raise FigureError(f"the swing terms give {share:.3f} of the conductance at VREFCM")

    figures = {"conductance": float(slope), "share": share}
    for side, sign in (("high", 1), ("low", -1)):
        bend, edge = terms[side]
        figures[f"v_{side}"] = vrefcm + sign * edge[0]
        figures[f"v_soft_{side}"] = edge[1]
        figures[f"v_bend_{side}"] = vrefcm + sign * bend[0]
        figures[f"v_bend_soft_{side}"] = bend[1]
    return figures


def ramp_turns(rest, low, high, rate, hold):
    """(time, level) corners of a ramp from rest down to low, up to high and back to rest."""
    turns = [(0.0, rest), (hold, rest)]
    for level in (low, high, rest):
        turns.append((turns[-1][0] + abs(level - turns[-1][1]) / rate, level))
    return turns


def ramp_characteristic(time, level, current, turns, step):
    """Current against level, each level's current the mean of its rising and falling pass.

    The passes run at the same rate, so the current that charges the output's
    capacitance cancels in the mean.
    """
    if len(turns) != 5:
        raise FigureError("the ramp needs a hold, a fall, a rise and a fall")
    (_, rest), (start, _), (bottom_at, low), (top_at, high), (end, _) = turns
    if time[-1] < end * (1 - 1e-9):
        raise FigureError(f"the ramp run stops at {time[-1]:g} s, before its end at {end:g} s")

    def pass_between(begin, finish):
        inside = (time >= begin) & (time <= finish)
        if np.count_nonzero(inside) < 10:
            raise FigureError(f"fewer than ten points between {begin:g} and {finish:g} s")
        order = np.argsort(level[inside])
        return level[inside][order], current[inside][order]

    rising = pass_between(bottom_at, top_at)
    falling_low = pass_between(start, bottom_at)
    falling_high = pass_between(top_at, end)
    grid = np.arange(low + step, high - step / 2, step)
    falling = np.where(grid < rest, np.interp(grid, *falling_low), np.interp(grid, *falling_high))
    return grid, (np.interp(grid, *rising) + falling) / 2


def exponential_through(x0, y0, x1, y1, what):
    """Place and softness of exp((x - place)/soft) through two points."""
    if not (y0 > 0 and y1 > y0 and x1 > x0):
        raise FigureError(f"the {what} does not grow away from VREFCM")
    soft = (x1 - x0) / math.log(y1 / y0)
    return x0 - soft * math.log(y0), soft


def two_exponentials(distance, scaled, side):
    """Bend and edge, each (place, softness), with 1 + both terms fitted to r."""
    inside = (scaled >= FIT_RANGE[0]) & (scaled <= FIT_RANGE[1])
    if np.count_nonzero(inside) < 8:
        raise FigureError(f"fewer than eight points of the {side} side lie where r is {FIT_RANGE[0]:g} to {FIT_RANGE[1]:g}")
    x, target = distance[inside], np.log(scaled[inside] - 1)

    def residual(unknown):
        bend_place, bend_soft, edge_place, edge_soft = unknown[0], math.exp(unknown[1]), unknown[2], math.exp(unknown[3])
        return np.logaddexp((x - bend_place) / bend_soft, (x - edge_place) / edge_soft) - target

    # Start from each term alone
    points = [crossing(distance, scaled, value, side) for value in RATIOS]
    bend = exponential_through(points[0], RATIOS[0] - 1, points[1], RATIOS[1] - 1, f"{side} side's bend")
    edge = exponential_through(points[2], RATIOS[2] - 1, points[3], RATIOS[3] - 1, f"{side} side's triode edge")
    unknown = np.array([bend[0], math.log(bend[1]), edge[0], math.log(edge[1])])

    # Refine by damped Gauss-Newton steps
    error = residual(unknown)
    damping = 1e-3
    for _ in range(STEPS):
        jacobian = np.empty((len(x), 4))
        for k in range(4):
            nudge = np.zeros(4)
            nudge[k] = 1e-7
            jacobian[:, k] = (residual(unknown + nudge) - error) / 1e-7
        normal = jacobian.T @ jacobian
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -jacobian.T @ error)
        trial = unknown + step
        trial_error = residual(trial)
        if np.all(np.isfinite(trial_error)) and trial_error @ trial_error < error @ error:
            gain = error @ error - trial_error @ trial_error
            unknown, error = trial, trial_error
            damping = max(damping / 3, 1e-9)
            if gain < 1e-14:
                break
        else:
            damping *= 4
            if damping > 1e9:
                break
    rms = math.sqrt(error @ error / len(x))
    if rms > 0.3:
        raise FigureError(f"the {side} side's swing terms miss log(r - 1) by {rms:.2f} rms")
    return (unknown[0], math.exp(unknown[1])), (unknown[2], math.exp(unknown[3]))


def crossing(level, ratio, value, side):
    """Level where the ratio first rises through value, moving away from VREFCM."""
    above = np.nonzero(ratio >= value)[0]
    if above.size == 0:
        raise FigureError(f"the {side} side's conductance never grows {value:g} times within the sweep")
    k = above[0]
    if k == 0:
        raise FigureError(f"the {side} side's conductance is {value:g} times its mid-scale value at once")
    share = (value - ratio[k - 1]) / (ratio[k] - ratio[k - 1])
    return float(level[k - 1] + share * (level[k] - level[k - 1]))
