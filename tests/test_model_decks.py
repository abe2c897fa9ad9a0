# ==========================================================================
# test_model_decks.py    the model core deck's reading lines on a known core
# ==========================================================================
import cmath
import math
import os
import shutil
import subprocess

import pytest

from kazmix import model_bench as mb

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
F_RF, F_LO = 79e9, 78.5e9

# the figures of tests/cases/model_core_known.sp
KNOWN = {"g_i": 6e-3 * cmath.exp(math.radians(-40.0) * 1j),
         "g_q": 6e-3 * cmath.exp(math.radians(-130.0) * 1j),
         "y_in": 2e-3 + 1e-3j, "lo_amp": 0.4, "y_lo": 1e-3 + 3e-3j,
         "i_quad": 1e-3, "i_gm": 4e-3, "v_tail": 1.1, "offset_i": -4e-3, "offset_q": 3e-3}
# the reader interpolates the run's 0.5 ps points linearly and so reads a tone near 79 GHz
# 0.6 % low: rf against an IF current, and the LO alone; a ratio at one frequency keeps it exact
INTERPOLATED = ("g_i", "g_q", "lo_amp")


def control_section():
    deck = open(os.path.join(ROOT, "benches", "model", "core.sp")).read().splitlines()
    start = [k for k, ln in enumerate(deck) if ln.strip() == ".control"]
    end = [k for k, ln in enumerate(deck) if ln.strip() == ".endc"]
    assert len(start) == 1 and len(end) == 1, "benches/model/core.sp: no control section found"
    return deck[start[0]:end[0] + 1]


def run_core(tmp_path, control):
    """The known core, then the control lines; ngspice writes m_core.txt into tmp_path."""
    text = open(os.path.join(ROOT, "tests", "cases", "model_core_known.sp")).read().splitlines()
    (tmp_path / "run.sp").write_text("\n".join(text + control + [".end"]) + "\n")
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH: the model core deck can't be checked"
    r = subprocess.run([ngspice, "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                       timeout=120, env=dict(os.environ, HOME=str(tmp_path)))
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    return mb.core_figures(str(tmp_path), F_RF, F_LO)


def check(fig):
    for key, want in KNOWN.items():
        rel = 1e-2 if key in INTERPOLATED else 1e-3
        assert fig[key] == pytest.approx(want, rel=rel, abs=0), key
        if isinstance(want, complex):
            assert math.degrees(cmath.phase(fig[key])) == pytest.approx(
                math.degrees(cmath.phase(want)), abs=0.01), key


# ---- the deck as drawn ------------------------------------------------------------------------

def test_core_deck_reads_a_known_core(tmp_path):
    check(run_core(tmp_path, control_section()))


# ---- planted slips ----------------------------------------------------------------------------

@pytest.mark.parametrize("line, slip, key, factor", [
    ("let irf = (i(vsbp) - i(vsbn)) / 2", "let irf = (i(vsbp) - i(vsbn))", "y_in", 2.0),
    ("let ivss = i(vsvsi) + i(vsvsq)", "let ivss = i(vsvsi)", "i_gm", 0.5),
    ("let iq = (i(vsip) + i(vsin) + i(vsqp) + i(vsqn)) / 4",
     "let iq = (i(vsip) + i(vsin) + i(vsqp) + i(vsqn)) / 2", "i_quad", 2.0),
    ("let iifi = (i(vsip) - i(vsin)) / 2", "let iifi = (i(vsin) - i(vsip)) / 2", "g_i", -1.0),
], ids=["irf_half", "ivss_one_side", "iq_quarter", "iifi_sign"])
def test_core_deck_slip_is_caught(tmp_path, line, slip, key, factor):
    control = control_section()
    assert control.count(line) == 1, f"benches/model/core.sp: no line {line!r}"
    control[control.index(line)] = slip
    fig = run_core(tmp_path, control)
    rel = 1e-2 if key in INTERPOLATED else 1e-3
    assert fig[key] == pytest.approx(factor * KNOWN[key], rel=rel, abs=0)
    with pytest.raises(AssertionError):
        check(fig)
