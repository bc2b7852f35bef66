"""The latch study's method (architecture Section 8, steps 1 to 4).

After A 4 bit 10 GS/s Flash ADC frontend in SiGe technology with very low power
consumption (Ritter and Möller), Section III.A (the RC bound of the R-latch) and
Section III.C (the output signal quality assessment). docs/study.md holds the method
with its formulas; in short:

RC bound (Section III.A). The worst case of eqs. (13) and (14) put into eq. (12):

    v_out(t) = I_1 R e^(-t/RC) - (V_LSB/2) (I_1/V_K) R (1 - e^(-t/RC))

changes sign at t = RC ln(V_K/(V_LSB/2) + 1); eq. (15) asks for v_out(T_clk/2) < 0,
hence eq. (16):

    RC < (T_clk/2) / ln(V_K/(V_LSB/2) + 1)          rc_bound(), r_max()

I_1 cancels out of the bound; it only scales the waveform (worst_case_vout()).

Assessment (Section III.C):
1. coherent(f_clk, N, M): N/f_clk = T_sim = M/f_sig with gcd(N, M) = 1.
2. store(time, v, ...): the differential output at the middle of each of N latching
   phases plus a storing phase offset in -T_clk/4 .. +T_clk/4. The project's latches
   track while CK is high and latch while CK is low (latch_on="ck_low", the default);
   t_rise is the CK rising edge (CK - CK_N crossing 0 upwards) that starts the first
   tracking phase counted, so store k (k = 0 .. N-1) is at
   t_rise + k T_clk + 3 T_clk/4 + offset.  latch_on="ck_high" (a latch whose clock
   pins get CK_N, CK) puts it at t_rise + k T_clk + T_clk/4 + offset.
3. reorder(samples, M): sample n is taken at signal phase (n M mod N)/N; the samples
   are put in order of that phase, one signal period.
4. correlate(y, v_s): cross-correlation with the unit pattern N/2 ones, N/2 minus
   ones, over the lags m = 1 .. 2N; the peak normalised by V_S N.
   At lag m pattern sample j meets output sample j + m - N (the paper: at m = 1 the
   pattern's last sample meets the output's first). The reordered output is one
   period of a periodic pattern, so the default form is circular: output index taken
   mod N, and m = 1 .. 2N are exactly two periods of it (c(m + N) = c(m)). The
   paper's two end statements (m = 1: last meets first; m = 2N: first meets last)
   describe a linear correlation, which has 2N - 1 lags (m = 1 .. 2N - 1);
   mode="linear" gives that form. Odd N is refused (no N/2 ones).

Every refusal raises GobiError; nothing is clipped, rounded or defaulted silently.

Command line (prints `name = number` lines, errors as `study: ERROR ...`, exit 1):

    python3 -m gobi_slice.study rc --c 20f --v-lsb 30m --v-k 70m --t-clk 78p
    python3 -m gobi_slice.study coherent --f-clk 10g --n 64 --m 31
    python3 -m gobi_slice.study assess --raw X.raw --node q --node-n q_n --f-clk 10g \\
        --n 64 --m 31 --t-rise 200p --v-s 0.3 --offsets-ps -25 -12.5 0 12.5 25
    python3 -m gobi_slice.study post --raw x100=study_rlatch_x100.raw --node q --node-n qn \\
        --ck ck --ck-n ckn --d d --d-n dn --f-clk 10g --n 64 --m 31 --lead 10 --v-s 0.3

`post` is the study benches' script: per raw file it counts the clock from the first CK
rise after the lead, takes the lag that the input's own signs at the closing edges give
(expected_lag), and prints the figure of lag_peak at each storing phase offset, signed so
that an output inverted throughout scores -1.
"""

from __future__ import annotations

import argparse
import math
import numbers
import re
import sys
from dataclasses import dataclass

import numpy as np

from gobi_slice import GobiError
from gobi_slice.headroom import headroom
from gobi_slice.raw import read_raw
from gobi_slice.schematic import parse_value
from gobi_slice.vce import _instance

__all__ = ["rc_bound", "r_max", "worst_case_vout", "Plan", "coherent", "storing_times",
           "store", "phase_order", "reorder", "pattern", "Correlation", "correlate",
           "Assessment", "offset_grid", "assess", "read_waveform", "clock_edges",
           "expected_lag", "lag_window", "lag_peak", "StudyRun", "study_run", "main"]

LATCH_ON = ("ck_low", "ck_high")
MODES = ("circular", "linear")
# Storing offsets at exactly +-T_clk/4 computed in floating point may land a few ulp
# outside; this relative slack (of T_clk) admits them and nothing else.
_EDGE_SLACK = 1e-9


