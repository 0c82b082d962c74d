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
    rows, limits = [], []
    for figure, sense, value in bounds:
        c, a = models[figure]
        if sense == ">=":
            rows.append(-np.asarray(a))
            limits.append(math.log(c) - math.log(value))
        elif sense == "<=":
            rows.append(np.asarray(a))
            limits.append(math.log(value) - math.log(c))
        else:
            raise ValueError(f"unknown sense {sense!r} for {figure}")
    c_objective, a_objective = models[objective]
    result = linprog(np.asarray(a_objective), A_ub=np.array(rows), b_ub=np.array(limits),
                     bounds=[(math.log(low), math.log(high)) for low, high in ranges], method="highs")
    if result.status != 0:
        raise Infeasible(f"geometric program has no solution: {result.message}")
    x = np.exp(result.x)
    return x, c_objective * float(np.prod(x ** np.asarray(a_objective)))
