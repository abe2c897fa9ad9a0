# ==========================================================================
# test_measure.py    tests of kazmix.measure
# ==========================================================================
import math
import os

import numpy as np
import pytest

from kazmix import measure as m

DT = 0.1e-12


def grid(t1=6e-9):
    return np.arange(0.0, t1 + DT / 2, DT)


def cos(t, a, f, ph_deg):
    return a * np.cos(2 * np.pi * f * t + math.radians(ph_deg))


def write(path, cols):
    names = list(cols)
    n = len(cols[names[0]])
    with open(path, "w") as fh:
        fh.write(" ".join(names) + "\n")
        for k in range(n):
            fh.write(" ".join(f"{cols[c][k]:.12e}" for c in names) + "\n")


# ---- tones ------------------------------------------------------------------------------------

def test_tone_amplitude_and_phase():
    t = grid()
    z = m.tone(t, cos(t, 0.37, 79e9, -35.0) + cos(t, 0.2, 78.5e9, 10) + 0.05, 79e9, 1e-9, 3e-9)
    assert abs(z) == pytest.approx(0.37, rel=1e-3)
    assert math.degrees(np.angle(z)) == pytest.approx(-35.0, abs=0.1)
    assert m.tone(t, cos(t, 0.2, 79e9, 0) + 0.05, 0.0, 1e-9, 3e-9).real == pytest.approx(0.05, abs=1e-5)


def test_tone_must_be_coherent():
    t = grid()
    with pytest.raises(m.MeasureError):
        m.tone(t, cos(t, 1, 79.2e9, 0), 79.2e9, 1e-9, 3e-9)
    with pytest.raises(m.MeasureError):
        m.tone(t, cos(t, 1, 79e9, 0), 79e9, 1e-9, 2.5e-9)


def test_window_outside_run_fails():
    t = grid(2e-9)
    with pytest.raises(m.MeasureError):
        m.tone(t, cos(t, 1, 79e9, 0), 79e9, 1e-9, 3e-9)


def test_gain_factor_of_two():
    assert m.gain_db(2.0 + 0j, 1.0 + 0j) == pytest.approx(6.0206, abs=1e-4)
    assert m.gain_db(1.0 + 0j, 2.0 + 0j) == pytest.approx(-6.0206, abs=1e-4)


# ---- I/Q conventions --------------------------------------------------------------------------

def iq_pair(gain_db, lag_deg):
    i = 1.0 + 0j
    q = 10 ** (gain_db / 20) * np.exp(-1j * math.radians(lag_deg))
    return i, q


def test_iq_in_quadrature():
    mism, perr = m.iq_errors(*iq_pair(0.0, 90.0))
    assert mism == pytest.approx(0.0, abs=1e-9)
    assert perr == pytest.approx(0.0, abs=1e-9)


def test_iq_inverted_q_reads_180():
    i, q = iq_pair(0.0, 90.0)
    assert m.iq_errors(i, -q)[1] == pytest.approx(180.0, abs=1e-9)


def test_iq_q_leading_reads_180():
    # Q leading I by 90 deg is what an RF below the LO gives: not the bench's convention
    assert m.iq_errors(*iq_pair(0.0, -90.0))[1] == pytest.approx(180.0, abs=1e-9)


@pytest.mark.parametrize("gdb,lag,perr", [(0.3, 92.0, 2.0), (-0.3, 88.0, 2.0)])
def test_iq_imbalance_both_orders(gdb, lag, perr):
    mism, p = m.iq_errors(*iq_pair(gdb, lag))
    assert mism == pytest.approx(0.3, abs=1e-9)
    assert p == pytest.approx(perr, abs=1e-9)


def test_iq_from_waveforms():
    t = grid()
    i = cos(t, 0.010, 0.5e9, 20.0)
    q = cos(t, 0.010 * 10 ** (-0.3 / 20), 0.5e9, 20.0 - 92.0)
    zi = m.tone(t, i, 0.5e9, 1e-9, 3e-9)
    zq = m.tone(t, q, 0.5e9, 1e-9, 3e-9)
    mism, p = m.iq_errors(zi, zq)
    assert mism == pytest.approx(0.3, abs=1e-3)
    assert p == pytest.approx(2.0, abs=0.01)


# ---- worst picks, both orders -----------------------------------------------------------------

def test_spread_worse_channel_both_orders():
    assert m.spread_db({"i": [5.0, 4.0, 3.5], "q": [5.0, 4.9, 4.8]}) == pytest.approx(1.5)
    assert m.spread_db({"i": [5.0, 4.9, 4.8], "q": [5.0, 4.0, 3.5]}) == pytest.approx(1.5)
    with pytest.raises(m.MeasureError):
        m.spread_db({"i": [5.0]})


def test_compression_worse_channel_both_orders():
    assert m.compression_drop({"i": 6.0, "q": 6.1}, {"i": 5.2, "q": 5.9}) == pytest.approx(0.8)
    assert m.compression_drop({"i": 6.1, "q": 6.0}, {"i": 5.9, "q": 5.2}) == pytest.approx(0.8)
    with pytest.raises(m.MeasureError):
        m.compression_drop({"i": 6.0}, {"q": 5.0})