# ---------------------------------------------------------------------------------
# Input checks


def _real(name: str, x) -> float:
    if isinstance(x, bool) or not isinstance(x, numbers.Real):
        raise GobiError(f"{name} must be a real number, not {x!r}")
    x = float(x)
    if not math.isfinite(x):
        raise GobiError(f"{name} must be finite, not {x!r}")
    return x


def _positive(name: str, x) -> float:
    x = _real(name, x)
    if x <= 0.0:
        raise GobiError(f"{name} must be positive, not {x!r}")
    return x


def _whole(name: str, x) -> int:
    if isinstance(x, bool) or not isinstance(x, numbers.Integral):
        raise GobiError(f"{name} must be a whole number, not {x!r}")
    x = int(x)
    if x <= 0:
        raise GobiError(f"{name} must be a positive whole number, not {x}")
    return x


def _array(name: str, a) -> np.ndarray:
    if a is None:
        raise GobiError(f"{name} is missing")
    try:
        arr = np.asarray(a, dtype=np.float64)
    except (TypeError, ValueError):
        raise GobiError(f"{name} is not an array of real numbers") from None
    if arr.ndim != 1:
        raise GobiError(f"{name} must be one-dimensional, not of shape {arr.shape}")
    if arr.size == 0:
        raise GobiError(f"{name} is empty")
    if not np.all(np.isfinite(arr)):
        bad = int(np.flatnonzero(~np.isfinite(arr))[0])
        raise GobiError(f"{name}[{bad}] is not finite ({arr[bad]!r})")
    return arr


def _choice(name: str, x, allowed) -> str:
    if x not in allowed:
        raise GobiError(f"{name} must be one of {', '.join(allowed)}, not {x!r}")
    return x


# ---------------------------------------------------------------------------------
# Section III.A: the RC bound, eqs. (12) to (16)


def rc_bound(t_clk: float, v_lsb: float, v_k: float) -> float:
    """The largest load time constant RC (s) of eq. (16): (T_clk/2) / ln(V_K/(V_LSB/2) + 1)."""
    t_clk = _positive("T_clk", t_clk)
    v_lsb = _positive("V_LSB", v_lsb)
    v_k = _positive("V_K", v_k)
    return (t_clk / 2.0) / math.log(v_k / (v_lsb / 2.0) + 1.0)


def r_max(c: float, t_clk: float, v_lsb: float, v_k: float) -> float:
    """The largest load resistance R (Ohm) for node capacitance C (F), by eq. (16)."""
    c = _positive("C", c)
    return rc_bound(t_clk, v_lsb, v_k) / c


def worst_case_vout(t, r: float, c: float, i1: float, v_lsb: float, v_k: float):
    """The worst-case differential output of eq. (12) with eqs. (13), (14) (V).

    v_out(t) = I_1 R e^(-t/RC) - (V_LSB/2) (I_1/V_K) R (1 - e^(-t/RC)), t >= 0 from the
    start of the tracking phase. `t` is a number or an array; the result has its form.
    """
    r = _positive("R", r)
    c = _positive("C", c)
    i1 = _positive("I_1", i1)
    v_lsb = _positive("V_LSB", v_lsb)
    v_k = _positive("V_K", v_k)
    scalar = np.ndim(t) == 0
    if scalar:
        tt = np.array([_real("t", t)])
    else:
        tt = _array("t", t)
    if np.any(tt < 0.0):
        raise GobiError(f"t must be >= 0 (the start of tracking), not {tt[tt < 0.0][0]!r}")
    decay = np.exp(-tt / (r * c))
    i_track = -(v_lsb / 2.0) * (i1 / v_k)                       # eq. (14)
    v = i1 * r * decay + i_track * r * (1.0 - decay)            # eq. (12) with (13)
    return float(v[0]) if scalar else v


# ---------------------------------------------------------------------------------
# Section III.C step 1: coherent sampling


@dataclass(frozen=True)
class Plan:
    """A coherent-sampling run: N / f_clk = T_sim = M / f_sig, gcd(N, M) = 1."""

    f_clk: float
    n: int
    m: int
    f_sig: float
    t_clk: float
    t_sim: float


def coherent(f_clk: float, n: int, m: int) -> Plan:
    """f_sig = M f_clk / N and T_sim = N / f_clk; N >= 2, M >= 1, N and M mutually prime."""
    f_clk = _positive("f_clk", f_clk)
    n = _whole("N", n)
    m = _whole("M", m)
    if n < 2:
        raise GobiError(f"N must be at least 2, not {n}")
    if math.gcd(n, m) != 1:
        raise GobiError(f"N = {n} and M = {m} are not mutually prime "
                        f"(gcd {math.gcd(n, m)}): the samples would repeat")
    return Plan(f_clk=f_clk, n=n, m=m, f_sig=m * f_clk / n, t_clk=1.0 / f_clk,
                t_sim=n / f_clk)


