"""The measures of benches/ckbuf.sp, on stand-ins of gobi_ckbuf_1 of ideal parts whose figures are known.

tests/cases/ckbuf/fake_ckbuf.spice gives Y = vdd - 0.8 + g (A - vdd) after a delay td_y and
one pole tau (Y_N from A_N, by td_yn), and an ideal isum into its VEE pin. The deck is
benches/ckbuf.sp as it stands, run by ngspice (one thread) with the kit's typical models,
`.param vdd = 2.5`, the schematics of gobi_tail_1 and gobi_sink_1 (references) and the
flip-flops as plain clock-pin capacitors (tests/cases/ckbuf/fake_loads.spice). The copy
into the R slice, xdutr, is the same stand-in under another name with parameters of its
own (suffix _r), so the two slices can differ.
Checked:
- delay_ps is td for each output in the deck's order (Y rise, Y_N fall, Y fall, Y_N rise),
  TIS slice then R slice, unequal delays in both orders, and a delay just past the 15 ps
  row in either slice reads past it;
- swing_mv is g times the 200 mV input; tail_err_pct against 460 uA, just past 10 %;
- fmax_ghz of each slice against each rate's swing computed here for a single pole, with
  the slower slice either one, a gain just under and just over the 150 mV line, and the
  highest rate of the list;
- an output of either slice that never crosses gives ngspice errors (signoff voids such a
  run) and never the full set of delay figures.
ngspice and the kit under $PDK_ROOT must be there: without them these tests fail.
"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ckbuf"
DECK = ROOT / "benches" / "ckbuf.sp"
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUM})\s*$", re.M)
RATES = [5 + 2.5 * k for k in range(9)]


def kit():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    k = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (k / ".spiceinit").is_file():
        pytest.fail(f"the kit is not at {k} (set PDK_ROOT)")
    return k


PARAMS = ("td_y", "td_yn", "g", "tau", "isum", "hold")


def stand_in_r():
    """The stand-in as gobi_ckbuf_1_r, its parameters suffixed _r."""
    text = (CASES / "fake_ckbuf.spice").read_text()
    text = text.replace(".subckt gobi_ckbuf_1 ", ".subckt gobi_ckbuf_1_r ")
    for name in PARAMS:
        text = re.sub(rf"\b{name}\b", f"{name}_r", text)
    return text


def run_bench(tmp_path, td_y=5e-12, td_yn=5e-12, g=1.0, tau=1e-14, isum=460e-6, hold=0, **r_slice):
    k = kit()
    shutil.copy(k / ".spiceinit", tmp_path / ".spiceinit")
    (tmp_path / "fake_r.spice").write_text(stand_in_r())
    tis = dict(td_y=td_y, td_yn=td_yn, g=g, tau=tau, isum=isum, hold=hold)
    unknown = set(r_slice) - {n + "_r" for n in PARAMS}
    assert not unknown, unknown
    r = {n: r_slice.get(n + "_r", tis[n]) for n in PARAMS}
    body = DECK.read_text().splitlines()
    dut_r = [n for n, line in enumerate(body) if line.lower().startswith("xdutr ")]
    assert len(dut_r) == 1
    body[dut_r[0]] = body[dut_r[0]].rsplit(None, 1)[0] + " gobi_ckbuf_1_r"
    lines = ["* ckbuf bench on stand-ins of gobi_ckbuf_1",
             ".lib cornerHBT.lib hbt_typ", ".lib cornerRES.lib res_typ", ".temp 27",
             ".param vdd = 2.5",
             ".param " + " ".join(f"{n} = {v}" for n, v in tis.items()),
             ".param " + " ".join(f"{n}_r = {v}" for n, v in r.items())]
    lines += [f".include {ROOT / 'cells' / c / (c + '.spice')}"
              for c in ("gobi_tail_1", "gobi_sink_1")]
    lines += [f".include {CASES / f}" for f in ("fake_ckbuf.spice", "fake_loads.spice")]
    lines += [".include fake_r.spice"] + body[1:]
    (tmp_path / "run.sp").write_text("\n".join(lines) + "\n")
    env = dict(os.environ, PDK="ihp-sg13g2")
    p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, env=env,
                       capture_output=True, text=True, timeout=600)
    out = p.stdout + p.stderr
    printed = [(n.lower(), float(v)) for n, v in PRINTED.findall(p.stdout)]
    return printed, out


def values(printed, name):
    return [v for n, v in printed if n == name]


def pole_swing(f_ghz, tau, g=1.0, tr=20e-12, dt=0.05e-12):
    """Least peak-to-peak of the bench's 200 mV clock (20 ps edges, 50 % duty) through
    gain g and one pole tau, over cycles 2 to 9: the same windows as the deck, by an
    exact step of the first-order response on a fine grid."""
    per = 1e-9 / f_ghz
    t = np.arange(0, 200e-12 + 10 * per, dt)
    ph = np.mod(t - 200e-12, per)
    x = np.where(ph < tr, ph / tr, np.where(ph < per / 2, 1.0,
                 np.where(ph < per / 2 + tr, 1 - (ph - per / 2) / tr, 0.0)))
    x[t < 200e-12] = 0.0
    y = np.empty_like(x)
    y[0] = x[0]
    a = np.exp(-dt / tau)
    for i in range(1, len(x)):
        y[i] = x[i] + (y[i - 1] - x[i]) * a
    least = 1.0
    for k in range(2, 10):
        w = (t >= 200e-12 + k * per) & (t <= 200e-12 + (k + 1) * per)
        least = min(least, y[w].max() - y[w].min())
    return 0.2 * g * least


def expected_fmax(tau, g=1.0):
    best = 0
    for f in RATES:
        if pole_swing(f, tau, g) * 1e3 < 150:
            break
        best = f
    return best


def per_rate(printed):
    """(rate, TIS swing, R swing) of each rate the deck ran."""
    rates = values(printed, "rate_ghz")
    s = values(printed, "rate_swing_mv")
    assert len(s) == 2 * len(rates)
    return [(f, s[2 * k], s[2 * k + 1]) for k, f in enumerate(rates)]


def test_delay_equal(tmp_path):
    printed, out = run_bench(tmp_path)
    d = values(printed, "delay_ps")
    assert d == pytest.approx([5.0] * 8, abs=0.1), out


@pytest.mark.parametrize("ty, tyn", [(4e-12, 9e-12), (9e-12, 4e-12)])
def test_delay_unequal_both_orders(tmp_path, ty, tyn):
    # the R slice gets the other pair, so each slice's order shows too
    printed, out = run_bench(tmp_path, td_y=ty, td_yn=tyn, td_y_r=tyn, td_yn_r=ty)
    d = values(printed, "delay_ps")
    a, b = ty * 1e12, tyn * 1e12
    assert d == pytest.approx([a, b, a, b, b, a, b, a], abs=0.1), out


@pytest.mark.parametrize("late, k", [("", 0), ("_r", 4)])
def test_delay_just_past_limit(tmp_path, late, k):
    # one slice at 15.2 ps, the other at 5 ps; k: where the late slice's four delays print
    td = {f"td_y{s}": 5e-12 for s in ("", "_r")} | {f"td_yn{s}": 5e-12 for s in ("", "_r")}
    td |= {f"td_y{late}": 15.2e-12, f"td_yn{late}": 15.2e-12}
    printed, out = run_bench(tmp_path, **td)
    d = values(printed, "delay_ps")
    assert len(d) == 8, out
    past, rest = d[k:k + 4], d[4 - k:8 - k]
    assert min(past) > 15.0 and max(d) == pytest.approx(15.2, abs=0.1)
    assert max(rest) < 15.0


def test_swing_and_levels(tmp_path):
    printed, out = run_bench(tmp_path, g_r=0.9)
    assert values(printed, "swing_mv") == pytest.approx([200, 200, 180, 180], abs=0.2), out
    assert values(printed, "y_high_drop_mv") == pytest.approx([800, 800], abs=0.2)
    assert values(printed, "y_low_drop_mv") == pytest.approx([1000, 980], abs=0.2)


@pytest.mark.parametrize("isum, err", [(460e-6, 0.0), (506.575e-6, 10.125), (413.425e-6, 10.125)])
def test_tail(tmp_path, isum, err):
    printed, out = run_bench(tmp_path, isum=isum, isum_r=460e-6)
    assert values(printed, "tail_ua") == pytest.approx([isum * 1e6, 460], rel=1e-4), out
    assert values(printed, "tail_err_pct") == pytest.approx([err, 0.0], abs=0.01)


@pytest.mark.parametrize("g, fmax", [(0.745, 0), (0.755, 25)])
def test_fmax_gain_either_side_of_150_mv(tmp_path, g, fmax):
    # No pole to speak of: the swing is 200 g mV at every rate, 149 or 151 mV. At 25 GHz
    # the input is a triangle, and the stand-in's delay line undershoots its corners by
    # about 20 mV (ngspice's lossless line), so that rate is held to 150 mV only.
    printed, out = run_bench(tmp_path, g=g)
    assert values(printed, "fmax_ghz") == [fmax, fmax], out
    rows = per_rate(printed)
    exact = [v for f, t, r in rows if f < 25 for v in (t, r)]
    assert exact and exact == pytest.approx([200 * g] * len(exact), abs=0.3)
    if rows[-1][0] == 25:
        assert min(rows[-1][1:]) >= 150


@pytest.mark.parametrize("tau, tau_r", [(9e-12, 14e-12), (14e-12, 9e-12)])
def test_fmax_single_pole(tmp_path, tau, tau_r):
    # Each rate's least swing against the same waveform computed here; each slice keeps
    # its own fmax, and the list runs on until the faster slice misses too.
    printed, out = run_bench(tmp_path, tau=tau, tau_r=tau_r)
    want = [expected_fmax(tau), expected_fmax(tau_r)]
    assert 5 < min(want) < max(want) < 25
    assert values(printed, "fmax_ghz") == want, out
    rows = per_rate(printed)
    rates = [f for f, _, _ in rows]
    assert rates == RATES[:len(rates)] and rates[-1] == min(max(want) + 2.5, 25)
    for f, t, r in rows:
        assert t == pytest.approx(pole_swing(f, tau) * 1e3, abs=1.0), (f, t)
        assert r == pytest.approx(pole_swing(f, tau_r) * 1e3, abs=1.0), (f, r)


@pytest.mark.parametrize("held", [dict(hold=1), dict(hold_r=1)])
def test_output_that_never_crosses_fails(tmp_path, held):
    printed, out = run_bench(tmp_path, **held)
    assert re.search(r"error", out, re.I), out
    assert len(values(printed, "delay_ps")) < 8, out