# ---- settled windows and spurs ----------------------------------------------------------------

def test_off_grid_line_is_found():
    t = grid()
    clean = cos(t, 0.01, 0.5e9, 0) + cos(t, 0.002, 1.5e9, 30)
    spur = clean + cos(t, 0.01 * 10 ** (-30 / 20), 0.75e9, 0)
    ref = m.tone(t, clean, 0.5e9, 1e-9, 3e-9)
    assert m.off_grid_dbc(t, clean, ref, 1e-9, 5e-9) < -80
    assert m.off_grid_dbc(t, spur, ref, 1e-9, 5e-9) == pytest.approx(-30.0, abs=0.2)


def test_periodicity():
    m.periodic(1.0 + 0j, 1.001 + 0j, "x")
    with pytest.raises(m.MeasureError):
        m.periodic(1.0 + 0j, 1.02 + 0j, "x")           # 0.17 dB
    with pytest.raises(m.MeasureError):
        m.periodic(1.0 + 0j, np.exp(1j * math.radians(1.0)), "x")
    with pytest.raises(m.MeasureError):
        m.periodic(1.300, 1.301, "dc", volts=True)


def lo_products(t):
    """What the IF nets carry besides the IF: LO + RF at -19 dBc of a 6 mV tone, LO, RF."""
    return cos(t, 0.67e-3, 157.5e9, 40) + cos(t, 0.1e-3, 78.5e9, 10) + cos(t, 0.1e-3, 79e9, 0)


T0 = m.SETTLE_S                 # the window the benches read
T1 = m.SETTLE_S + m.WINDOW_S


def ramp(t, t0=T0, t1=T1):
    """-1/2 at t0 to +1/2 at t1."""
    return (t - t0) / (t1 - t0) - 0.5


def test_drift_fit_settled():
    t = grid(T1)
    x = cos(t, 6e-3, 0.5e9, 20) + 2e-3 + lo_products(t)
    r = m.drift_fit(t, x, 0.5e9, T0, T1, 78.5e9, 79e9)
    assert r["dc"] == pytest.approx(2e-3, abs=1e-7)
    assert abs(r["tone"]) == pytest.approx(6e-3, rel=1e-5)
    assert math.degrees(np.angle(r["tone"])) == pytest.approx(20.0, abs=0.01)
    assert abs(r["dc_end"] - r["dc_start"]) < 1e-6
    assert abs(m.gain_db(r["tone_end"], r["tone_start"])) < 1e-3


def test_drift_fit_reads_a_dc_ramp_and_keeps_it_out_of_the_tone():
    t = grid(T1)
    x = cos(t, 6e-3, 0.5e9, 20) + 2e-3 + 0.4e-3 * ramp(t) + lo_products(t)
    r = m.drift_fit(t, x, 0.5e9, T0, T1, 78.5e9, 79e9)
    assert r["dc_end"] - r["dc_start"] == pytest.approx(0.4e-3, rel=0.02)
    assert r["dc"] == pytest.approx(2e-3, abs=1e-6)
    assert abs(r["tone"]) == pytest.approx(6e-3, rel=1e-4)
    # a plain DFT over the same window reads the ramp into the tone
    assert abs(m.gain_db(m.tone(t, x, 0.5e9, T0, T1), r["tone"])) > 0.05


@pytest.mark.parametrize("grow_db", [0.1, -0.1, 0.05])
def test_drift_fit_reads_a_tone_ramp(grow_db):
    t = grid(T1)
    gain = 10 ** (grow_db / 20)
    envelope = 2 / (1 + gain) * (1 + (gain - 1) * (ramp(t) + 0.5))      # from 1 to gain, mean 1
    x = envelope * cos(t, 6e-3, 0.5e9, 20) + lo_products(t)
    r = m.drift_fit(t, x, 0.5e9, T0, T1, 78.5e9, 79e9)
    assert m.gain_db(r["tone_end"], r["tone_start"]) == pytest.approx(grow_db, abs=0.005)
    assert abs(r["dc_end"] - r["dc_start"]) < 2e-6


def test_drift_fit_reads_a_phase_ramp():
    t = grid(T1)
    ph = 20.0 + 1.0 * ramp(t)
    x = 6e-3 * np.cos(2 * np.pi * 0.5e9 * t + np.radians(ph))
    r = m.drift_fit(t, x, 0.5e9, T0, T1, 78.5e9, 79e9)
    assert math.degrees(np.angle(r["tone_end"] / r["tone_start"])) == pytest.approx(1.0, abs=0.02)


def test_drift_fit_takes_mismatch_harmonics_as_static():
    # under mismatch the IF holds its second at -60 dBc and its third at -65 dBc
    t = grid(T1)
    x = (cos(t, 19e-3, 0.5e9, 20) + cos(t, 19e-5, 1e9, 70) + cos(t, 10.7e-5, 1.5e9, -30)
         + 8e-3 + lo_products(t))
    r = m.drift_fit(t, x, 0.5e9, T0, T1, 78.5e9, 79e9)
    assert abs(m.gain_db(r["tone_end"], r["tone_start"])) < 1e-3
    assert abs(r["dc_end"] - r["dc_start"]) < 1e-6
    # a bias line with the IF's rectified common mode at 1 GHz
    v = 0.95 + 1.3e-3 * np.cos(2 * np.pi * 1e9 * t + 0.4) + 0.3e-3 * ramp(t)
    r = m.drift_fit(t, v, 0.0, T0, T1, 78.5e9, 79e9, lead=0.0, harmonics=3)
    assert r["dc_end"] - r["dc_start"] == pytest.approx(0.3e-3, abs=1e-6)