# ---------------------------------------------------------------------------------
# Step 2: storing


def storing_times(t_clk: float, n: int, t_rise: float, offset: float = 0.0,
                  latch_on: str = "ck_low") -> np.ndarray:
    """The N storing times (s): the middle of each latching phase plus `offset`.

    t_rise: the CK rising edge (CK - CK_N through 0 upwards) that starts the first
    tracking phase counted. latch_on="ck_low" (the project's latches: track while CK is
    high, latch while it is low): t_rise + k T_clk + 3 T_clk/4 + offset;
    latch_on="ck_high": t_rise + k T_clk + T_clk/4 + offset; k = 0 .. N-1.
    offset must lie in -T_clk/4 .. +T_clk/4 (the latching phase).
    """
    t_clk = _positive("T_clk", t_clk)
    n = _whole("N", n)
    t_rise = _real("t_rise", t_rise)
    offset = _real("storing phase offset", offset)
    latch_on = _choice("latch_on", latch_on, LATCH_ON)
    if abs(offset) > t_clk / 4.0 * (1.0 + _EDGE_SLACK):
        raise GobiError(f"storing phase offset {offset:g} s lies outside -T_clk/4 .. "
                        f"+T_clk/4 ({t_clk / 4.0:g} s)")
    mid = 0.75 if latch_on == "ck_low" else 0.25
    return t_rise + (np.arange(n) + mid) * t_clk + offset


def _check_waveform(time, v) -> tuple[np.ndarray, np.ndarray]:
    time = _array("time", time)
    v = _array("v", v)
    if time.size != v.size:
        raise GobiError(f"time has {time.size} points and v {v.size}")
    if time.size < 2:
        raise GobiError("the waveform has one point; at least two are needed")
    back = np.flatnonzero(np.diff(time) < 0.0)
    if back.size:
        i = int(back[0])
        raise GobiError(f"time goes backwards at point {i + 1} "
                        f"({time[i]!r} then {time[i + 1]!r})")
    return time, v


def store(time, v, t_clk: float, n: int, t_rise: float, offset: float = 0.0,
          latch_on: str = "ck_low") -> np.ndarray:
    """The N stored output values: `v` interpolated linearly at storing_times().

    time must not decrease (equal neighbours are allowed, as ngspice may write them);
    every storing time must lie within time[0] .. time[-1], else GobiError.
    """
    time, v = _check_waveform(time, v)
    ts = storing_times(t_clk, n, t_rise, offset, latch_on)
    if ts[0] < time[0] or ts[-1] > time[-1]:
        k = int(np.flatnonzero((ts < time[0]) | (ts > time[-1]))[0])
        raise GobiError(f"storing time {k} ({ts[k]:.6g} s) lies outside the waveform "
                        f"({time[0]:.6g} .. {time[-1]:.6g} s)")
    return np.interp(ts, time, v)


# ---------------------------------------------------------------------------------
# Step 3: reorder


def phase_order(n: int, m: int) -> np.ndarray:
    """Sample indices in the order of signal phase: entry j is the n with n M mod N = j."""
    n = _whole("N", n)
    m = _whole("M", m)
    if math.gcd(n, m) != 1:
        raise GobiError(f"N = {n} and M = {m} are not mutually prime (gcd {math.gcd(n, m)})")
    inv = pow(m, -1, n) if n > 1 else 0
    return (np.arange(n) * inv) % n


def reorder(samples, m: int) -> np.ndarray:
    """The N stored samples in the order of one signal period (N = len(samples))."""
    y = _array("samples", samples)
    return y[phase_order(y.size, m)]


# ---------------------------------------------------------------------------------
# Step 4: correlate


