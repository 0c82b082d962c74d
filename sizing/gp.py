import math

import numpy as np
from scipy.optimize import linprog


class Infeasible(RuntimeError):
    pass


def solve(models, objective, bounds, ranges):
    """Minimise a monomial objective under monomial bounds, as a linear program in log x.

    models: figure -> (c, exponents); bounds: list of (figure, ">=" or "<=", value);
    ranges: list of (low, high) for each variable.
    """
    rows, limits = rows_of(models, bounds)
    c_objective, a_objective = models[objective]
    result = linprog(np.asarray(a_objective), A_ub=np.array(rows), b_ub=np.array(limits),
                     bounds=[(math.log(low), math.log(high)) for low, high in ranges], method="highs")
    if result.status != 0:
        raise Infeasible(f"geometric program has no solution: {result.message}")
    x = np.exp(result.x)
    return x, c_objective * float(np.prod(x ** np.asarray(a_objective)))


def rows_of(models, bounds):
    """Each bound as a row r and limit b of r . log x <= b."""
    rows, limits = [], []
    for figure, sense, value in bounds:
        c, a = models[figure]
        if sense == ">=":
            rows.append(-np.asarray(a, dtype=float))
            limits.append(math.log(c) - math.log(value))
        elif sense == "<=":
            rows.append(np.asarray(a, dtype=float))
            limits.append(math.log(value) - math.log(c))
        else:
            raise ValueError(f"unknown sense {sense!r} for {figure}")
    return rows, limits


def centre(models, objective, limit, bounds, scales, ranges, fixed=()):
    """Within the objective's limit, the point whose smallest slack over the bounds, in log units divided by each
    bound's scale, is largest. A linear program in log x and that slack; fixed bounds are kept and given no slack.

    Returns (x, slack)."""
    count = len(ranges)
    rows, limits = rows_of(models, bounds)
    matrix = [np.append(row, scale) for row, scale in zip(rows, scales)]
    hard_rows, hard_limits = rows_of(models, [(objective, "<=", limit)] + list(fixed))
    matrix += [np.append(row, 0.0) for row in hard_rows]
    cost = np.zeros(count + 1)
    cost[-1] = -1
    result = linprog(cost, A_ub=np.array(matrix), b_ub=np.array(limits + hard_limits),
                     bounds=[(math.log(low), math.log(high)) for low, high in ranges] + [(None, None)], method="highs")
    if result.status != 0:
        raise Infeasible(f"centring program has no solution: {result.message}")
    return np.exp(result.x[:count]), float(result.x[-1])
