"""Even-order numerator zeros of the ladder's lowpass output (Sahu 2021, chapter 5).

The lowpass output of the ladder is 1/D(s); its magnitude droops toward the band edge w_c.  A
numerator N(s) = 1 + a_1 s^2 + a_2 s^4 + ... + a_m s^(2m), 2m <= N - 2, is real on the jw axis,
so its phase is 0 (or pi past a zero) and the group delay is unchanged wherever N(jw) != 0.

The criterion (ours; the report states its aim, not a rule): with M(x) = N(jw), x = w^2,

    maximise   min over 0 <= w <= w_c of |N(jw)/D(jw)|        (flatten the droop at the band edge)
    subject to |N(jw)/D(jw)| <= 1 for every w >= 0           (no magnitude above 0 dB anywhere)
               N(jw) > 0 on 0 <= w <= w_c                     (no zero inside the band)

(Where the equiripple 1/D itself rises above 0 dB by a hair -- N = 8, r = 0.05: +8e-5 dB -- the
bound is that peak instead of 0 dB, so that adding zeros never has to make the droop worse.)

This is a linear programme in (a_1 .. a_m, t): t |D(jw_i)| <= M(x_i) on the band, -|D(jw_i)| <=
M(x_i) <= |D(jw_i)| on a grid from DC to far above the band, and, because the bound touches at
DC (|D(jw)|^2 = 1 + (d_1^2 - 2 d_2) w^2 + ...), the curvature condition 2 a_1' <= d_1^2 - 2 d_2
with a_1' = -a_1 the x coefficient of M.  That last condition is what the report's -8.27 dB
(N = 6, second-order numerator) does not keep: see `report_check` and docs/block3_synthesis.md.

`peaking_db` relaxes the 0 dB bound to +peaking_db (used only to explain the report's figure).
"""

from __future__ import annotations

import numpy as np
from numpy.polynomial import polynomial as P
from scipy.optimize import linprog

from .egd import Egd, EgdError

GRID_IN = 2001  # points on the band
GRID_OUT = 4000  # points from w_c to W_TOP w_c (log spaced)
W_TOP = 30.0
GRID_LOW = 400  # extra log-spaced points near DC (1e-4 .. 1e-1 w_c)


def grid(wc: float) -> tuple[np.ndarray, np.ndarray]:
    band = np.linspace(0.0, wc, GRID_IN)
    low = np.geomspace(1e-4 * wc, 0.1 * wc, GRID_LOW)
    out = np.geomspace(wc, W_TOP * wc, GRID_OUT)
    allw = np.unique(np.concatenate([band, low, out]))
    return band, allw


def even_to_ascending(num_even: np.ndarray) -> np.ndarray:
    """[n_0, n_2, n_4, ...] -> full ascending coefficients [n_0, 0, n_2, 0, n_4]."""
    out = np.zeros(2 * len(num_even) - 1)
    out[0::2] = num_even
    return out


def flatten(e: Egd, k: int, peaking_db: float = 0.0) -> np.ndarray:
    """The numerator of order k (even, 0 <= k <= N - 2) under the criterion above, as even-power
    coefficients [1, a_1, .., a_(k/2)] (N(s) = 1 + a_1 s^2 + ...)."""
    if isinstance(k, bool) or not isinstance(k, (int, np.integer)) or k < 0 or k % 2 or k > e.order - 2:
        raise EgdError(f"numerator order {k!r} must be even and between 0 and N - 2 = {e.order - 2}")
    if k == 0:
        return np.array([1.0])
    m = k // 2
    wc = e.wc
    band, allw = grid(wc)
    # u = (w / w_c)^2: M = 1 + sum b_j u^j with b_j = (-1)^j a_j w_c^(2j)
    ub, ua = (band / wc) ** 2, (allw / wc) ** 2
    db = np.abs(P.polyval(1j * band, e.D))
    da = np.abs(P.polyval(1j * allw, e.D))
    own = max(1.0, float(np.max(1.0 / da)))  # 1/D itself may rise above 0 dB by a hair
    lim = own * 10.0 ** (peaking_db / 20.0)
    vb = np.stack([ub**j for j in range(1, m + 1)], axis=1)
    va = np.stack([ua**j for j in range(1, m + 1)], axis=1)
    # variables (b_1 .. b_m, t); maximise t
    c = np.zeros(m + 1)
    c[-1] = -1.0
    rows, rhs = [], []
    rows.append(np.hstack([va, np.zeros((len(ua), 1))]))  # M <= lim |D|
    rhs.append(lim * da - 1.0)
    rows.append(np.hstack([-va, np.zeros((len(ua), 1))]))  # -M <= lim |D|
    rhs.append(lim * da + 1.0)
    rows.append(np.hstack([-vb, db[:, None]]))  # t |D| <= M on the band
    rhs.append(np.ones(len(ub)))
    if lim == 1.0:  # the bound touches at DC: second-order condition there
        e1 = e.D[1] ** 2 - 2.0 * e.D[2]
        r = np.zeros(m + 1)
        r[0] = 1.0
        rows.append(r[None, :])
        rhs.append(np.array([0.5 * e1 * wc**2]))
    a_ub = np.vstack(rows)
    b_ub = np.concatenate(rhs)
    scale = np.maximum(1.0, np.max(np.abs(a_ub), axis=1))  # row scaling for the solver
    res = linprog(c, A_ub=a_ub / scale[:, None], b_ub=b_ub / scale, bounds=[(None, None)] * (m + 1),
                  method="highs")
    if res.status != 0:
        raise EgdError(f"numerator of order {k}: linear programme failed ({res.message})")
    b = res.x[:m]
    a = np.array([b[j - 1] * (-1) ** j / wc ** (2 * j) for j in range(1, m + 1)])
    return np.concatenate([[1.0], a])


def magnitude_db(e: Egd, num_even: np.ndarray, w: np.ndarray) -> np.ndarray:
    return 20.0 * np.log10(np.abs(e.lowpass(w, even_to_ascending(num_even))))


def figures(e: Egd, num_even: np.ndarray) -> dict:
    """What the criterion promises, measured on a grid finer than the solver's."""
    wc = e.wc
    w = np.concatenate([np.linspace(0.0, wc, 20001), np.geomspace(wc, 100.0 * wc, 20001)[1:]])
    mag = magnitude_db(e, num_even, w)
    band = w <= wc
    mw = P.polyval(w**2, np.asarray(num_even) * (-1.0) ** np.arange(len(num_even)))  # N(jw)
    return {
        "at_wc_db": float(magnitude_db(e, num_even, np.array([wc]))[0]),
        "min_band_db": float(mag[band].min()),
        "peak_db": float(mag.max()),
        "peak_at_w": float(w[int(mag.argmax())]),
        "band_zero_free": bool(np.all(mw[band] > 0.0)),
    }
