"""gobi_slice.headroom: each HBT's largest and smallest VCE and largest VBC, on runs of the
decks in tests/cases/headroom.

The decks use the kit's npn13G2 (`.lib cornerHBT.lib hbt_typ`) with every terminal on an
ideal source, so each figure is known by hand (the decks' comments give them). They are
run by ngspice in a tmp dir with the kit's .spiceinit beside it and PDK=ihp-sg13g2, as in
tests/test_vce.py. ngspice and $PDK_ROOT must be there: without them these tests fail.
"""

import os
import subprocess
import sys
from pathlib import Path

import pytest
from kit_decks import run_kit_decks

from gobi_slice import GobiError
from gobi_slice.headroom import edge, headroom, op_levels, spans, spice_number
from gobi_slice.vce import find_hbts, read_netlists

CASES = Path(__file__).parent / "cases" / "headroom"
VCE_CASES = Path(__file__).parent / "cases" / "vce"
REPO = Path(__file__).parent.parent
PAIR = [("xdut", "hr_pair")]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Run every deck once; returns the tmp dir holding decks, netlists and raw files."""
    return run_kit_decks(tmp_path_factory.mktemp("headroom"), CASES, ("first", "second", "powerup"))


def cli(*args):
    env = dict(os.environ, PYTHONPATH=str(REPO))
    return subprocess.run([sys.executable, "-m", "gobi_slice.headroom", *map(str, args)],
                          capture_output=True, text=True, env=env, timeout=60)


def pair_args(work, deck, cell="hr_pair.spice", raw=None):
    return ["--raw", raw or work / f"{deck}.raw", "--netlist", work / f"{deck}.sp",
            "--netlist", work / cell, "--instance", "xdut=hr_pair"]


def figures(stdout):
    """The `name = number` lines of an output, as a dict."""
    out = {}
    for line in stdout.splitlines():
        if not line.startswith("*") and " = " in line:
            name, value = line.split(" = ")
            out[name] = float(value)
    return out


def test_hand_case_cli(runs):
    # first.sp: xq1 VCE 1.9 - 0.2 at 1 ns, 0.95 - 0.2 at 2 ns, VBC 1.3 - 1.2 at vb1 = 1.3 (dc);
    # xq2 VCE 1.8 - 0.2 at 3 ns, 1.25 - 0.2 at 0.5 ns, VBC 1.0 - 1.25 at 0.5 ns.
    out = cli(*pair_args(runs, "first"))
    assert out.returncode == 0, out.stderr
    assert figures(out.stdout) == {
        "xdut.xq1.vce_max_v": 1.7, "xdut.xq1.vce_min_v": 0.75, "xdut.xq1.vbc_max_v": 0.1,
        "xdut.xq2.vce_max_v": 1.6, "xdut.xq2.vce_min_v": 1.05, "xdut.xq2.vbc_max_v": -0.25,
        "vce_max_v": 1.7, "vce_min_v": 0.75, "vbc_max_v": 0.1}
    lines = out.stdout.splitlines()
    assert lines[0] == "* headroom over 3 plots of first.raw (1 op, 1 dc, 1 transient)"
    assert "* vce_max_hbt xdut.xq1 at 1e-09 s (plot 3, transient analysis)" in lines
    assert "* vce_min_hbt xdut.xq1 at 2e-09 s (plot 3, transient analysis)" in lines
    assert "* vbc_max_hbt xdut.xq1 at v-sweep=1.3 (plot 2, dc transfer characteristic)" in lines
    i = lines.index("xdut.xq2.vbc_max_v = -0.2500")
    assert lines[i + 1] == "* at 5e-10 s (plot 3, transient analysis)"


@pytest.mark.parametrize("deck, worst, other", [("first", "xdut.xq1", "xdut.xq2"),
                                                ("second", "xdut.xq2", "xdut.xq1")])
def test_worst_in_first_or_second(runs, deck, worst, other):
    rows = {r.hbt.path: r for r in headroom(runs / f"{deck}.raw",
                                            [runs / f"{deck}.sp", runs / "hr_pair.spice"],
                                            PAIR)}
    assert list(rows) == ["xdut.xq1", "xdut.xq2"]  # netlist order
    w, o = rows[worst], rows[other]
    assert (round(w.vce_max.value, 4), round(w.vce_min.value, 4),
            round(w.vbc_max.value, 4)) == (1.7, 0.75, 0.1)
    assert (round(o.vce_max.value, 4), round(o.vce_min.value, 4),
            round(o.vbc_max.value, 4)) == (1.6, 1.05, -0.25)
    sweep = "vb1" if worst == "xdut.xq1" else "vb2"
    t_max, t_min = ("1e-09 s", "2e-09 s") if deck == "first" else ("2e-09 s", "3e-09 s")
    assert (w.vce_max.at, w.vce_min.at, w.vbc_max.at) == (t_max, t_min, "v-sweep=1.3")
    assert w.vbc_max.plot_name.lower().startswith("dc transfer"), sweep
    assert (o.vce_max.at, o.vce_min.at, o.vbc_max.at) == ("3e-09 s", "5e-10 s", "5e-10 s")


def test_just_past_the_from_bound(runs):
    # powerup.sp: a spike to VCE 1.75 V at 1 ns, the real peak VCE 1.5 V at 3 ns.
    nets = [runs / "powerup.sp", runs / "hr_pair.spice"]
    whole = headroom(runs / "powerup.raw", nets, PAIR)[0]
    kept = headroom(runs / "powerup.raw", nets, PAIR, t_from=0.995e-9)[0]
    past = headroom(runs / "powerup.raw", nets, PAIR, t_from=1.005e-9)[0]
    assert (round(whole.vce_max.value, 4), whole.vce_max.at) == (1.75, "1e-09 s")
    assert (round(kept.vce_max.value, 4), kept.vce_max.at) == (1.75, "1e-09 s")
    assert (round(past.vce_max.value, 4), past.vce_max.at) == (1.5, "3e-09 s")
    # the operating point is kept whole: VCE 1.2 - 0.2 there, first found
    assert (round(past.vce_min.value, 4), past.vce_min.at) == (1.0, "op")
    out = cli(*pair_args(runs, "powerup"), "--from", "1.005n")
    assert out.returncode == 0, out.stderr
    assert figures(out.stdout)["vce_max_v"] == 1.5
    assert "transients from 1.005e-09 s" in out.stdout.splitlines()[0]
    out = cli(*pair_args(runs, "powerup"), "--from", "5n")  # after every transient's end
    assert out.returncode == 1 and out.stdout == "" and "ends before --from" in out.stderr


def test_levels_edge_and_markdown(runs):
    (b1,) = op_levels(runs / "first.raw", ["b1"])
    assert (b1.node, b1.op, b1.plot, round(b1.value, 6)) == ("b1", 1, 1, 1.0)
    (c1,) = spans(runs / "first.raw", ["c1"])  # pwl 1.2 -> 1.9 (1 ns) -> 0.95 (2 ns)
    assert (round(c1.low.value, 6), c1.low.at, round(c1.high.value, 6), c1.high.at) == \
        (0.95, "2e-09 s", 1.9, "1e-09 s")
    (c1,) = spans(runs / "first.raw", ["c1"], t_from=3.001e-9)  # 1.2 V all through: op first
    assert (round(c1.low.value, 6), c1.low.at, round(c1.high.value, 6)) == (1.2, "op", 1.2)
    e = edge(runs / "first.raw", "r", 0.4e-9, 0.8e-9)  # 0 -> 1 V ramp over 100 ps
    assert e.rising and (e.low, e.high) == (0.0, 1.0)
    assert e.time(0.1, 0.9) == pytest.approx(80e-12, abs=e.step)
    assert e.time(0.2, 0.8) == pytest.approx(60e-12, abs=e.step)
    f = edge(runs / "first.raw", "c1", 1.0e-9, 2.1e-9)  # c1 falls 1.9 -> 0.95 V over 1 ns
    assert not f.rising
    assert f.time(0.1, 0.9) == pytest.approx(800e-12, abs=2 * f.step)
    assert f.time(0.2, 0.8) == pytest.approx(600e-12, abs=2 * f.step)
    with pytest.raises(GobiError, match="no whole edge"):  # c1 up to 1.9 V, then to 0.95 V
        edge(runs / "first.raw", "c1", 0.5e-9, 2.5e-9)
    out = cli("--raw", runs / "first.raw", "--level", "c2", "--range", "c2",
              "--edge", "r,400p,800p")
    assert out.returncode == 0, out.stderr
    assert figures(out.stdout) == {"c2.op1_v": 1.3, "c2.min_v": 1.25, "c2.max_v": 1.8,
                                   "r.low_v": 0.0, "r.high_v": 1.0,
                                   "r.rise_10_90_ps": 80.0, "r.rise_20_80_ps": 60.0}
    out = cli(*pair_args(runs, "second"), "--markdown")
    assert out.returncode == 0, out.stderr
    assert ("| xdut.xq2 | 1.7000 | 2e-09 s (plot 3, transient analysis) | 0.7500 | "
            "3e-09 s (plot 3, transient analysis) | +0.1000 | v-sweep=1.3 (plot 2, dc "
            "transfer characteristic) |") in out.stdout.splitlines()


def test_base_net_is_mapped():
    hbts = find_hbts(read_netlists([VCE_CASES / "vce_hier.spice", VCE_CASES / "hier.sp"]),
                     [("xdut", "vce_top")])
    assert [(h.path, h.c, h.b, h.e) for h in hbts] == [
        ("xdut.xa.xb.xq1", "xdut.xa.xb.cint", "b", "vem"), ("xdut.xa.xq2", "c", "b", "e"),
        ("xdut.xq0", "c", "b", "e")]
    (q,) = find_hbts(read_netlists([VCE_CASES / "vce_forms.spice"]), [("xdq", "vce_q")])
    assert (q.c, q.b, q.e) == ("cc", "bb", "ee")


def test_missing_node_fails(runs):
    # hr_pair_stale.spice puts xq1's base on an internal net that the runs do not have
    out = cli(*pair_args(runs, "first", cell="hr_pair_stale.spice"))
    assert out.returncode == 1 and out.stdout == ""
    assert out.stderr.startswith("headroom: ERROR ")
    assert "no node 'xdut.bx', the base of (xdut.xq1" in out.stderr
    out = cli("--raw", runs / "first.raw", "--level", "nowhere")
    assert out.returncode == 1 and out.stdout == "" and "no node 'nowhere'" in out.stderr


def test_no_hbt_and_unreadable_netlist_fail(runs, tmp_path):
    out = cli("--raw", runs / "first.raw", "--netlist", runs / "hr_none.spice",
              "--instance", "xnone=hr_none")
    assert out.returncode == 1 and out.stdout == "" and "no HBT found" in out.stderr
    out = cli(*pair_args(runs, "first", cell=tmp_path / "absent.spice"))
    assert out.returncode == 1 and out.stdout == "" and "cannot read netlist" in out.stderr
    out = cli("--raw", runs / "first.raw", "--netlist", runs / "first.sp")  # no --instance
    assert out.returncode == 1 and out.stdout == "" and "--instance" in out.stderr


def _bad_raw(runs, tmp_path, how):
    blob = (runs / "first.raw").read_bytes()
    bad = tmp_path / "bad.raw"
    if how == "missing":
        return bad
    bad.write_bytes({"empty": b"",
                     "header": blob.replace(b"Variables:\n", b"Varaibles:\n", 1),
                     "points": blob.replace(b"No. Points: ", b"No. Points: x", 1),
                     "truncated": blob[:-100],
                     "garbage": b"\x00\x17 not a raw file \xff\n" * 20}[how])
    return bad


@pytest.mark.parametrize("how", ["missing", "empty", "header", "points", "truncated",
                                 "garbage"])
def test_garbled_raw_file_fails_with_no_figure(runs, tmp_path, how):
    bad = _bad_raw(runs, tmp_path, how)
    out = cli(*pair_args(runs, "first", raw=bad))
    assert out.returncode == 1 and out.stdout == ""
    assert out.stderr.startswith("headroom: ERROR ") and str(bad) in out.stderr
    with pytest.raises(GobiError):
        headroom(bad, [runs / "first.sp", runs / "hr_pair.spice"], PAIR)


def test_spice_number():
    assert spice_number("1n") == pytest.approx(1e-9)
    assert spice_number("150p") == pytest.approx(150e-12)
    assert spice_number("2.5") == 2.5 and spice_number("1meg") == 1e6
    with pytest.raises(GobiError):
        spice_number("soon")


def test_digits_round_once(runs):
    out = cli(*pair_args(runs, "first"), "--digits", "3")
    assert out.returncode == 0, out.stderr
    assert "xdut.xq2.vbc_max_v = -0.250" in out.stdout.splitlines()
    out = cli(*pair_args(runs, "first"), "--digits", "0")
    assert out.returncode == 1 and out.stdout == "" and "--digits" in out.stderr
