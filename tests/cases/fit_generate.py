#!/usr/bin/env python3
from pathlib import Path

import numpy as np

# noise-free points of y = 2.5e-3 * a^0.5 * b^-1.25 * c^2
rng = np.random.default_rng(7)
rows = ["a,b,c,y"]
for _ in range(40):
    a, b, c = np.exp(rng.uniform(np.log(1), np.log(30), 3))
    rows.append(f"{a:.9g},{b:.9g},{c:.9g},{2.5e-3 * a ** 0.5 * b ** -1.25 * c ** 2:.9g}")
Path(__file__).with_name("fit_known.csv").write_text("\n".join(rows) + "\n")