def test_drift_fit_needs_the_lead_in_the_run():
    t = grid(T1)
    x = cos(t, 6e-3, 0.5e9, 20)
    keep = t >= T0 - m.FIT_LEAD_S / 2
    with pytest.raises(m.MeasureError, match="needs the run"):
        m.drift_fit(t[keep], x[keep], 0.5e9, T0, T1, 78.5e9, 79e9)


def test_drift_fit_needs_a_coherent_window_and_a_low_tone():
    t = grid(T1)
    x = cos(t, 6e-3, 0.5e9, 20)
    with pytest.raises(m.MeasureError):
        m.drift_fit(t, x, 0.5e9, T0, T1 - 0.5e-9, 78.5e9, 79e9)
    with pytest.raises(m.MeasureError):
        m.drift_fit(t, x, 79e9, T0, T1, 78.5e9, 79e9)


def lo_on_run(t1=T1, tone_db=0.0, dc_mv=0.0, bias_mv=0.0, settle_tau=0.0, spur_dbc=None):
    """An LO-on run as a bench writes it, with drifts over the window it is read in."""
    t = grid(t1)
    u = ramp(t)
    env = 1 + (10 ** (tone_db / 20) - 1) * (u + 0.5)
    if settle_tau:
        env = env * (1 - 0.2 * np.exp(-t / settle_tau))          # from the LO turning on at 0
    ifi = env * cos(t, 6e-3, 0.5e9, 20) + 1e-3 + dc_mv * 1e-3 * u + lo_products(t)
    if spur_dbc is not None:
        ifi = ifi + cos(t, 6e-3 * 10 ** (spur_dbc / 20), 30.25e9, 0)     # off the grid, above the fit
    return {"time": t, "rf": cos(t, 4.5e-3, 79e9, 0), "ifi": ifi,
            "ifq": cos(t, 6e-3, 0.5e9, -70) + lo_products(t),
            "vgbi": 0.95 + bias_mv * 1e-3 * u + 1e-3 * np.sin(2 * np.pi * 157e9 * t),
            "vgbq": np.full_like(t, 0.95)}


def test_if_tones_settled_run():
    tn = m.if_tones(lo_on_run(tone_db=0.02, dc_mv=0.3, bias_mv=1.5), 79e9)
    assert m.gain_db(tn["ifi"], tn["rf"]) == pytest.approx(20 * math.log10(6 / 4.5), abs=0.02)
    assert tn["ifi_dc"] == pytest.approx(1e-3, abs=2e-6)


@pytest.mark.parametrize("drift,what", [({"tone_db": 0.1}, "ifi tone"),
                                        ({"tone_db": -0.1}, "ifi tone"),
                                        ({"dc_mv": 1.0}, "ifi DC level"),
                                        ({"dc_mv": -1.0}, "ifi DC level"),
                                        ({"bias_mv": 4.0}, "vgbi"),
                                        ({"settle_tau": 0.9e-9}, "ifi tone")])
def test_if_tones_rejects_a_drifting_run(drift, what):
    with pytest.raises(m.MeasureError, match=what + ".*not settled"):
        m.if_tones(lo_on_run(**drift), 79e9)


def test_if_tones_passes_a_run_settled_early():
    m.if_tones(lo_on_run(settle_tau=0.1e-9), 79e9)


def test_if_tones_needs_the_bleed_gate_bias():
    d = lo_on_run()
    del d["vgbq"]
    with pytest.raises(m.MeasureError, match="vgbq"):
        m.if_tones(d, 79e9)


def test_off_grid_check_in_a_long_run_only():
    m.if_tones(lo_on_run(t1=T1 + m.WINDOW_S), 79e9, spurs=True)
    with pytest.raises(m.MeasureError, match="off the 0.5 GHz grid"):
        m.if_tones(lo_on_run(t1=T1 + m.WINDOW_S, spur_dbc=-30), 79e9, spurs=True)
    with pytest.raises(m.MeasureError, match="two windows"):
        m.if_tones(lo_on_run(), 79e9, spurs=True)


def beating_bias(bias_mv):
    """Bleed gate biases carrying the s11 bench's beats (2, 3 and 5 GHz) and a drift."""
    t = grid(T1)
    w = t - T0          # sines from the window's start: each leaks into a fit that lacks it
    beats = 1e-3 * (np.sin(2 * np.pi * 2e9 * w) + 0.8 * np.sin(2 * np.pi * 3e9 * w)
                    + 0.5 * np.sin(2 * np.pi * 5e9 * w))
    return {"time": t, "vgbi": 0.95 + bias_mv * 1e-3 * ramp(t) + beats,
            "vgbq": np.full_like(t, 0.95) + beats}


