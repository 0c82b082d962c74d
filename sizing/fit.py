import csv
import math

import numpy as np


class SweepError(ValueError):
    pass


def read_sweep(path, variables, figures):
    """Rows of a sweep file as arrays; raises SweepError on anything malformed."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise SweepError(f"{path}: cannot read sweep file ({error.strerror})") from error
    if not rows:
        raise SweepError(f"{path}: empty sweep file")
    header = [name.strip() for name in rows[0]]
    missing = [name for name in variables + figures if name not in header]
    if missing:
        raise SweepError(f"{path}: header lacks column(s) {', '.join(missing)}")
    data = []
    for number, row in enumerate(rows[1:], 2):
        if not row or all(not cell.strip() for cell in row):
            continue
        if len(row) != len(header):
            raise SweepError(f"{path}:{number}: {len(row)} fields where the header has {len(header)}")
        try:
            values = [float(cell) for cell in row]
        except ValueError as error:
            raise SweepError(f"{path}:{number}: not a number ({error})") from error
        if not all(math.isfinite(value) for value in values):
            raise SweepError(f"{path}:{number}: value is not finite")
        data.append(values)
    if not data:
        raise SweepError(f"{path}: no data rows")
    table = np.array(data)
    columns = {name: table[:, header.index(name)] for name in variables + figures}
    return np.column_stack([columns[name] for name in variables]), {name: columns[name] for name in figures}


def fit_monomial(x, y):
    """Least squares of log y on log x: y = c * prod(x_i ** a_i). Returns (c, a)."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 2 or y.ndim != 1 or len(x) != len(y):
        raise SweepError("fit needs a 2-d array of variables and one figure per row")
    if np.any(x <= 0) or np.any(y <= 0):
        raise SweepError("a monomial fit needs positive variables and figures")
    if len(y) <= x.shape[1] + 1:
        raise SweepError(f"{len(y)} points cannot fit {x.shape[1] + 1} coefficients")
    design = np.column_stack([np.ones(len(y)), np.log(x)])
    solution, _, rank, _ = np.linalg.lstsq(design, np.log(y), rcond=None)
    if rank < design.shape[1]:
        raise SweepError("the variables are linearly dependent in log space")
    return math.exp(solution[0]), solution[1:]


def predict(c, a, x):
    return c * np.prod(np.asarray(x, dtype=float) ** a, axis=-1)


def r_squared(c, a, x, y):
    """Coefficient of determination in log space."""
    actual = np.log(np.asarray(y, dtype=float))
    residual = actual - np.log(predict(c, a, x))
    spread = actual - actual.mean()
    total = float(spread @ spread)
    if total == 0:
        raise SweepError("figure is constant, so R^2 is undefined")
    return 1 - float(residual @ residual) / total


def split(count, fraction=0.25, seed=1):
    """Seeded train and held-out index sets."""
    order = np.random.default_rng(seed).permutation(count)
    held = max(1, int(round(count * fraction)))
    return np.sort(order[held:]), np.sort(order[:held])
