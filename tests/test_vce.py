"""gobi_slice.vce: the largest VCE of any HBT, on runs of the decks in tests/cases/vce.

The decks use the kit's npn13G2 (`.lib cornerHBT.lib hbt_typ`): each is run by ngspice
in a tmp dir with the kit's .spiceinit beside it and PDK=ihp-sg13g2. ngspice and
$PDK_ROOT must be there: without them these tests fail, they do not skip.
"""

import os
import subprocess
import sys
from pathlib import Path

import pytest
from kit_decks import run_kit_decks

from gobi_slice import GobiError
from gobi_slice.vce import find_hbts, read_netlists, vce_max

CASES = Path(__file__).parent / "cases" / "vce"
REPO = Path(__file__).parent.parent


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Run every deck once; returns the tmp dir holding decks, netlists and raw files."""
    return run_kit_decks(tmp_path_factory.mktemp("vce"), CASES, ("pair_limit", "pair_first", "pair_second", "hier", "one_hbt"))


def cli(*args):
    env = dict(os.environ, PYTHONPATH=str(REPO))
    return subprocess.run([sys.executable, "-m", "gobi_slice.vce", *map(str, args)],
                          capture_output=True, text=True, env=env, timeout=60)


def pair_args(work, raw, deck="pair_limit.sp", cell="vce_pair.spice"):
    return ["--raw", raw, "--netlist", work / cell, "--netlist", work / deck,
            "--instance", "xdut=vce_pair"]


def test_just_past_the_limit(runs):
    # VCE 1.5990 V (xq1) and 1.6010 V (xq2) from ideal sources, see pair_limit.sp
    out = cli(*pair_args(runs, runs / "pair_limit.raw"))
    assert out.returncode == 0, out.stderr
    assert out.stdout == "vce_max_v = 1.6010\n* vce_max_hbt xdut.xq2 at op\n"


@pytest.mark.parametrize("deck, hbt, at", [("pair_first", "xdut.xq1", "1e-09 s"),
                                           ("pair_second", "xdut.xq2", "3e-09 s")])
def test_larger_first_or_second(runs, deck, hbt, at):
    res = vce_max(runs / f"{deck}.raw", [runs / "vce_pair.spice", runs / f"{deck}.sp"],
                  [("xdut", "vce_pair")])
    assert (round(res.value, 4), res.hbt, res.at) == (1.7, hbt, at)


def test_maximum_inside_a_sub_instance(runs):
    res = vce_max(runs / "hier.raw", [runs / "vce_hier.spice", runs / "hier.sp"],
                  [("xdut", "vce_top")])
    assert (round(res.value, 4), res.hbt) == (1.7, "xdut.xa.xb.xq1")
    hbts = find_hbts(read_netlists([runs / "vce_hier.spice", runs / "hier.sp"]),
                     [("xdut", "vce_top")])
    assert [(h.path, h.c, h.e) for h in hbts] == [
        ("xdut.xa.xb.xq1", "xdut.xa.xb.cint", "vem"), ("xdut.xa.xq2", "c", "e"),
        ("xdut.xq0", "c", "e")]


def test_binary_and_ascii_give_the_same_maximum(runs):
    nets = [runs / "vce_pair.spice", runs / "pair_second.sp"]
    b = vce_max(runs / "pair_second.raw", nets, [("xdut", "vce_pair")])
    a = vce_max(runs / "pair_second_ascii.raw", nets, [("xdut", "vce_pair")])
    assert (a.hbt, a.at) == (b.hbt, b.at) == ("xdut.xq2", "3e-09 s")
    assert a.value == pytest.approx(b.value, abs=1e-12)


def test_hand_calculation_one_hbt(runs):
    # one_hbt.sp: npn13G2 Nx=1, VB = 1.0 V, RE = 1 kOhm to 0, RC = 2 kOhm from 2.5 V.
    # The brief's first guess VBE = 0.85 V; ngspice printed v(b)-v(e) = 8.078228e-01,
    # so the hand figure takes VBE = 0.81 V:
    #   VE = 1.0 - 0.81 = 0.19 V, IE = 0.19 V / 1 kOhm = 190 uA, IC ~ IE (beta >> 1)
    #   VC = 2.5 - 2 kOhm * 190 uA = 2.12 V, VCE = 2.12 - 0.19 = 1.93 V
    # (ngspice printed v(c)-v(e) = 1.922463e+00). VEC would be -1.93 V, twice it 3.86 V.
    hand = 2.5 - 2e3 * (1.0 - 0.81) / 1e3 - (1.0 - 0.81)
    out = cli("--raw", runs / "one_hbt.raw", "--netlist", runs / "one_hbt.sp",
              "--instance", "xdut=one_hbt")
    assert out.returncode == 0, out.stderr
    first, second = out.stdout.splitlines()
    assert first.startswith("vce_max_v = ") and second == "* vce_max_hbt xdut.xq1 at op"
    assert float(first.split("=")[1]) == pytest.approx(hand, abs=0.1)


def _bad_raw(runs, tmp_path, how):
    blob = (runs / "pair_first.raw").read_bytes()
    bad = tmp_path / "bad.raw"
    if how == "missing":
        return bad
    bad.write_bytes({"empty": b"",
                     "header": blob.replace(b"Variables:\n", b"Varaibles:\n", 1),
                     "truncated": blob[:-100]}[how])
    return bad


@pytest.mark.parametrize("how", ["missing", "empty", "header", "truncated"])
def test_bad_raw_file_fails_with_no_figure(runs, tmp_path, how):
    bad = _bad_raw(runs, tmp_path, how)
    out = cli(*pair_args(runs, bad, deck="pair_first.sp"))
    assert out.returncode == 1 and out.stdout == ""
    assert out.stderr.startswith("vce: ERROR ") and str(bad) in out.stderr
    with pytest.raises(GobiError):
        vce_max(bad, [runs / "vce_pair.spice", runs / "pair_first.sp"], [("xdut", "vce_pair")])


def test_node_the_raw_file_lacks_fails(runs):
    out = cli(*pair_args(runs, runs / "pair_limit.raw", cell="vce_pair_stale.spice"))
    assert out.returncode == 1 and out.stdout == ""
    assert "no node 'xdut.c1x'" in out.stderr


def test_netlist_walk_q_card_no_hbt_unknown_cell():
    net = read_netlists([CASES / "vce_forms.spice"])
    (q,) = find_hbts(net, [("xdq", "vce_q")])
    assert (q.path, q.model, q.c, q.e) == ("xdq.q1", "qnpn", "cc", "ee")
    with pytest.raises(GobiError, match="no HBT found"):
        find_hbts(net, [("xdn", "vce_none")])
    with pytest.raises(GobiError, match="gobi_not_here"):
        find_hbts(net, [("xdu", "vce_unknown")])
    with pytest.raises(GobiError, match="not 'vce_none'"):
        find_hbts(net, [("xdq", "vce_none")])