def test_settled_bias_takes_the_s11_beats_as_static():
    m.settled_bias(beating_bias(0.0), T0, T1, 78.5e9, 79e9, harmonics=m.S11_BEAT_HARMONICS)
    # with the default harmonics the 2-5 GHz beats would read as drift: the s11 bench must pass more
    with pytest.raises(m.MeasureError, match="not settled"):
        m.settled_bias(beating_bias(0.0), T0, T1, 78.5e9, 79e9)


@pytest.mark.parametrize("bias_mv", [3.0, -3.0])
def test_settled_bias_finds_a_drift_under_the_beats(bias_mv):
    with pytest.raises(m.MeasureError, match="vgbi.*not settled"):
        m.settled_bias(beating_bias(bias_mv), T0, T1, 78.5e9, 79e9, harmonics=m.S11_BEAT_HARMONICS)


def test_settled_bias_passes_a_small_drift_under_the_beats():
    m.settled_bias(beating_bias(1.0), T0, T1, 78.5e9, 79e9, harmonics=m.S11_BEAT_HARMONICS)


# ---- S11 --------------------------------------------------------------------------------------

def test_s11_known_loads():
    s = m.s11_db_from_z([79e9, 80e9], [300.0 + 0j, 50.0 + 0j])
    assert s[0] == pytest.approx(20 * math.log10(0.5), abs=1e-6)
    assert s[1] == pytest.approx(20 * math.log10(1 / 3), abs=1e-6)


def test_reflection_from_waves():
    z = 50.0 + 25.0j
    i = 0.001 + 0j
    v = z * i
    assert m.reflection_db(v, i) == pytest.approx(20 * math.log10(abs((z - 100) / (z + 100))), abs=1e-9)
    # a current of the wrong sign would read the inverse: guard the convention
    assert m.reflection_db(v, -i) > 0


# ---- stability --------------------------------------------------------------------------------

def test_kick_ratio_of_a_damped_ring():
    t = grid(3e-9)
    tk = 0.2e-9
    tau = 0.3e-9
    x = np.where(t >= tk, np.exp(-(t - tk) / tau) * np.sin(2 * np.pi * 79e9 * (t - tk)), 0.0) + 0.9
    r = m.kick_ratio(t, x, tk)
    assert r == pytest.approx(math.exp(-1e-9 / tau), rel=0.05)
    grow = np.where(t >= tk, np.exp((t - tk) / 1e-9) * np.sin(2 * np.pi * 79e9 * (t - tk)), 0.0)
    assert m.kick_ratio(t, grow, tk) > 1.0


def test_loop_gain_double_injection():
    f = np.logspace(6, 11, 200)
    s = 2j * np.pi * f
    k = 50.0 / (1 + s / (2 * np.pi * 20e6))
    zo = 5e3 + 0j
    zl = 1.0 / (s * 200e-15) + 2e3
    tv = k + zo / zl
    ti = (1 + k) * zl / zo
    assert np.allclose(m.loop_gain(tv, ti), k * zl / (zo + zl))


def test_phase_margin_one_and_two_poles():
    f = np.logspace(6, 12, 600)
    s = 2j * np.pi * f
    one = 100.0 / (1 + s / (2 * np.pi * 10e6))
    assert m.phase_margin(f, one) == pytest.approx(90.6, abs=0.5)
    two = 100.0 / (1 + s / (2 * np.pi * 10e6)) / (1 + s / (2 * np.pi * 1e9))
    # crossover near 0.79 GHz: PM = 180 - 90 - atan(0.79) = 51.8 deg
    assert m.phase_margin(f, two) == pytest.approx(51.8, abs=1.0)


def test_phase_margin_of_a_regenerative_loop():
    # the same loop with its sense inputs swapped: T < 0 at low frequency, unstable; the
    # inversion counts as 180 deg of lag, so it reads the margin above less 180 deg
    f = np.logspace(6, 12, 600)
    s = 2j * np.pi * f
    two = 100.0 / (1 + s / (2 * np.pi * 10e6)) / (1 + s / (2 * np.pi * 1e9))
    assert m.phase_margin(f, -two) == pytest.approx(m.phase_margin(f, two) - 180.0, abs=1e-9)
    assert m.phase_margin(f, -two) == pytest.approx(51.8 - 180.0, abs=1.0)
    one = 100.0 / (1 + s / (2 * np.pi * 10e6))
    assert m.phase_margin(f, -one) == pytest.approx(90.6 - 180.0, abs=0.5)
    # a phase lead of 220 deg by the crossover would read +40 deg: still no margin
    x = np.linspace(0.0, 1.0, f.size)
    lead = 10 ** (1 - 2 * x) * np.exp(1j * np.radians(180.0 + 220.0 * x))
    assert m.phase_margin(f, lead) == 0.0
    # latched to a rail: the swapped loop as the simulator finds it, a little gain of no
    # definite sign (these three from the cmloop bench at tt, slow_hot and fast_cold)
    for k in (-4.3e-7, -0.5):
        assert m.phase_margin(f, k / (1 + s / (2 * np.pi * 10e6))) == -180.0
    for t0 in (1.86e-10 + 4.42e-8j, -2.49e-6 + 5.6e-8j, 2.56e-10 + 3.31e-8j):
        assert m.phase_margin(f, t0 * (1 + s / (2 * np.pi * 1e6)) / (1 + s / (2 * np.pi * 1e8))) == -180.0