def pattern(n: int) -> np.ndarray:
    """The unit rectangular pattern: N/2 ones, then N/2 minus ones (N even)."""
    n = _whole("N", n)
    if n % 2:
        raise GobiError(f"N = {n} is odd: the pattern of N/2 ones and N/2 minus ones "
                        "needs N even")
    return np.concatenate([np.ones(n // 2), -np.ones(n // 2)])


@dataclass(frozen=True)
class Correlation:
    """The cross-correlation of a reordered output with pattern(N)."""

    mode: str
    lags: np.ndarray          # m = 1 .. 2N (circular) or 1 .. 2N-1 (linear)
    values: np.ndarray        # c(m), in the output's unit (V) times samples
    peak: float               # the greatest c(m)
    m_peak: int               # the smallest m at which c(m) == peak
    peak_norm: float          # peak / (V_S N)


def correlate(y, v_s: float, mode: str = "circular") -> Correlation:
    """Correlate the reordered output `y` with pattern(N); peak normalised by V_S N.

    c(m) = sum_j p[j] y[j + m - N], j = 0 .. N-1. circular: the output index is taken
    mod N, m = 1 .. 2N (two periods). linear: only 0 <= j + m - N < N, m = 1 .. 2N-1.
    """
    y = _array("reordered output", y)
    v_s = _positive("V_S", v_s)
    mode = _choice("mode", mode, MODES)
    n = y.size
    p = pattern(n)
    j = np.arange(n)
    if mode == "circular":
        lags = np.arange(1, 2 * n + 1)
        values = np.array([np.dot(p, y[(j + m - n) % n]) for m in lags])
    else:
        lags = np.arange(1, 2 * n)
        values = np.empty(lags.size)
        for i, m in enumerate(lags):
            k = j + m - n
            ok = (k >= 0) & (k < n)
            values[i] = np.dot(p[ok], y[k[ok]])
    best = int(np.argmax(values))  # the first of equal greatest values: smallest m
    peak = float(values[best])
    return Correlation(mode=mode, lags=lags, values=values, peak=peak,
                       m_peak=int(lags[best]), peak_norm=peak / (v_s * n))


# ---------------------------------------------------------------------------------
# Steps 2 to 4 per storing phase offset


@dataclass(frozen=True)
class Assessment:
    offset: float             # storing phase offset (s)
    times: np.ndarray         # the N storing times (s)
    stored: np.ndarray        # the N stored values, in time order
    reordered: np.ndarray     # the same, in signal phase order
    correlation: Correlation


def offset_grid(t_clk: float, count: int) -> np.ndarray:
    """`count` storing phase offsets evenly over -T_clk/4 .. +T_clk/4 (count odd: 0 is one)."""
    t_clk = _positive("T_clk", t_clk)
    count = _whole("count", count)
    if count == 1:
        return np.zeros(1)
    return np.linspace(-t_clk / 4.0, t_clk / 4.0, count)


def assess(time, v, plan: Plan, t_rise: float, v_s: float, offsets,
           latch_on: str = "ck_low", mode: str = "circular") -> list[Assessment]:
    """Steps 2 to 4 on one waveform, one Assessment per storing phase offset."""
    if not isinstance(plan, Plan):
        raise GobiError(f"plan must come from coherent(), not {plan!r}")
    pattern(plan.n)                       # refuse odd N before any work
    _positive("V_S", v_s)
    _choice("mode", mode, MODES)
    offs = _array("storing phase offsets", offsets)
    time, v = _check_waveform(time, v)
    out = []
    for off in offs:
        ts = storing_times(plan.t_clk, plan.n, t_rise, float(off), latch_on)
        stored = store(time, v, plan.t_clk, plan.n, t_rise, float(off), latch_on)
        y = reorder(stored, plan.m)
        out.append(Assessment(offset=float(off), times=ts, stored=stored, reordered=y,
                              correlation=correlate(y, v_s, mode)))
    return out


# ---------------------------------------------------------------------------------
# Waveforms from ngspice raw files


def read_waveform(path, node: str, node_n: str | None = None) -> tuple[np.ndarray, np.ndarray]:
    """Time and v(node) - v(node_n) (or v(node)) from the one transient plot of a raw file."""
    return _waveform(_transient(path), node, node_n)


def _waveform(tran, node: str, node_n: str | None) -> tuple[np.ndarray, np.ndarray]:
    v = tran.node(node)
    if node_n is not None:
        v = v - tran.node(node_n)
    return np.array(tran.scale, dtype=np.float64), np.array(v, dtype=np.float64)


def _transient(path):
    plots = [p for p in read_raw(path) if p.name.lower().startswith("transient")]
    if not plots:
        raise GobiError("no transient plot in the raw file", str(path))
    if len(plots) > 1:
        raise GobiError(f"{len(plots)} transient plots in the raw file: which one is "
                        "meant is not known", str(path))
    tran = plots[0]
    if tran.is_complex:
        raise GobiError("the transient plot is complex", str(path))
    if tran.scale_name != "time":
        raise GobiError(f"the transient plot's scale is '{tran.scale_name}', not time",
                        str(path))
    return tran


# ---------------------------------------------------------------------------------
# The study runs: clock edges, the input's own lag, the signed figure


def _crossings(time: np.ndarray, v: np.ndarray, rising: bool) -> np.ndarray:
    """Times where v crosses 0 upwards (or downwards), interpolated linearly."""
    a, b = v[:-1], v[1:]
    idx = np.flatnonzero((a < 0.0) & (b >= 0.0) if rising else (a >= 0.0) & (b < 0.0))
    return time[idx] + (0.0 - a[idx]) / (b[idx] - a[idx]) * (time[idx + 1] - time[idx])


def clock_edges(time, ck, t_clk: float, n: int, t_from: float) -> tuple[float, np.ndarray]:
    """The first CK rise at or after t_from and the N closing (falling) edges after it.

    `ck` is CK - CK_N (a single-ended clock less the middle of its range). Each of the N
    rises t_rise + k T_clk and falls t_rise + (k + 1/2) T_clk must be found within
    T_clk/20, else GobiError: the bench's clock is not the plan's.
    """
    time, ck = _check_waveform(time, ck)
    t_clk = _positive("T_clk", t_clk)
    n = _whole("N", n)
    t_from = _real("t_from", t_from)
    rises = _crossings(time, ck, True)
    falls = _crossings(time, ck, False)
    rises = rises[rises >= t_from]
    if rises.size == 0:
        raise GobiError(f"no CK rise at or after {t_from:.6g} s")
    t_rise = float(rises[0])
    tol = t_clk / 20.0
    closes = np.empty(n)
    for k in range(n):
        for what, edges, at in (("rise", rises, t_rise + k * t_clk),
                                ("fall", falls, t_rise + (k + 0.5) * t_clk)):
            near = edges[np.abs(edges - at) <= tol] if edges.size else edges
            if near.size != 1:
                raise GobiError(f"clock cycle {k}: {near.size} CK {what}s within "
                                f"{tol:.3g} s of {at:.6g} s, not 1 (T_clk {t_clk:g} s)")
            if what == "fall":
                closes[k] = near[0]
    return t_rise, closes


def expected_lag(time, d, closes, m: int) -> int:
    """The lag m (1 .. N) at which the input's own signs at the closing edges, reordered,
    meet the pattern: where an ideal latch's output peaks.

    `d` is D - D_N. A sign of 0, or signs that are not one rectangle in signal phase order
    (f_sig not M f_clk / N, or no sine about 0), is refused.
    """
    time, d = _check_waveform(time, d)
    closes = _array("closing edges", closes)
    if closes[0] < time[0] or closes[-1] > time[-1]:
        raise GobiError("a closing edge lies outside the input's waveform")
    signs = np.sign(np.interp(closes, time, d))
    if np.any(signs == 0.0):
        k = int(np.flatnonzero(signs == 0.0)[0])
        raise GobiError(f"the input is 0 at closing edge {k} ({closes[k]:.6g} s)")
    c = correlate(reorder(signs, m), 1.0)
    if not math.isclose(c.peak_norm, 1.0, abs_tol=1e-12):
        raise GobiError(f"the input's signs at the closing edges, in signal phase order, are "
                        f"not one rectangle (peak {c.peak_norm:.4f}, not 1): f_sig is not "
                        f"M f_clk / N or the input is no sine about 0")
    return c.m_peak


def lag_window(n: int) -> int:
    """The half-width in lags of the window about the expected lag: N/8 (8 for N = 64)."""
    return _whole("N", n) // 8


def lag_peak(corr: Correlation, v_s: float, m_expected: int, window: int) -> tuple[float, int]:
    """c(m) / (V_S N) at the lag within +-window of m_expected where |c(m)| is greatest.

    An output aligned with the input (or late by up to `window` lags) gives its peak, one
    inverted throughout gives minus its peak. Equal |c| goes to the positive value, then to
    the lag nearest m_expected, then to the earlier lag. Circular correlation only;
    window must lie in 0 .. N/4 - 1, so the window never reaches the lags N/4 away where
    the peak and the inverted peak are equally near.
    """
    if not isinstance(corr, Correlation) or corr.mode != "circular":
        raise GobiError("lag_peak needs a circular Correlation")
    v_s = _positive("V_S", v_s)
    n = corr.values.size // 2
    m_expected = _whole("m_expected", m_expected)
    if m_expected > n:
        raise GobiError(f"m_expected = {m_expected} lies outside 1 .. N = {n}")
    if isinstance(window, bool) or not isinstance(window, numbers.Integral) or \
            not 0 <= window < n / 4:
        raise GobiError(f"the lag window must be a whole number in 0 .. N/4 - 1, "
                        f"not {window!r}")
    best = None
    for d in range(-int(window), int(window) + 1):
        m = (m_expected - 1 + d) % n + 1
        c = float(corr.values[m - 1])
        key = (-abs(c), -c, abs(d), m)
        if best is None or key < best[0]:
            best = (key, c, m)
    return best[1] / (v_s * n), best[2]


@dataclass(frozen=True)
class StudyRun:
    """One transient of a study bench through steps 2 to 4, with the signed figure."""

    tag: str
    t_rise: float
    m_expected: int
    offsets: np.ndarray       # storing phase offsets (s)
    figure: np.ndarray        # lag_peak per offset
    m_taken: np.ndarray       # its lag per offset
    circular: np.ndarray      # the plain circular peak_norm per offset (the paper's)
    m_peak: np.ndarray        # its lag per offset


def study_run(path, tag: str, plan: Plan, lead: int, v_s: float, offsets, window: int,
              node: str, node_n: str | None, ck: str, ck_n: str | None,
              d: str, d_n: str | None) -> StudyRun:
    """A study bench's raw file: the first CK rise counted is the first at or after
    (lead - 1/2) T_clk; the latch tracks while CK is high."""
    if not isinstance(plan, Plan):
        raise GobiError(f"plan must come from coherent(), not {plan!r}")
    lead = _whole("lead", lead)
    tran = _transient(path)
    time, v = _waveform(tran, node, node_n)
    _, vck = _waveform(tran, ck, ck_n)
    _, vd = _waveform(tran, d, d_n)
    if ck_n is None:
        vck = vck - (np.min(vck) + np.max(vck)) / 2.0
    t_rise, closes = clock_edges(time, vck, plan.t_clk, plan.n, (lead - 0.5) * plan.t_clk)
    m_exp = expected_lag(time, vd, closes, plan.m)
    res = assess(time, v, plan, t_rise, v_s, offsets, "ck_low", "circular")
    taken = [lag_peak(a.correlation, v_s, m_exp, window) for a in res]
    return StudyRun(tag=tag, t_rise=t_rise, m_expected=m_exp,
                    offsets=np.array([a.offset for a in res]),
                    figure=np.array([f for f, _ in taken]),
                    m_taken=np.array([m for _, m in taken]),
                    circular=np.array([a.correlation.peak_norm for a in res]),
                    m_peak=np.array([a.correlation.m_peak for a in res]))


# ---------------------------------------------------------------------------------
# Command line

def _spice_number(text: str) -> float:
    """A number with an optional SPICE scale suffix (20f, 1.1k, 10g, 78p, 4meg), read by
    gobi_slice.schematic.parse_value; no letters after the scale (20x is refused)."""
    v = parse_value(text.strip())
    if v is None:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number")
    return v


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"study: ERROR {message}", file=sys.stderr)
        sys.exit(1)


def _cmd_rc(args) -> None:
    # Everything is computed before the first line is printed: an error prints no figure.
    rc = rc_bound(args.t_clk, args.v_lsb, args.v_k)
    r = r_max(args.c, args.t_clk, args.v_lsb, args.v_k)
    v = None
    if args.r is not None:
        if args.i1 is None:
            raise GobiError("--r needs --i1 (the worst-case waveform scales with I_1)")
        v = worst_case_vout(args.t_clk / 2.0, args.r, args.c, args.i1, args.v_lsb, args.v_k)
    print(f"rc_max_ps = {rc * 1e12:.4f}")
    print(f"r_max_ohm = {r:.2f}")
    if v is not None:
        print(f"vout_half_mv = {v * 1e3:.4f}")
        print(f"* eq. (12) worst case at t = T_clk/2, R = {args.r:g} Ohm: "
              f"{'negative (stores right)' if v < 0 else 'not negative (stores wrong)'}")


def _cmd_coherent(args) -> None:
    plan = coherent(args.f_clk, args.n, args.m)
    print(f"f_sig_ghz = {plan.f_sig * 1e-9:.9g}")
    print(f"t_sim_ns = {plan.t_sim * 1e9:.9g}")


def _cmd_assess(args) -> None:
    plan = coherent(args.f_clk, args.n, args.m)
    time, v = read_waveform(args.raw, args.node, args.node_n)
    if args.offsets_ps is not None:
        offs = np.array(args.offsets_ps, dtype=float) * 1e-12
    else:
        offs = offset_grid(plan.t_clk, args.offset_count)
    res = assess(time, v, plan, args.t_rise, args.v_s, offs, args.latch_on, args.mode)
    print(f"* study: N = {plan.n}, M = {plan.m}, f_sig = {plan.f_sig:g} Hz, "
          f"latch on {args.latch_on}, {args.mode} correlation")
    print("* offset_ps  peak_norm  m_peak")
    for a in res:
        c = a.correlation
        print(f"* {a.offset * 1e12:9.3f}  {c.peak_norm:9.5f}  {c.m_peak:6d}")
    print(f"peak_norm_min = {min(a.correlation.peak_norm for a in res):.5f}")


def _tagged_raw(text: str) -> tuple[str, str]:
    tag, sep, path = text.partition("=")
    if not sep or not re.fullmatch(r"[a-z][a-z0-9]*", tag) or not path:
        raise argparse.ArgumentTypeError(f"'{text}' is not TAG=RAW (e.g. x100=run_x100.raw)")
    return tag, path


def _cmd_post(args) -> None:
    # Every run is read before the first line is printed: an error prints no figure.
    tags = [t for t, _ in args.raw]
    if len(set(tags)) != len(tags):
        raise GobiError(f"a tag is given twice: {' '.join(tags)}")
    if bool(args.netlist) != bool(args.instance):
        raise GobiError("--netlist and --instance go together (the HBTs' VCE and VBC)")
    plan = coherent(args.f_clk, args.n, args.m)
    if args.offset_count % 2 == 0:
        raise GobiError(f"--offset-count {args.offset_count} is even: offset 0 is not on "
                        "the grid")
    offs = offset_grid(plan.t_clk, args.offset_count)
    window = lag_window(plan.n) if args.window is None else args.window
    runs = [study_run(path, tag, plan, args.lead, args.v_s, offs, window, args.node,
                      args.node_n, args.ck, args.ck_n, args.d, args.d_n)
            for tag, path in args.raw]
    heads = {}
    if args.instance:
        for tag, path in args.raw:
            rows = headroom(path, args.netlist, args.instance)
            vce = max(rows, key=lambda r: r.vce_max.value)
            vbc = max(rows, key=lambda r: r.vbc_max.value)
            heads[tag] = (vce.vce_max.value, vce.hbt.path, vce.vce_max.where(),
                          vbc.vbc_max.value, vbc.hbt.path, vbc.vbc_max.where())
    zero = args.offset_count // 2
    ps = plan.t_clk * 1e12
    print(f"* study: N = {plan.n}, M = {plan.m}, f_clk = {plan.f_clk * 1e-9:g} GHz, "
          f"f_sig = {plan.f_sig * 1e-9:.9g} GHz, lead {args.lead} cycles, "
          f"V_S = {args.v_s * 1e3:g} mV differential")
    print(f"* figure: c(m) / (V_S N) at the lag within +-{window} of m_expected where |c| is "
          f"greatest ({window / (plan.n * plan.f_sig) * 1e12:.1f} ps of sampling delay); "
          "an output inverted throughout scores -1")
    print(f"v_s_mv = {args.v_s * 1e3:g}")
    for k, off in enumerate(offs):
        print(f"offset_ps_o{k} = {off * 1e12:g}")
    for r in runs:
        print(f"* {r.tag}: first counted CK rise {r.t_rise * 1e12:.3f} ps "
              f"({r.t_rise * 1e12 / ps:.3f} T_clk)")
        print(f"* {r.tag}  offset_ps  figure  m_taken  circular  m_peak")
        for k in range(offs.size):
            print(f"* {r.tag}  {r.offsets[k] * 1e12:9.3f}  {r.figure[k]:8.5f}  "
                  f"{r.m_taken[k]:7d}  {r.circular[k]:8.5f}  {r.m_peak[k]:6d}")
        for k in range(offs.size):
            print(f"peak_{r.tag}_o{k} = {r.figure[k]:.5f}")
        print(f"peak_{r.tag}_off0 = {r.figure[zero]:.5f}")
        print(f"peak_{r.tag}_min = {float(np.min(r.figure)):.5f}")
        print(f"m_expected_{r.tag} = {r.m_expected}")
        print(f"m_peak_{r.tag} = {r.m_peak[zero]}")
        print(f"m_taken_{r.tag} = {r.m_taken[zero]}")
        if r.tag in heads:
            vce, vce_hbt, vce_at, vbc, vbc_hbt, vbc_at = heads[r.tag]
            print(f"vce_max_v_{r.tag} = {vce:.4f}")
            print(f"* vce_max_hbt_{r.tag} {vce_hbt} at {vce_at}")
            print(f"vbc_max_v_{r.tag} = {vbc:.4f}")
            print(f"* vbc_max_hbt_{r.tag} {vbc_hbt} at {vbc_at}")
    if heads:
        tag = max(heads, key=lambda t: heads[t][0])
        print(f"vce_max_v = {heads[tag][0]:.4f}")
        print(f"* vce_max_hbt {heads[tag][1]} at {heads[tag][2]} of {tag}")
        tag = max(heads, key=lambda t: heads[t][3])
        print(f"vbc_max_v = {heads[tag][3]:.4f}")
        print(f"* vbc_max_hbt {heads[tag][4]} at {heads[tag][5]} of {tag}")


def main(argv=None) -> int:
    ap = _Parser(prog="python3 -m gobi_slice.study",
                 description="The latch study's method: the RC bound of eq. (16) and the "
                             "output signal quality assessment (paper Section III.C). "
                             "Numbers take SPICE suffixes (20f, 78p, 10g).")
    sub = ap.add_subparsers(dest="cmd", required=True, parser_class=_Parser)
    p = sub.add_parser("rc", help="the RC bound of eq. (16) and the largest R for C")
    p.add_argument("--c", type=_spice_number, required=True, help="node capacitance C (F)")
    p.add_argument("--v-lsb", type=_spice_number, required=True, help="V_LSB (V)")
    p.add_argument("--v-k", type=_spice_number, required=True, help="knee voltage V_K (V)")
    p.add_argument("--t-clk", type=_spice_number, required=True,
                   help="effective clock period T_clk (s)")
    p.add_argument("--i1", type=_spice_number, help="tail current I_1 (A), for --r")
    p.add_argument("--r", type=_spice_number,
                   help="a load R (Ohm): print the eq. (12) worst case at T_clk/2")
    p.set_defaults(func=_cmd_rc)
    p = sub.add_parser("coherent", help="f_sig and T_sim of a coherent-sampling run")
    p.add_argument("--f-clk", type=_spice_number, required=True, help="clock rate (Hz)")
    p.add_argument("--n", type=int, required=True, help="N, the number of samples")
    p.add_argument("--m", type=int, required=True, help="M, signal periods in T_sim")
    p.set_defaults(func=_cmd_coherent)
    p = sub.add_parser("assess", help="steps 2 to 4 on the transient plot of a raw file")
    p.add_argument("--raw", required=True, help="ngspice raw file")
    p.add_argument("--node", required=True, help="output node (Q)")
    p.add_argument("--node-n", help="complementary output node (Q_N)")
    p.add_argument("--f-clk", type=_spice_number, required=True)
    p.add_argument("--n", type=int, required=True)
    p.add_argument("--m", type=int, required=True)
    p.add_argument("--t-rise", type=_spice_number, required=True,
                   help="CK rising edge that starts the first tracking phase counted (s)")
    p.add_argument("--v-s", type=_spice_number, required=True,
                   help="threshold V_S of the next stage, in the output's (differential) V")
    g = p.add_mutually_exclusive_group()
    g.add_argument("--offsets-ps", type=float, nargs="+", help="storing phase offsets (ps)")
    g.add_argument("--offset-count", type=int, default=5,
                   help="offsets evenly over -T_clk/4 .. +T_clk/4 (default 5)")
    p.add_argument("--latch-on", choices=LATCH_ON, default="ck_low")
    p.add_argument("--mode", choices=MODES, default="circular")
    p.set_defaults(func=_cmd_assess)
    p = sub.add_parser("post", help="a study bench's runs: the signed figure per current "
                                    "scale and storing phase offset, VCE and VBC")
    p.add_argument("--raw", action="append", required=True, type=_tagged_raw,
                   help="TAG=RAW, one a transient of the bench (x75=study_rlatch_x75.raw)")
    p.add_argument("--node", required=True, help="output node (Q)")
    p.add_argument("--node-n", help="complementary output node (Q_N)")
    p.add_argument("--ck", required=True, help="clock node (CK)")
    p.add_argument("--ck-n", help="complementary clock node (CK_N); without it CK is "
                                  "taken at the middle of its range")
    p.add_argument("--d", required=True, help="data input node (D)")
    p.add_argument("--d-n", help="complementary data input node (D_N)")
    p.add_argument("--f-clk", type=_spice_number, required=True)
    p.add_argument("--n", type=int, required=True)
    p.add_argument("--m", type=int, required=True)
    p.add_argument("--lead", type=int, required=True,
                   help="settling cycles: the first CK rise counted is the first at or "
                        "after (lead - 1/2) T_clk")
    p.add_argument("--v-s", type=_spice_number, required=True,
                   help="threshold V_S of the next stage, in the output's (differential) V")
    p.add_argument("--offset-count", type=int, default=9,
                   help="offsets evenly over -T_clk/4 .. +T_clk/4, odd (default 9)")
    p.add_argument("--window", type=int, help="half-width in lags about m_expected "
                                              "(default N/8)")
    p.add_argument("--netlist", action="append", default=[],
                   help="SPICE file with the cells and the deck's X card (repeat)")
    p.add_argument("--instance", action="append", default=[], type=_instance,
                   help="device under test PATH=SUBCKT, for vce_max_v and vbc_max_v")
    p.set_defaults(func=_cmd_post)
    args = ap.parse_args(argv)
    try:
        args.func(args)
    except GobiError as exc:
        print(f"study: ERROR {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
