# ==========================================================================
# test_loop_decks.py    the loop benches' injections on known loops
# ==========================================================================
"""The biasloop and cmloop decks' own injection and control lines, run by ngspice on circuits
of known loop gain (tests/cases/loop_*.sp), then read by kazmix.measure: a slip in a deck's
sign, source level or vector (a current injection of 2 A, say) moves the margin read."""
import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from kazmix import measure as m

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def margin(p2, gm=10e-3, r=10e3, c=2e-12):
    """Phase margin of T(s) = gm r / (1 + s r c) / (1 + s / (2 pi p2)), found on a fine grid."""
    f = np.logspace(4, 11, 200001)
    s = 2j * np.pi * f
    t = gm * r / (1 + s * r * c) / (1 + s / (2 * np.pi * p2))
    k = np.nonzero(np.abs(t) < 1)[0][0]
    return 180.0 + math.degrees(np.angle(t[k]))


def run_deck(tmp_path, case, bench):
    """The case's circuit, then the bench deck's parameter line for its injection sources and
    every line from its injection on; ngspice writes the deck's files into tmp_path."""
    deck = open(os.path.join(ROOT, "benches", bench)).read().splitlines()
    params = [ln for ln in deck if ln.startswith(".param vi_")]
    start = [k for k, ln in enumerate(deck) if ln.startswith("* injection at")]
    assert len(params) == 1 and len(start) == 1, f"{bench}: no injection section found"
    text = ["known loop for " + bench] + open(os.path.join(ROOT, "tests", "cases", case)).read().splitlines()
    text += params + deck[start[0]:]
    (tmp_path / "run.sp").write_text("\n".join(text) + "\n")
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH: the loop decks can't be checked"
    r = subprocess.run([ngspice, "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                       timeout=120, env=dict(os.environ, HOME=str(tmp_path)))
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]


def test_margin_reference():
    # the reference itself: one pole alone reads a little over 90 deg, a second at 1 GHz costs
    # atan(f_c / 1 GHz) with f_c near 0.67 GHz
    assert margin(1e15) == pytest.approx(90.6, abs=0.1)
    assert margin(1e9) == pytest.approx(180 - 90.2 - math.degrees(math.atan(0.67)), abs=1.5)


def test_biasloop_deck_on_a_known_loop(tmp_path, capsys):
    run_deck(tmp_path, "loop_bias.sp", "biasloop.sp")
    assert m.main(["biasloop", "--run", str(tmp_path)]) == 0
    out = dict(ln.split(" = ") for ln in capsys.readouterr().out.split("\n") if ln)
    assert float(out["phase_margin_deg"]) == pytest.approx(margin(1e9), abs=0.5)


def test_cmloop_deck_on_known_loops(tmp_path, capsys):
    run_deck(tmp_path, "loop_cm.sp", "cmloop.sp")
    assert m.main(["cmloop", "--run", str(tmp_path)]) == 0
    out = dict(ln.split(" = ") for ln in capsys.readouterr().out.split("\n") if ln)
    assert float(out["phase_margin_i_deg"]) == pytest.approx(margin(1e9), abs=0.5)
    assert float(out["phase_margin_q_deg"]) == pytest.approx(margin(0.4e9), abs=0.5)
    assert float(out["phase_margin_deg"]) == pytest.approx(margin(0.4e9), abs=0.5)