def test_phase_margin_refuses_bad_loops():
    f = np.logspace(6, 12, 100)
    s = 2j * np.pi * f
    with pytest.raises(m.MeasureError, match="no crossover"):
        m.phase_margin(f, 0.5 / (1 + s / (2 * np.pi * 10e6)))
    with pytest.raises(m.MeasureError, match="not real"):
        m.phase_margin(f, 100.0 / (1 + s / (2 * np.pi * 0.1e6)))
    with pytest.raises(m.MeasureError, match="stays above 1"):
        m.phase_margin(f, np.full(f.size, 10.0 + 0j))
    with pytest.raises(m.MeasureError, match="nan"):
        m.phase_margin(f, np.full(f.size, np.nan + 0j))


def cm_files(path, loop, stems=("cm_i", "cm_q"), fmin=1e5, fmax=300e9):
    """A loop bench's double-injection files for a loop gain T(s), one pair a stem (the cmloop
    bench's two channels by default): with Tv = T + 1/2, T = (Tv Ti - 1) / (Tv + Ti + 2) gives
    Ti = (2 T + 1)(T + 2)."""
    f = np.logspace(np.log10(fmin), np.log10(fmax), 141)
    t = loop(2j * np.pi * f)
    tv = t + 0.5
    ti = (2 * t + 1) * (t + 2)
    for stem in stems:
        with open(path / f"{stem}_v.txt", "w") as fh:
            fh.write("frequency va va vb vb\n")
            for fk, x in zip(f, tv):
                fh.write(f"{fk:.10e} {-x.real:.12e} {-x.imag:.12e} 1 0\n")
        with open(path / f"{stem}_i.txt", "w") as fh:
            fh.write("frequency iy iy\n")
            for fk, x in zip(f, ti):
                iy = 1.0 / (x + 1.0)
                fh.write(f"{fk:.10e} {iy.real:.12e} {iy.imag:.12e}\n")


def two_pole(s):
    return 6.0 / (1 + s / (2 * np.pi * 100e6)) / (1 + s / (2 * np.pi * 2e9))


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_cmloop_cli_both_signs(tmp_path, capsys, sign):
    # crossover near 0.57 GHz: PM = 180 - atan(5.7) - atan(0.285) = 84.1 deg. The cm_loop with
    # its sense inputs swapped reads 84.1 - 180 deg, a figure and not an error, because signoff
    # counts an error as a crash of the planted fault, not a catch.
    cm_files(tmp_path, lambda s: sign * two_pole(s))
    assert m.main(["cmloop", "--run", str(tmp_path)]) == 0
    out = dict(ln.split(" = ") for ln in capsys.readouterr().out.split("\n") if ln)
    want = 84.1 if sign > 0 else 84.1 - 180.0
    assert float(out["phase_margin_deg"]) == pytest.approx(want, abs=0.5)
    assert float(out["phase_margin_i_deg"]) == pytest.approx(want, abs=0.5)


def test_cmloop_cli_garbled(tmp_path, capsys):
    cm_files(tmp_path, two_pole)
    (tmp_path / "cm_q_i.txt").write_text("frequency iy iy\n1e5 x 0\n")
    assert m.main(["cmloop", "--run", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def bias_pole(s):
    # like the bias loop as simulated: 17 at DC, a pole at 7.5 MHz, mirror poles at 2 and 10 GHz
    return 17.0 / (1 + s / (2 * np.pi * 7.5e6)) / (1 + s / (2 * np.pi * 2e9)) / (1 + s / (2 * np.pi * 10e9))


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_biasloop_cli_both_signs(tmp_path, capsys, sign):
    # crossover near 127 MHz: PM = 180 - atan(16.9) - atan(0.064) - atan(0.013)
    # = 180 - 86.6 - 3.6 - 0.7 = 89.0 deg; the loop with its sense inverted reads 89.0 - 180 deg
    cm_files(tmp_path, lambda s: sign * bias_pole(s), stems=("bl",), fmin=1e4, fmax=100e9)
    assert m.main(["biasloop", "--run", str(tmp_path)]) == 0
    out = dict(ln.split(" = ") for ln in capsys.readouterr().out.split("\n") if ln)
    want = 89.0 if sign > 0 else 89.0 - 180.0
    assert float(out["phase_margin_deg"]) == pytest.approx(want, abs=0.5)


def test_biasloop_second_pole_costs_margin(tmp_path, capsys):
    # the planted fault's kind: a pole at 50 MHz in the loop takes the margin to 38 deg
    cm_files(tmp_path, lambda s: bias_pole(s) / (1 + s / (2 * np.pi * 50e6)), stems=("bl",),
             fmin=1e4, fmax=100e9)
    assert m.main(["biasloop", "--run", str(tmp_path)]) == 0
    out = dict(ln.split(" = ") for ln in capsys.readouterr().out.split("\n") if ln)
    assert float(out["phase_margin_deg"]) == pytest.approx(38.1, abs=0.5)


def test_biasloop_cli_missing_and_garbled(tmp_path, capsys):
    cm_files(tmp_path, bias_pole, stems=("bl",), fmin=1e4, fmax=100e9)
    (tmp_path / "bl_i.txt").unlink()
    assert m.main(["biasloop", "--run", str(tmp_path)]) == 1
    cm_files(tmp_path, bias_pole, stems=("bl",), fmin=1e4, fmax=100e9)
    (tmp_path / "bl_v.txt").write_text("frequency va va vb vb\n1e4 1 0 x 0\n")
    assert m.main(["biasloop", "--run", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


# ---- noise ------------------------------------------------------------------------------------

def test_switching_factor():
    assert m.switching_factor(4 * m.VT) == pytest.approx(1.0)
    assert m.switching_factor(8 * m.VT) == pytest.approx(1 / 3, rel=1e-6)


def test_nf_known_answer():
    # a noiseless circuit: F = 1 -> 0 dB; doubling the front end's total noise: 3.01 dB
    assert m.nf_dsb(1e-18, 1e-18, 0.0, 1.0) == pytest.approx(0.0, abs=1e-12)
    assert m.nf_dsb(1e-18, 2e-18, 0.0, 1.0) == pytest.approx(3.0103, abs=1e-4)
    # IF noise equal to twice the converted source noise adds 1 to F
    assert m.nf_dsb(1e-18, 1e-18, 2 * 1e-18 * 4.0, 2.0) == pytest.approx(3.0103, abs=1e-4)


# ---- files ------------------------------------------------------------------------------------

def test_missing_empty_garbled(tmp_path):
    with pytest.raises(m.MeasureError, match="missing"):
        m.read_wrdata(str(tmp_path / "none.txt"))
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(m.MeasureError, match="empty"):
        m.read_wrdata(str(tmp_path / "empty.txt"))
    (tmp_path / "bad.txt").write_text("time rf\n0 1\n1e-12 nan?\n")
    with pytest.raises(m.MeasureError, match="numbers"):
        m.read_wrdata(str(tmp_path / "bad.txt"))
    (tmp_path / "short.txt").write_text("time rf ifi\n0 1 2\n1 2\n")
    with pytest.raises(m.MeasureError):
        m.read_wrdata(str(tmp_path / "short.txt"))


def conv_run(path, gi_db, gq_db, q_lag=90.0):
    t = grid(m.SETTLE_S + 2 * m.WINDOW_S)     # the conversion bench's two windows
    rf = 0.0045
    write(path / "conv.txt", {
        "time": t, "rf": cos(t, rf, 79e9, 0),
        "ifi": cos(t, rf * 10 ** (gi_db / 20), 0.5e9, 15) + 0.002,
        "ifq": cos(t, rf * 10 ** (gq_db / 20), 0.5e9, 15 - q_lag) - 0.001,
        "p": np.full_like(t, 0.064), "vgbi": np.full_like(t, 1.0), "vgbq": np.full_like(t, 1.0)})


def test_conversion_cli(tmp_path, capsys):
    conv_run(tmp_path, 6.0, 5.0)
    assert m.main(["conversion", "--run", str(tmp_path)]) == 0
    out = dict(ln.split(" = ") for ln in capsys.readouterr().out.split("\n") if ln)
    assert float(out["gain_i_db"]) == pytest.approx(6.0, abs=0.01)
    assert float(out["gain_min_db"]) == pytest.approx(5.0, abs=0.01)
    assert float(out["power_mw"]) == pytest.approx(64.0, abs=0.01)


def test_iq_cli_offsets_and_inversion(tmp_path, capsys):
    conv_run(tmp_path, 6.0, 5.7, q_lag=-90.0)
    os.rename(tmp_path / "conv.txt", tmp_path / "iq.txt")
    assert m.main(["iq", "--run", str(tmp_path)]) == 0
    out = dict(ln.split(" = ") for ln in capsys.readouterr().out.split("\n") if ln)
    assert float(out["gain_mismatch_db"]) == pytest.approx(0.3, abs=0.01)
    assert float(out["phase_error_deg"]) == pytest.approx(180.0, abs=0.1)
    assert float(out["offset_i_mv"]) == pytest.approx(2.0, abs=0.01)
    assert float(out["offset_q_mv"]) == pytest.approx(-1.0, abs=0.01)


def test_cli_garbled_prints_no_figure(tmp_path, capsys):
    (tmp_path / "conv.txt").write_text("time rf ifi ifq p\n0 1 2 3\n")
    assert m.main(["conversion", "--run", str(tmp_path)]) == 1
    cap = capsys.readouterr()
    assert cap.out == ""
    assert "error" in cap.err


def test_cli_missing_prints_no_figure(tmp_path, capsys):
    assert m.main(["band", "--run", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_headroom_picks_worst_both_orders(tmp_path, capsys):
    t = grid()
    op = {"vbc_a": [-0.07], "vbc_b": [-0.02], "vce_a": [0.9], "gmvce_a": [0.75], "gmvce_b": [0.70],
          "drop_a": [0.13], "drop_b": [0.14], "share_a": [0.55], "share_b": [0.45],
          "vsdvbe_a": [0.2], "lodrop_a": [0.2]}
    write(tmp_path / "hd_op.txt", op)
    tr = {"time": t, "vbc_a": np.full_like(t, -0.05), "vbc_b": np.full_like(t, -0.01),
          "vce_a": 0.9 + 0.4 * np.sin(2 * np.pi * 157e9 * t), "drop_a": np.full_like(t, 0.12),
          "lodrop_a": np.full_like(t, 0.21), "vgbi": np.full_like(t, 0.95), "vgbq": np.full_like(t, 0.95)}
    write(tmp_path / "hd_tran.txt", tr)
    for part, vg in (("bias", 0.7), ("i", 0.5), ("q", 0.6)):
        write(tmp_path / f"hd_soa_{part}.txt", {"time": t, "soa_x_g": np.full_like(t, vg),
                                                "soa_x_d": np.full_like(t, 1.2)})
    assert m.main(["headroom", "--run", str(tmp_path)]) == 0
    lines = [ln.split(" = ") for ln in capsys.readouterr().out.split("\n") if ln]
    got = {}
    for k, v in lines:
        got.setdefault(k, []).append(float(v))
    assert got["quad_vbc_max_v"] == [pytest.approx(-0.01, abs=1e-6)]
    assert got["vce_max_v"][0] == pytest.approx(1.3, abs=1e-3)
    assert got["gm_vce_min_v"] == [pytest.approx(0.70)]
    assert got["if_drop_max_v"] == [pytest.approx(0.14)]
    assert sorted(got["bleed_share"]) == [pytest.approx(0.45), pytest.approx(0.55)]
    assert len(got["lo_drop_v"]) == 2
    assert got["mos_soa_max_v"] == [pytest.approx(1.2)]
    assert got["mos_vgb_max_v"] == [pytest.approx(0.7)]
    (tmp_path / "hd_soa_q.txt").unlink()                 # a part missing: no figure
    assert m.main(["headroom", "--run", str(tmp_path)]) == 1


def soa_run(t, **dev):
    d = {"time": t}
    for name, (g, dr) in dev.items():
        d[f"soa_{name}_g"] = np.broadcast_to(g, t.shape).astype(float)
        d[f"soa_{name}_d"] = np.broadcast_to(dr, t.shape).astype(float)
    return d


def test_lv_voltage_max_each_pair_and_both_orders():
    t = grid()
    t0, t1 = m.windows(t)[-1]
    # an NMOS with Vgs 0.6 and Vds 1.2: |Vds|
    assert m.lv_voltage_max(soa_run(t, a=(0.6, 1.2)), t0, t1) == pytest.approx(1.2)
    # a PMOS with Vgs -0.7 and Vds -1.5 (signs as the deck writes them): |Vds| 1.5
    assert m.lv_voltage_max(soa_run(t, a=(-0.7, -1.5)), t0, t1) == pytest.approx(1.5)
    # gate high, drain low: |Vgd| = 0.9 + 0.8 = 1.7 is the worst, above |Vgs| and |Vds|
    assert m.lv_voltage_max(soa_run(t, a=(0.9, -0.8)), t0, t1) == pytest.approx(1.7)
    # a swing of 0.3 V at 157 GHz on the drain, peak read from the run's points
    sw = 1.2 + 0.3 * np.sin(2 * np.pi * 157e9 * t)
    assert m.lv_voltage_max(soa_run(t, a=(0.6, sw)), t0, t1) == pytest.approx(1.5, abs=2e-3)
    # the worst of two, in both orders
    for first, second in (((0.5, 1.0), (0.5, 1.55)), ((0.5, 1.55), (0.5, 1.0))):
        assert m.lv_voltage_max(soa_run(t, a=first, b=second), t0, t1) == pytest.approx(1.55)
    # a spike before the window is not read
    spike = np.where(t < t0 - 0.1e-9, 2.5, 1.0)
    assert m.lv_voltage_max(soa_run(t, a=(0.5, spike)), t0, t1) == pytest.approx(1.0)


def test_lv_gate_bulk_max():
    t = grid()
    t0, t1 = m.windows(t)[-1]
    # a follower: gate 2.0 V over its grounded bulk, 0.66 V over its source
    d = soa_run(t, f=(0.66, 0.85), x=(0.5, 1.2))
    d["soa_f_b"] = np.full_like(t, 2.0)
    assert m.lv_gate_bulk_max(d, t0, t1) == pytest.approx(2.0)
    # the pair judged is unchanged by the gate-bulk vector
    assert m.lv_voltage_max(d, t0, t1) == pytest.approx(1.2)
    # without a gate-bulk vector the source is the bulk: Vgb is Vgs, the worst of two in both orders
    for a, b in (((0.5, 1.0), (-0.9, -1.5)), ((-0.9, -1.5), (0.5, 1.0))):
        assert m.lv_gate_bulk_max(soa_run(t, a=a, b=b), t0, t1) == pytest.approx(0.9)
    # a gate-bulk vector with no device is refused
    d = soa_run(t, a=(0.5, 1.0))
    d["soa_z_b"] = np.full_like(t, 1.0)
    with pytest.raises(m.MeasureError, match="no device"):
        m.lv_gate_bulk_max(d, t0, t1)


def test_lv_voltage_max_refuses_unpaired_and_short():
    t = grid()
    t0, t1 = m.windows(t)[-1]
    d = soa_run(t, a=(0.6, 1.2))
    del d["soa_a_d"]
    with pytest.raises(m.MeasureError, match="pairs"):
        m.lv_voltage_max(d, t0, t1)
    with pytest.raises(m.MeasureError, match="pairs"):
        m.lv_voltage_max({"time": t}, t0, t1)
    short = soa_run(t[t < t1 - 0.5e-9], a=(0.6, 1.2))
    with pytest.raises(m.MeasureError, match="outside"):
        m.lv_voltage_max(short, t0, t1)


def test_kick_bench_worst_of_four(tmp_path, capsys):
    t = grid(3.4e-9)
    kp = np.where(t > 0.1e-9, 1.0, 0.0) + np.where(t > 1.8e-9, 1.0, 0.0)

    def ring(tk, tau):
        return np.where(t >= tk, np.exp(-(t - tk) / tau) * np.sin(2 * np.pi * 79e9 * (t - tk)), 0.0)
    base = {"time": t, "kp": kp, "tid": ring(0.1e-9, 0.2e-9), "tqd": ring(0.1e-9, 0.2e-9),
            "tic": 0.9 + ring(1.8e-9, 0.2e-9), "tqc": 0.9 + ring(1.8e-9, 0.2e-9)}
    for slow in ("tqd", "tic"):                        # the worst in either kind of kick
        d = dict(base)
        d[slow] = (0.9 if slow == "tic" else 0.0) + ring(0.1e-9 if slow == "tqd" else 1.8e-9, 0.6e-9)
        write(tmp_path / "kick.txt", d)
        assert m.main(["kick", "--run", str(tmp_path)]) == 0
        r = float(capsys.readouterr().out.split(" = ")[1])
        assert r == pytest.approx(math.exp(-1.0 / 0.6), rel=0.05)


def test_complex_columns_and_bleed_conductance(tmp_path, capsys):
    f = np.logspace(10, np.log10(300e9), 50)
    y = 2e-3 + 1j * 2 * np.pi * f * 50e-15          # 2 mS in parallel with 50 fF
    z = 1 / y
    with open(tmp_path / "bleed.txt", "w") as fh:
        fh.write("frequency zd zd\n")
        for a, b in zip(f, z):
            fh.write(f"{a:.10e} {b.real:.10e} {b.imag:.10e}\n")
    d = m.read_wrdata(str(tmp_path / "bleed.txt"))
    assert np.allclose(d["zd"], z, rtol=1e-8)
    assert m.main(["bleed", "--run", str(tmp_path)]) == 0
    assert float(capsys.readouterr().out.split(" = ")[1]) == pytest.approx(2.0, rel=1e-6)
    # a negative conductance anywhere is the figure
    y2 = y - 3e-3 * np.exp(-((f - 100e9) / 10e9) ** 2)
    with open(tmp_path / "bleed.txt", "w") as fh:
        fh.write("frequency zd zd\n")
        for a, b in zip(f, 1 / y2):
            fh.write(f"{a:.10e} {b.real:.10e} {b.imag:.10e}\n")
    assert m.main(["bleed", "--run", str(tmp_path)]) == 0
    assert float(capsys.readouterr().out.split(" = ")[1]) < 0


def test_noise_scale_written_twice(tmp_path):
    (tmp_path / "nz.txt").write_text("frequency frequency onoise_r1 onoise_spectrum\n"
                                     "7.9e10 7.9e10 3e-10 4e-10\n")
    d = m.read_wrdata(str(tmp_path / "nz.txt"))
    assert set(d) == {"frequency", "onoise_r1", "onoise_spectrum"}
    assert d["frequency"][0] == 7.9e10


RAW = """Title: nz
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 5
No. Points: 1
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise_r.xdut.xtop.xifl_i.xrp.r1\tvoltage-density
\t2\tonoise_r.xdut.xtop.xifl_i.xrp.r1_thermal\tvoltage-density
\t3\tonoise_rsp\tvoltage-density
\t4\tonoise_spectrum\tvoltage-density
Values:
 0\t7.9e10
\t3e-10
\t3e-10
\t4e-10
\t5e-10
"""


def test_raw_ascii_and_device_totals(tmp_path):
    (tmp_path / "a.raw").write_text(RAW)
    d = m.read_raw_ascii(str(tmp_path / "a.raw"), ("onoise_spectrum",))
    tot = m.device_totals(d)
    assert set(tot) == {"onoise_r.xdut.xtop.xifl_i.xrp.r1", "onoise_rsp"}
    assert tot["onoise_rsp"] == pytest.approx(4e-10)
    (tmp_path / "b.raw").write_text(RAW.replace("\t5e-10\n", ""))
    with pytest.raises(m.MeasureError, match="values"):
        m.read_raw_ascii(str(tmp_path / "b.raw"))
    (tmp_path / "c.raw").write_text("garbage\n")
    with pytest.raises(m.MeasureError, match="not an ASCII raw"):
        m.read_raw_ascii(str(tmp_path / "c.raw"))
